* sbq_tgate charge injection into 1 pF

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vagnd agnd 0 {vagnd}

* gate drive opens the switch at 1 us with 2 ns edges
Von on 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Vonb onb 0 pwl(0 0 1u 0 1.002u {vdd})

* signal at agnd and at agnd+-0.25 V, each through 1 kOhm
Vsig_mid sig_mid 0 {vagnd}
Rsrc_mid sig_mid a_mid 1k
Xmid a_mid b_mid on onb vdd vss sbq_tgate
Chold_mid b_mid agnd 1p
Vsig_low sig_low 0 {vagnd-0.25}
Rsrc_low sig_low a_low 1k
Xlow a_low b_low on onb vdd vss sbq_tgate
Chold_low b_low agnd 1p
Vsig_high sig_high 0 {vagnd+0.25}
Rsrc_high sig_high a_high 1k
Xhigh a_high b_high on onb vdd vss sbq_tgate
Chold_high b_high agnd 1p

.control
save b_mid b_low b_high sig_mid sig_low sig_high
tran 10p 2u 0 1n
meas tran v_mid_before find v(b_mid) at=0.99u
meas tran v_mid_after find v(b_mid) at=1.9u
meas tran v_low_before find v(b_low) at=0.99u
meas tran v_low_after find v(b_low) at=1.9u
meas tran v_high_before find v(b_high) at=0.99u
meas tran v_high_after find v(b_high) at=1.9u
let q_mid = 1e15*1e-12*(v_mid_after - v_mid_before)
let q_low = 1e15*1e-12*(v_low_after - v_low_before)
let q_high = 1e15*1e-12*(v_high_after - v_high_before)
let q_inj_fc = abs(q_mid)
let q_inj_low_fc = abs(q_low)
let q_inj_high_fc = abs(q_high)
let q_inj_max_fc = max(max(q_inj_fc, q_inj_low_fc), q_inj_high_fc)
let dv_mid_mv = 1e3*(v_mid_after - v_mid_before)
print q_inj_fc
print q_inj_low_fc
print q_inj_high_fc
print q_inj_max_fc
print dv_mid_mv
.endc
.end
