* sbq_ota two-stage Miller OTA

.subckt sbq_ota inp inn out vbn vbnc vdd vss

* input pair
XM1 first inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm/ID 22, L 2
XM2 mirror inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm/ID 22, L 2

* mirror load
XM3 first mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; gm/ID 15, L 1
XM4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; gm/ID 15, L 1

* tail sink
* Sinks are 1 um fingers: a single wide device falls into another model bin and carries about 30 % more than its units.
XM5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; gm/ID 13.2, L 2, three units

* second stage
XM6 out first vdd vdd sky130_fd_pr__pfet_01v8 w=29.5 l=1 ad=8.555 as=8.555 pd=59.58 ps=59.58 ; gm/ID 15, L 1, mirror density
XM7 sink vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; gm/ID 13.2, L 2, eight units
XM8 out vbnc sink vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; gm/ID 13.2, L 2, cascode at the reference's density

* Miller compensation
XRZ first zero vss sky130_fd_pr__res_high_po w=0.69 l=24.6 ; 12.1 kOhm, zero below the load pole
XCC zero out sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7.00 pF for 0.75 MHz unity gain, drawn as four 29.5 um units

* estimated wire loads
CW1 first vss 10f
CW2 mirror vss 5f
CW3 tail vss 5f
CW4 zero vss 5f
CW5 out vss 20f
CW6 sink vss 3f

.ends sbq_ota
