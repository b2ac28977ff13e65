sbq noise check: one integrator with a random source at its OTA input

* timing: 125 us period, p1 in the first half
.param period=125u
.param release={2.625*period}
.param stop={1064*period}
* Each value of the random source is a breakpoint, so the cap on the step costs little.
.param step=0.5u

* supplies and bench current
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)
xbias ibias 0 vbn vbnc vdd 0 sbq_bias

* phases with the delays and edges of sbq_clkgen at this corner
* Ideal sources stand in for the generator because it took five times as long in a trial, and
* the samples at the end of p1 moved by 0.02 % of their spread.
.param p1_on=23.5n p1_off=8.5n p1e_on=19.2n p1e_off=3.3n p2_on=23.6n p2_off=8.4n p2e_on=19.3n p2e_off=3.1n rs_off=3n
.param edge=0.4n
vp1 p1 0 pulse(0 {vdd} {p1_on} {edge} {edge} {period/2+p1_off-p1_on-edge} {period})
vp1b p1b 0 pulse({vdd} 0 {p1_on} {edge} {edge} {period/2+p1_off-p1_on-edge} {period})
vp1e p1e 0 pulse(0 {vdd} {p1e_on} {edge} {edge} {period/2+p1e_off-p1e_on-edge} {period})
vp1eb p1eb 0 pulse({vdd} 0 {p1e_on} {edge} {edge} {period/2+p1e_off-p1e_on-edge} {period})
vp2 p2 0 pulse(0 {vdd} {period/2+p2_on} {edge} {edge} {period/2+p2_off-p2_on-edge} {period})
vp2b p2b 0 pulse({vdd} 0 {period/2+p2_on} {edge} {edge} {period/2+p2_off-p2_on-edge} {period})
vp2e p2e 0 pulse(0 {vdd} {period/2+p2e_on} {edge} {edge} {period/2+p2e_off-p2e_on-edge} {period})
vp2eb p2eb 0 pulse({vdd} 0 {period/2+p2e_on} {edge} {edge} {period/2+p2e_off-p2e_on-edge} {period})
vrs rs 0 pwl(0 {vdd} {release+rs_off} {vdd} {release+rs_off+edge} 0)
vrsb rsb 0 pwl(0 0 {release+rs_off} 0 {release+rs_off+edge} {vdd})

* integrator with the held input on agnd, its other input on the servo and its own output loaded
* The output is the third port of either cell. Its load is CD of sbq_int2 for v1, which it drives
* in p1, and the bench load of the filter for vout. A servo of zero leaves the other input on agnd.
.param load=2p
.param servo=0
.include noisy_integrator.spice
eservo servo agnd out agnd {-servo}
xdut agnd servo out agnd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vbn vbnc vdd 0 noisy_integrator
cload out 0 {load}

* The random source draws from the seed that the corner header sets. A later .options seed
* would be ignored, because ngspice keeps the first.

* Only the values at multiples of the print step are kept, so the record holds four points a period.
.options interp
.save v(xdut.vg) v(xdut.ota_plus) v(out) v(agnd) v(p1e) v(p2e)
.tran {period/4} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata noise_check.dat v(xdut.vg) v(xdut.ota_plus) v(out) v(agnd) v(p1e) v(p2e)
.endc
.end
