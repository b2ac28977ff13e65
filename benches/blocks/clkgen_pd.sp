* sbq_clkgen parked by pd, with the clock running

* supplies, separate source for the generator current
Vdd vdd 0 {vdd}
Vddgen vddgen 0 {vdd}
Vss vss 0 0
Vagndsrc agndsrc 0 {vagnd}
Ragnd agndsrc agnd 1k

* 8 kHz clock through 1 kOhm, reset low, pd high from the start
Vclk clksrc 0 pulse({vdd} 0 62.5u 5n 5n 62495n 125u)
Rclk clksrc clk 1k
Vrst rst 0 0
Xdut clk rst vddgen p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vddgen vss sbq_clkgen

* one switch gate load on each phase
Xload_p1 agnd agnd p1 p1b vdd vss sbq_tgate
Xload_p1e agnd agnd p1e p1eb vdd vss sbq_tgate
Xload_p2 agnd agnd p2 p2b vdd vss sbq_tgate
Xload_p2e agnd agnd p2e p2eb vdd vss sbq_tgate

.control
save i(Vddgen) p1 p1e p2 p2e
tran 2n 250u 0 100n

* average the current over the second period, and find the phases' extremes there
meas tran i_gen avg i(Vddgen) from=125u to=250u
meas tran p1_high max v(p1) from=125u to=250u
meas tran p1e_high max v(p1e) from=125u to=250u
meas tran p2_low min v(p2) from=125u to=250u
meas tran p2e_low min v(p2e) from=125u to=250u
let parked_na = 1e9*abs(i_gen)
let p1_high_mv = 1e3*p1_high
let p1e_high_mv = 1e3*p1e_high
print parked_na p1_high_mv p1e_high_mv p2_low p2e_low
.endc
.end
