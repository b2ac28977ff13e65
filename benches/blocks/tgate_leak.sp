* sbq_tgate off leakage, single gate and T-switch

* keep gmin below the leakage being measured
.option gmin=1e-18

* supplies and open gate drive
Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 0
Vonb onb 0 {vdd}
Vagnd agnd 0 {vagnd}

* hold side at agnd, far side 0.4 V above or below
Vhi hi 0 {vagnd+0.4}
Vlo lo 0 {vagnd-0.4}

* single gate, current into the hold node
Vsense_up hold_up agnd 0
Xup hold_up hi on onb vdd vss sbq_tgate
Vsense_down hold_down agnd 0
Xdown hold_down lo on onb vdd vss sbq_tgate

* single gate with nothing across, junction leakage alone
Vsense_zero hold_zero agnd 0
Xzero hold_zero agnd on onb vdd vss sbq_tgate

* T-switch, middle node tied to agnd while open
Vsense_tup thold_up agnd 0
Xtup_in thold_up mid_up on onb vdd vss sbq_tgate
Xtup_out mid_up hi on onb vdd vss sbq_tgate
Xtup_shunt mid_up agnd onb on vdd vss sbq_tgate
Vsense_tdown thold_down agnd 0
Xtdown_in thold_down mid_down on onb vdd vss sbq_tgate
Xtdown_out mid_down lo on onb vdd vss sbq_tgate
Xtdown_shunt mid_down agnd onb on vdd vss sbq_tgate

* T-switch holding agnd+0.2 against agnd-0.2 (input hold node off agnd)
Vhold_off thold_off_src 0 {vagnd+0.2}
Vsense_toff thold_off_src thold_off 0
Vfar_off far_off 0 {vagnd-0.2}
Xtoff_in thold_off mid_off on onb vdd vss sbq_tgate
Xtoff_out mid_off far_off on onb vdd vss sbq_tgate
Xtoff_shunt mid_off agnd onb on vdd vss sbq_tgate

.control
op
let leak_up = abs(i(Vsense_up))
let leak_down = abs(i(Vsense_down))
let i_leak_pa = 1e12*max(leak_up, leak_down)
let i_leak_up_pa = 1e12*leak_up
let i_leak_down_pa = 1e12*leak_down
let tleak_up = abs(i(Vsense_tup))
let tleak_down = abs(i(Vsense_tdown))
let i_leak_tswitch_pa = 1e12*max(tleak_up, tleak_down)
let i_leak_tswitch_offset_pa = 1e12*abs(i(Vsense_toff))
print i_leak_pa
print i_leak_up_pa
print i_leak_down_pa
let i_leak_junction_pa = 1e12*abs(i(Vsense_zero))
print i_leak_junction_pa
print i_leak_tswitch_pa
print i_leak_tswitch_offset_pa
.endc
.end
