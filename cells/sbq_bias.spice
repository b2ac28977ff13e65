* sbq_bias cascode bias

.subckt sbq_bias ibias pd vbn vbnc vdd vss

* Power-down
* pd high opens the bench current's way in and pulls vbn and vbnc to vss, so every sink and
* cascode in the OTAs is off. The reference node follows vbn down through the filter resistor.
* minimum inverter, drives three small gates
XMPDN pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPDP pdn pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series switch, its drop at 1 uA far below the reference's gate voltage
XMSW ibias pdn reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-downs, minimum size; even these empty the 8 pF of vbn within a microsecond
XMPD1 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference leg
* The bench current enters the cascode drain through the power-down switch. That node also
* drives the unit gate, so the reference unit sits at the same drain voltage as the cascoded
* second-stage sinks of the OTAs. The OTA tails are plain copies, because they have too little headroom for a cascode.
* unit sink, W=1 L=2, gm/ID about 13 at 1 uA
XM1 reference_source reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode, same size as the OTA cascodes
XM2 reference vbnc reference_source vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode gate leg
* unit copy, sinks 1 uA from the PMOS mirror
XM3 mirror_gate reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt diode drops about 0.75 V, so the XM3 drain stays near 0.7 V at 1.62 V
XM4 mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1 copy of XM4
XM5 vbnc mirror_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode, W/L 1/13 splits the headroom so that the sink and its cascode both stay saturated
* with the OTA output at agnd - 0.4 V from -40 to 105 C at 1.62 V
XM6 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter the vbn line
* The reference's own noise reaches every second-stage sink through the mirror, and the OTA
* refers it to its input with a gain that rises with frequency, so vbn is filtered at about 10 kHz
* (2 MOhm into 8 pF, eight MIM units), below the closed-loop band of the integrators. The filter also
* keeps the tails' switching kickback out of the reference loop. res_high_po, because the res_xhigh_po
* model loses its temperature coefficient in ngspice.
XR1 reference vbn vss sky130_fd_pr__res_high_po_0p35 l=1970
XC1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC6 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC7 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
XC8 vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.ends sbq_bias
