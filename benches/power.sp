sbq supply power bench

* timing: 125 us period, p1 while clk is high
.param period=125u
.param release={2.625*period}
.param stop={7*period}

* supplies and bench sources
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rreset rst_source rst 1k
vinput in_source 0 {vagnd}
rinput in_source vin 1k
* bench current with 0.2 V of compliance, so it never drives ibias above the supply
bbench vdd ibias i=1u*min(1, max(0, v(vdd, ibias))/0.2)

* filter and its load
.include cells/sbq_int1.spice
.include cells/sbq_int2.spice
.include cells/sbq_biquad.spice
xdut vin vout agnd clk rst 0 ibias vdd 0 sbq_biquad
cload vout 0 2p

.save i(vsupply) v(vdd) v(agnd) v(agnd_source) v(xdut.p1e) v(xdut.p2e)
.tran 0.5u {stop} 0 0.5u

* Control lines see no .param, so the supply and analog ground are read off their nodes.
.control
run
meas tran supply_current avg i(vsupply) from=625u to=875u
meas tran supply_voltage avg v(vdd) from=625u to=875u
let power_uw = -supply_current*supply_voltage*1e6
echo "power_uw = $&power_uw"

* agnd error left when each early phase starts to open its plates
* It is read 2 ns ahead of the mid-swing of the early edge, so the spike that the
* opening switches inject themselves is not counted.
meas tran t_p1e when v(xdut.p1e)=v(agnd_source) fall=last
meas tran t_p2e when v(xdut.p2e)=v(agnd_source) fall=last
let before_p1e = t_p1e-2n
let before_p2e = t_p2e-2n
let agnd_error = v(agnd)-v(agnd_source)
meas tran agnd_p1e find agnd_error at=$&before_p1e
meas tran agnd_p2e find agnd_error at=$&before_p2e
let error_p1e = abs(agnd_p1e)*1e3
let error_p2e = abs(agnd_p2e)*1e3
echo "agnd_error_p1e_mv = $&error_p1e"
echo "agnd_error_p2e_mv = $&error_p2e"
.endc
.end
