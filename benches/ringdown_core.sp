sbq ring-down bench around a drawn block

* timing: 125 us period, p1 while clk is high
.param period=125u
.param release={2.625*period}
.param step_at={6.75*period}
.param stop={39.1*period}

* supplies and bench sources
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rreset rst_source rst 1k
vinput in_source 0 pwl(0 {vagnd-0.25} {step_at} {vagnd-0.25} {step_at+5n} {vagnd+0.25})
rinput in_source vin 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)

* Every block is included as its schematic. signoff drops the schematic of the block that
* the configuration lists and supplies it as drawn and extracted.
.include cells/sbq_ota.spice
.include cells/sbq_tgate.spice
.include cells/sbq_clkgen.spice
.include cells/sbq_bias.spice
.include cells/sbq_cap_int1.spice
.include cells/sbq_cap_int2.spice
.include cells/sbq_int1.spice
.include cells/sbq_int2.spice
.include cells/sbq_biquad.spice
xdut vin vout agnd clk rst 0 ibias vdd 0 sbq_biquad
cload vout 0 2p

.save v(vout) v(vin) v(clk) v(xdut.p2)
* Cap the step at 1 us. Against 0.5 us and 48 periods, 1 us and 32 periods moved f0 by under 0.001 %
* and Q by under 0.02 % at tt and ff_hot, for 40 % less CPU time.
.tran 0.5u {stop} 0 1u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ringdown.dat v(vout) v(vin) v(clk) v(xdut.p2)
.endc
.end
