sbq_ota slew rates in its integrator

* The held input swings past both rails, so that the output's target lies beyond its rated
* swing of agnd +-0.4 V and the input pair stays fully steered while the output crosses it.
* Only the MIM capacitor Cg sees the held input, so no junction is forward biased.
.param step=5
.param release=5u
.param step_at=10u
.param edge=200n
.param stop=40u

* supply and analog ground
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}

* clocks held in p1, reset released ahead of the step
vphase1 p1 0 {vdd}
vphase1b p1b 0 0
vphase2 p2 0 0
vphase2b p2b 0 {vdd}
vreset rs 0 pwl(0 {vdd} {release} {vdd} {release+5n} 0)
vresetb rsb 0 pwl(0 0 {release} 0 {release+5n} {vdd})

* Each edge has its own integrator, agnd resistor and bias cell, so the two do not couple.
* output rising: held input falls
rground_rise agnd_source agnd_rise 1k
ibias_rise vdd ibias_rise 1u
xbias_rise ibias_rise 0 vbn_rise vbnc_rise vdd 0 sbq_bias
vhold_rise source_rise 0 pwl(0 {vagnd+step/2} {step_at} {vagnd+step/2} {step_at+edge} {vagnd-step/2})
rhold_rise source_rise vh_rise 1k
xint_rise vh_rise agnd_rise v1_rise agnd_rise p1 p1b p1 p1b p2 p2b p2 p2b rs rsb vbn_rise vbnc_rise vdd 0 sbq_int1

* CD of sbq_int2 on the output in p1, its other plate on an ideal virtual ground
xload_rise agnd_rise agnd_rise plate_rise cd_rise agnd_rise agnd_rise agnd_rise agnd_rise 0 sbq_cap_int2
xsignal_rise cd_rise v1_rise p1 p1b vdd 0 sbq_tgate
xground_rise plate_rise agnd_rise p1 p1b vdd 0 sbq_tgate
cwire_rise cd_rise 0 20f

* output falling: held input rises
rground_fall agnd_source agnd_fall 1k
ibias_fall vdd ibias_fall 1u
xbias_fall ibias_fall 0 vbn_fall vbnc_fall vdd 0 sbq_bias
vhold_fall source_fall 0 pwl(0 {vagnd-step/2} {step_at} {vagnd-step/2} {step_at+edge} {vagnd+step/2})
rhold_fall source_fall vh_fall 1k
xint_fall vh_fall agnd_fall v1_fall agnd_fall p1 p1b p1 p1b p2 p2b p2 p2b rs rsb vbn_fall vbnc_fall vdd 0 sbq_int1

* CD of sbq_int2 on the output in p1
xload_fall agnd_fall agnd_fall plate_fall cd_fall agnd_fall agnd_fall agnd_fall agnd_fall 0 sbq_cap_int2
xsignal_fall cd_fall v1_fall p1 p1b vdd 0 sbq_tgate
xground_fall plate_fall agnd_fall p1 p1b vdd 0 sbq_tgate
cwire_fall cd_fall 0 20f

.include cells/sbq_int1.spice

.save v(agnd_source) v(source_fall) v(v1_rise) v(v1_fall) v(xint_rise.vg) v(xint_fall.vg) v(agnd_rise) v(agnd_fall)
.tran 20n {stop} 0 20n

.control
set wr_singlescale
set wr_vecnames
run
wrdata slew.dat v(agnd_source) v(source_fall) v(v1_rise) v(v1_fall) v(xint_rise.vg) v(xint_fall.vg) v(agnd_rise) v(agnd_fall)
.endc
.end
