sbq_ota gain at the output swing limits

.param swing=0.4

* supply and analog ground
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k

* The servo holds each output swing away from agnd: inn follows out shifted by the swing.
* output held high
ibias_high vdd ibias_high 1u
xbias_high ibias_high 0 vbn_high vbnc_high vdd 0 sbq_bias
vinput_high inp_high agnd dc 0 ac 1
XHIGH inp_high inn_high out_high vbn_high vbnc_high vdd 0 sbq_ota
bshift_high shift_high 0 v = v(out_high) - swing
rservo_high shift_high inn_high 1g
cservo_high inn_high agnd 1
cload_high out_high 0 10p

* output held low
ibias_low vdd ibias_low 1u
xbias_low ibias_low 0 vbn_low vbnc_low vdd 0 sbq_bias
vinput_low inp_low agnd dc 0 ac 1
XLOW inp_low inn_low out_low vbn_low vbnc_low vdd 0 sbq_ota
bshift_low shift_low 0 v = v(out_low) + swing
rservo_low shift_low inn_low 1g
cservo_low inn_low agnd 1
cload_low out_low 0 10p

.control
save v(out_high) v(out_low) v(inp_high) v(inp_low) v(agnd) v(xlow.sink)
+ @m.xlow.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xlow.xm8.msky130_fd_pr__nfet_01v8[vdsat]
op

* Read the headroom of the cascoded sink with the output held low
let sink_margin_low = v(xlow.sink) - @m.xlow.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin_low = v(out_low) - v(xlow.sink) - @m.xlow.xm8.msky130_fd_pr__nfet_01v8[vdsat]
print sink_margin_low cascode_margin_low
let vout_high = v(out_high)
let vout_low = v(out_low)
let swing_high = v(out_high) - v(agnd)
let swing_low = v(out_low) - v(agnd)
print vout_high vout_low swing_high swing_low

ac dec 10 0.01 10
let gain_high = vdb(out_high) - vdb(inp_high)
let gain_low = vdb(out_low) - vdb(inp_low)
meas ac gain_high_db find gain_high at=0.1
meas ac gain_low_db find gain_low at=0.1
.endc

.end
