sbq noise check: edges of sbq_clkgen with the loads of one integrator

* timing: 125 us period, p1 while clk is high
.param period=125u
.param release={1.625*period}

* supplies and bench sources
vsupply vdd 0 {vdd}
vground agnd 0 {vagnd}
vclock clk_source 0 pulse({vdd} 0 {period/2} 5n 5n {period/2-5n} {period})
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
rreset rst_source rst 1k

* generator with the gates that sbq_int2, the more heavily loaded integrator, hangs on each line
* and the filter's wire loads
xclock clk rst 0 p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd 0 sbq_clkgen
xp1a agnd agnd p1 p1b vdd 0 sbq_tgate
xp1b agnd agnd p1 p1b vdd 0 sbq_tgate
xp1e agnd agnd p1e p1eb vdd 0 sbq_tgate
xp2a agnd agnd p2 p2b vdd 0 sbq_tgate
xp2b agnd agnd p2 p2b vdd 0 sbq_tgate
xp2e agnd agnd p2e p2eb vdd 0 sbq_tgate
xrs agnd agnd rs rsb vdd 0 sbq_tgate
cw1 p1 0 50f
cw2 p1b 0 50f
cw3 p1e 0 50f
cw4 p1eb 0 50f
cw5 p2 0 50f
cw6 p2b 0 50f
cw7 p2e 0 50f
cw8 p2eb 0 50f
cw9 rs 0 50f
cw10 rsb 0 50f

.save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(rs)
.tran 0.1n {2.5*period} 0 100n

.control
run
let half = 0.5*v(vdd)[0]

* time each line from the clock edge that moves it: clk falls at 187.5 us and rises at 250 us
meas tran p1_on trig at=250u targ v(p1) val=$&half rise=1 td=250u
meas tran p1e_on trig at=250u targ v(p1e) val=$&half rise=1 td=250u
meas tran p2_off trig at=250u targ v(p2) val=$&half fall=1 td=250u
meas tran p2e_off trig at=250u targ v(p2e) val=$&half fall=1 td=250u
meas tran p1_off trig at=187.5u targ v(p1) val=$&half fall=1 td=187.5u
meas tran p1e_off trig at=187.5u targ v(p1e) val=$&half fall=1 td=187.5u
meas tran p2_on trig at=187.5u targ v(p2) val=$&half rise=1 td=187.5u
meas tran p2e_on trig at=187.5u targ v(p2e) val=$&half rise=1 td=187.5u

* time the release of the reset lines from the release of rst
meas tran rs_off trig at=203.125u targ v(rs) val=$&half fall=1 td=203.125u
.endc
.end
