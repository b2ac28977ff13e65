* sbq_tgate on-resistance over agnd +-0.25 V

* supplies and gate drive
Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}
Vonb onb 0 0

* signal swept from agnd-0.25 to agnd+0.25, 1 mV across the gate
Vbase base 0 {vagnd-0.25}
Vsweep a base 0
Vd a b 1m
Xdut a b on onb vdd vss sbq_tgate

.control
dc Vsweep 0 0.5 0.005
let ron = 1e-3/abs(i(Vd))
let ron_max_ohm = vecmax(ron)
let ron_low_ohm = ron[0]
let ron_mid_ohm = ron[50]
let ron_high_ohm = ron[100]
print ron_max_ohm
print ron_low_ohm
print ron_mid_ohm
print ron_high_ohm
.endc
.end
