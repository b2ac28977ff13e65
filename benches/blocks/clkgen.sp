* sbq_clkgen phases, gaps, edges and supply current

* supplies, separate source for the generator current
Vdd vdd 0 {vdd}
Vddgen vddgen 0 {vdd}
Vss vss 0 0
Vagndsrc agndsrc 0 {vagnd}
Ragnd agndsrc agnd 1k

* 8 kHz clock from vdd to 0 with 5 ns edges through 1 kOhm
Vclk clksrc 0 pulse({vdd} 0 62.5u 5n 5n 62495n 125u)
Rclk clksrc clk 1k

* reset high for the first period
Vrst rstsrc 0 pwl(0 {vdd} 125u {vdd} 125.005u 0)
Rrst rstsrc rst 1k

Xdut clk rst vss p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vddgen vss sbq_clkgen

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
save clk vddgen p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb i(Vddgen)
tran 0.1n 375u 0 1n

* set the thresholds
let half = 0.5*vddgen[0]
let low = 0.1*vddgen[0]
let high = 0.9*vddgen[0]
let gap_min = 1
let early_min = 1
let edge_max = 0
let skew_max = 0

* time each hand-over from the clock to the mid-supply crossing of every line
* Every line makes exactly one transition per hand-over, so the first crossing after
* the clock edge is the one wanted, whatever its direction. Crossings are timed from
* the clock crossing because meas keeps seven digits of an absolute time.
foreach edge 187.5u 250u 312.5u
  let old_end = 0
  let new_start = 1
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    meas tran t_delay trig v(clk) val=$&half cross=1 td=$edge targ v($line) val=$&half cross=1 td=$edge
    let t_$line = t_delay
    meas tran t_edge trig v($line) val=$&low cross=1 td=$edge targ v($line) val=$&high cross=1 td=$edge
    let edge_max = max(edge_max, abs(t_edge))
  end
  if t_p1 < t_p2
    let old_end = max(max(t_p1, t_p1b), max(t_p1e, t_p1eb))
    let new_start = min(min(t_p2, t_p2b), min(t_p2e, t_p2eb))
    let early_min = min(early_min, min(t_p1 - t_p1e, t_p1b - t_p1eb))
  else
    let old_end = max(max(t_p2, t_p2b), max(t_p2e, t_p2eb))
    let new_start = min(min(t_p1, t_p1b), min(t_p1e, t_p1eb))
    let early_min = min(early_min, min(t_p2 - t_p2e, t_p2b - t_p2eb))
  end
  let gap_min = min(gap_min, new_start - old_end)
  let skew_max = max(skew_max, max(abs(t_p1 - t_p1b), abs(t_p1e - t_p1eb)))
  let skew_max = max(skew_max, max(abs(t_p2 - t_p2b), abs(t_p2e - t_p2eb)))
end

* add the reset edges
foreach line rs rsb
  meas tran t_edge trig v($line) val=$&low cross=1 td=120u targ v($line) val=$&high cross=1 td=120u
  let edge_max = max(edge_max, abs(t_edge))
end

* average the generator current over the two periods after reset
meas tran i_gen avg i(Vddgen) from=125u to=375u

let gap_min_ns = 1e9*gap_min
let early_min_ns = 1e9*early_min
let edge_max_ns = 1e9*edge_max
let i_avg_ua = 1e6*abs(i_gen)
let skew_max_ns = 1e9*skew_max
print gap_min_ns
print early_min_ns
print edge_max_ns
print i_avg_ua
print skew_max_ns
.endc
.end
