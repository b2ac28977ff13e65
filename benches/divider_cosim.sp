* sbq_clkdiv gates driving sbq_clkgen through the routed output buffer
.include cells/sbq_clkgen.spice
.include cells/sbq_tgate.spice

.param div=7
.param mclk_period=15.625u
* twelve periods of mclk for start-up, then whole periods of clk_b
.param periods=5
.param stop={(12 + 2*(div + 1)*periods)*mclk_period}
.csparam stop={stop}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vagndsrc agndsrc 0 {vagnd}
Ragnd agndsrc agnd 1k

* 64 kHz master clock with 1 ns edges
Vmclk mclk 0 pulse(0 {vdd} {mclk_period/2} 1n 1n {mclk_period/2 - 1n} {mclk_period})

* reset over the first two periods, released away from a rising edge of mclk
Vrst rst 0 pwl(0 {vdd} {2.25*mclk_period} {vdd} {2.25*mclk_period + 1n} 0)

* code bits, most significant first
Vdiv4 div4 0 {vdd*(floor(div/16) - 2*floor(div/32))}
Vdiv3 div3 0 {vdd*(floor(div/8) - 2*floor(div/16))}
Vdiv2 div2 0 {vdd*(floor(div/4) - 2*floor(div/8))}
Vdiv1 div1 0 {vdd*(floor(div/2) - 2*floor(div/4))}
Vdiv0 div0 0 {vdd*(div - 2*floor(div/2))}

Xdivider mclk rst div4 div3 div2 div1 div0 clk_b vdd vss sbq_clkdiv_cosim
Xdut clk_b rst vss p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd vss sbq_clkgen

* switch gate loads, one sbq_tgate for each gate pair on a line
Xload_p1_1 agnd agnd p1 p1b vdd vss sbq_tgate
Xload_p1_2 agnd agnd p1 p1b vdd vss sbq_tgate
Xload_p1_3 agnd agnd p1 p1b vdd vss sbq_tgate
Xload_p1_4 agnd agnd p1 p1b vdd vss sbq_tgate
Xload_p1e_1 agnd agnd p1e p1eb vdd vss sbq_tgate
Xload_p1e_2 agnd agnd p1e p1eb vdd vss sbq_tgate
Xload_p2_1 agnd agnd p2 p2b vdd vss sbq_tgate
Xload_p2_2 agnd agnd p2 p2b vdd vss sbq_tgate
Xload_p2_3 agnd agnd p2 p2b vdd vss sbq_tgate
Xload_p2e_1 agnd agnd p2e p2eb vdd vss sbq_tgate
Xload_p2e_2 agnd agnd p2e p2eb vdd vss sbq_tgate
Xload_rs_1 agnd agnd rs rsb vdd vss sbq_tgate
Xload_rs_2 agnd agnd rs rsb vdd vss sbq_tgate

* estimated wire load of 50 fF on each line
Cwire_p1 p1 vss 50f
Cwire_p1b p1b vss 50f
Cwire_p1e p1e vss 50f
Cwire_p1eb p1eb vss 50f
Cwire_p2 p2 vss 50f
Cwire_p2b p2b vss 50f
Cwire_p2e p2e vss 50f
Cwire_p2eb p2eb vss 50f
Cwire_rs rs vss 50f
Cwire_rsb rsb vss 50f

.control
set num_threads=1
save vdd clk_b p1 p1b p1e p1eb p2 p2b p2e p2eb
tran 200n $&stop

* write the lines for the script to time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata divider_cosim.dat vdd clk_b p1 p1b p1e p1eb p2 p2b p2e p2eb
.endc
.end
