sbq_bias start-up from a supply ramp

vdd vdd 0 pwl(0 0 20u {vdd})
xdut ibias 0 vbn vbnc vdd 0 sbq_bias

* Model the bench current source with compliance
* An ideal source would push its 1 uA from t = 0 and drive ibias above the supply, so the
* current falls off when the source has less than 0.2 V across it.
bbench vdd ibias i = 1u*min(1, max(0, v(vdd, ibias))/0.2)

* Estimate the OTA gate loads
cload_vbn vbn 0 0.5p
cload_vbnc vbnc 0 0.5p

.control
tran 20n 60u 0 20n
let vbn_final = v(vbn)[length(v(vbn)) - 1]
let vbnc_final = v(vbnc)[length(v(vbnc)) - 1]
let i_final_ua = -i(vdd)[length(v(vbn)) - 1]*1e6
let vbn_error = abs(v(vbn) - vbn_final)
let vbnc_error = abs(v(vbnc) - vbnc_final)
meas tran vbn_settle_s when vbn_error=2m fall=last
meas tran vbnc_settle_s when vbnc_error=2m fall=last
meas tran i_peak_a min i(vdd)
let i_peak_ua = -i_peak_a*1e6
let vbn_settle_us = vbn_settle_s*1e6
let vbnc_settle_us = vbnc_settle_s*1e6
let settle_after_ramp_us = max(vbn_settle_us, vbnc_settle_us) - 20
print vbn_final vbnc_final i_final_ua i_peak_ua vbn_settle_us vbnc_settle_us settle_after_ramp_us
.endc
.end
