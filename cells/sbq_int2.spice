* sbq_int2 stray-insensitive inverting integrator

* CD and CF are reset in p2 and close onto the virtual ground in p1, so
* (1 + CF/CB) vout[n] = vout[n-1] - (CD/CB) v1[n] - (Ci/CB) (vh[n] - vh[n-1]).
.subckt sbq_int2 vh v1 vout agnd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vbn vbnc vdd vss

* amplifier
xota agnd vg vout vbn vbnc vdd vss sbq_ota

* capacitors: top plates on the virtual-ground side, CD and CF share theirs
xcap vg vout shared_ground cd_signal shared_ground cf_signal vg vh vss sbq_cap_int2

* CD signal side: v1 in p1, agnd in p2
xs1 cd_signal v1 p1 p1b vdd vss sbq_tgate
xs2 cd_signal agnd p2 p2b vdd vss sbq_tgate

* CF signal side: vout in p1, agnd in p2
xs3 cf_signal vout p1 p1b vdd vss sbq_tgate
xs4 cf_signal agnd p2 p2b vdd vss sbq_tgate

* shared ground side: opens on the early phases
xs5 shared_ground vg p1e p1eb vdd vss sbq_tgate
xs6 shared_ground agnd p2e p2eb vdd vss sbq_tgate

* reset across CB
* One gate is enough: its open-state leakage at ff_hot is about 4 pA, set by the
* junctions of its own diffusions, so a T-switch would not lower it.
xr1 vg vout rs rsb vdd vss sbq_tgate

* estimated wire loads
cw1 vg vss 30f
cw2 vout vss 80f
cw3 cd_signal vss 20f
cw4 cf_signal vss 20f
cw5 shared_ground vss 25f
.ends sbq_int2
