* sbq_ota two-stage Miller OTA

* Sized for the sampled noise of its integrator: a 52 pF stacked Miller capacitor, a pair gm of
* 2 pi 210 kHz Cm and more at every corner, long devices for flicker and a wide second-stage driver,
* so that the sink's noise current is small against gm6. About 9.7 uA at tt.

.subckt sbq_ota inp inn out vbn vbnc vdd vss

* input pair
* lvt, because a regular pair leaves the tail 18 mV above saturation at ss_cold
XM1 first inp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; gm/ID 23.7, L 4, twelve 8 um fingers, 76 uS at 3.1 uA
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=4 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 ; gm/ID 23.7, L 4, twelve 8 um fingers, 76 uS at 3.1 uA

* mirror load
* long for flicker; gm3 about half of gm1, so the load adds little thermal noise
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; gm/ID 13.0, L 4, three 8 um fingers, W 24 keeps M2 saturated at ss_cold
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; gm/ID 13.0, L 4, three 8 um fingers, W 24 keeps M2 saturated at ss_cold

* tail sink
* Sinks are 1 um fingers: a single wide device falls into another model bin and carries about 30 % more than its units.
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; gm/ID 13.2, L 2, six units, 6.3 uA for the pair's gm

* second stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=1 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9 ; gm/ID 17.5, L 1, thirty-two 8 um fingers, 61 uS so the sink's noise is small against gm6
XM7 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 ; gm/ID 13.0, L 4, six fingers of W 1, four times a unit's gate area for flicker, 3.4 uA
XM8 out vbnc sink vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; gm/ID 13.2, L 2, four units, wider than the sink so the sink stays 19 mV above saturation at ss_cold

* Miller compensation
* Cm is cap_mim_m3_1 with cap_mim_m3_2 over the same area, each drawn as 4 x 4 units of 28.5 um.
XRZ first zero vss sky130_fd_pr__res_high_po w=0.69 l=39 ; 19 kOhm, about 1.1 / gm6, so that the zero stays in the left half-plane at every corner
XCC1 zero out sky130_fd_pr__cap_mim_m3_1 w=114 l=114 ; 26.1 pF, lower half of the 52.1 pF Miller capacitor
XCC2 out zero sky130_fd_pr__cap_mim_m3_2 w=114 l=114 ; 26.1 pF, upper half, stacked over XCC1

* estimated wire loads
CW1 first vss 10f
CW2 mirror vss 5f
CW3 tail vss 5f
CW4 zero vss 5f
CW5 out vss 20f
CW6 sink vss 3f

.ends sbq_ota
