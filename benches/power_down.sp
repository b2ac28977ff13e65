sbq power-down bench: idle supply current, then the wake-up after pd is released

* timing: reset, 2 periods running, 8 periods in power-down with the clock running, then pd
* released with rst raised at the same time and released two periods after, and 32 periods
.param period=125u
.param release={2.625*period}
.param sleep={4.75*period}
.param wake={12.75*period}
.param stop={wake+34.1*period}

* supplies and bench sources
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0 {wake} 0 {wake+5n} {vdd} {wake+2*period} {vdd} {wake+2*period+5n} 0)
rreset rst_source rst 1k
vpower pd_source 0 pwl(0 0 {sleep} 0 {sleep+5n} {vdd} {wake} {vdd} {wake+5n} 0)
rpower pd_source pd 1k
vinput in_source 0 {vagnd}
rinput in_source vin 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)

* filter and its load
.include cells/sbq_int1.spice
.include cells/sbq_int2.spice
.include cells/sbq_biquad.spice
xdut vin vout agnd clk rst pd ibias vdd 0 sbq_biquad
cload vout 0 2p

.save i(vsupply) v(vdd) v(agnd) v(vout) v(pd) v(xdut.v1) v(xdut.p2)
.tran 0.5u {stop} 0 0.5u

* Control lines see no .param, so the times are read off the pd source.
.control
set wr_singlescale
set wr_vecnames
run
* supply current over the last period of power-down, bench current included
meas tran t_wake when v(pd)=0.9 fall=1
let idle_from = t_wake-125u
meas tran idle_current avg i(vsupply) from=$&idle_from to=$&t_wake
let idle_na = abs(idle_current)*1e9
echo "idle_na = $&idle_na"
wrdata power_down.dat v(vdd) v(agnd) v(vout) v(pd) v(xdut.v1) v(xdut.p2)
.endc
.end
