sbq start-up bench

* timing: 20 us supply ramp, rst released two periods after it, then 32 periods
.param period=125u
.param ramp=20u
.param release={ramp+2*period}
.param stop={ramp+34.1*period}

* supplies ramp together from zero, no initial conditions
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground agnd_source 0 pwl(0 0 {ramp} {vagnd})
rground agnd_source agnd 1k
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+5n} 0)
rreset rst_source rst 1k
vinput in_source 0 pwl(0 0 {ramp} {vagnd})
rinput in_source vin 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)

* filter and its load
.include cells/sbq_int1.spice
.include cells/sbq_int2.spice
.include cells/sbq_biquad.spice
xdut vin vout agnd clk rst 0 ibias vdd 0 sbq_biquad
cload vout 0 2p

.save v(vdd) v(agnd) v(vout) v(xdut.v1) v(xdut.p2)
.tran 0.5u {stop} 0 0.5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(vdd) v(agnd) v(vout) v(xdut.v1) v(xdut.p2)
.endc
.end
