sbq_bias operating point

vdd vdd 0 {vdd}
ibench vdd ibias 1u
xdut ibias 0 vbn vbnc vdd 0 sbq_bias

* Plain unit copies
vplain_low plain_low 0 0.3
vplain_mid plain_mid 0 {vdd/2}
xplain_low plain_low vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xplain_mid plain_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascoded unit copies
vcasc_low casc_low 0 0.3
vcasc_mid casc_mid 0 {vdd/2}
xcasc_low_sink sink_low vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_low casc_low vbnc sink_low 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_mid_sink sink_mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_mid casc_mid vbnc sink_mid 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op

* Report bias voltages and copy currents
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let sink_vds_v = v(sink_mid)
let plain_low_ua = -i(vplain_low)*1e6
let plain_mid_ua = -i(vplain_mid)*1e6
let casc_low_ua = -i(vcasc_low)*1e6
let casc_mid_ua = -i(vcasc_mid)*1e6
let i_ua = -i(vdd)*1e6
print vbn_v vbnc_v sink_vds_v plain_low_ua plain_mid_ua casc_low_ua casc_mid_ua i_ua
.endc
.end
