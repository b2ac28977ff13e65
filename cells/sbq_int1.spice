* sbq_int1 delaying non-inverting integrator

* CC samples vout in p2 and dumps into the virtual ground in p1, so
* v1[n] = v1[n-1] + (CC/CA) vout[n-1] - (Cg/CA) (vh[n] - vh[n-1]).
.subckt sbq_int1 vh vout v1 agnd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vbn vbnc vdd vss

* amplifier
xota agnd vg v1 vbn vbnc vdd vss sbq_ota

* capacitors: top plates on the virtual-ground side
xcap vg v1 cc_ground cc_signal vg vh vss sbq_cap_int1

* CC signal side: agnd in p1, vout in p2
xs1 cc_signal agnd p1 p1b vdd vss sbq_tgate
xs2 cc_signal vout p2 p2b vdd vss sbq_tgate

* CC ground side: opens on the early phases
xs3 cc_ground vg p1e p1eb vdd vss sbq_tgate
xs4 cc_ground agnd p2e p2eb vdd vss sbq_tgate

* reset across CA
* One gate is enough: its open-state leakage at ff_hot is about 4 pA, set by the
* junctions of its own diffusions, so a T-switch would not lower it.
xr1 vg v1 rs rsb vdd vss sbq_tgate

* estimated wire loads
cw1 vg vss 30f
cw2 v1 vss 80f
cw3 cc_signal vss 20f
cw4 cc_ground vss 20f
.ends sbq_int1
