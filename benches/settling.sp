sbq large-signal settling after an input step

* timing: 125 us period, p1 while clk is high
.param step=0.5
.param period=125u
.param release={2.625*period}
.param step_at={6.75*period}
.param stop={30.75*period}

* supplies and bench sources
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rreset rst_source rst 1k
vinput in_source 0 pwl(0 {vagnd-step/2} {step_at} {vagnd-step/2} {step_at+5n} {vagnd+step/2})
rinput in_source vin 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)

* filter and its load
.include cells/sbq_int1.spice
.include cells/sbq_int2.spice
.include cells/sbq_biquad.spice
xdut vin vout agnd clk rst 0 ibias vdd 0 sbq_biquad
cload vout 0 2p

.save v(vin) v(xdut.p1) v(xdut.p1e) v(xdut.xint1.vg) v(xdut.xint2.vg)
.tran 0.5u {stop} 0 0.5u

.control
set wr_singlescale
set wr_vecnames
run
wrdata settling.dat v(vin) v(xdut.p1) v(xdut.p1e) v(xdut.xint1.vg) v(xdut.xint2.vg)
.endc
.end
