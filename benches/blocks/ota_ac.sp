sbq_ota open-loop ac

* supply and analog ground
vsupply vdd 0 {vdd}
vsense vdd vdd_ota 0
vground agnd_source 0 {vagnd}
rground agnd_source agnd 1k

* bias cell
ibias vdd ibias 1u
xbias ibias 0 vbn vbnc vdd 0 sbq_bias

* device under test with a dc servo on inn
vinput inp agnd dc 0 ac 1
XDUT inp inn out vbn vbnc vdd_ota 0 sbq_ota
rservo out inn 1g
cservo inn agnd 1
cload out 0 10p

.control
save v(out) v(inp) v(inn) i(vsense) v(xdut.tail) v(xdut.first) v(vbn)
+ @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
op
let i_ua = i(vsense) * 1e6
let vout_op = v(out)
let vtail_op = v(xdut.tail)
let vfirst_op = v(xdut.first)
let vbn_op = v(vbn)
let tail_ua = @m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_headroom = v(xdut.tail) - @m.xdut.xm5.msky130_fd_pr__nfet_01v8[vdsat]
print i_ua vout_op vtail_op vfirst_op vbn_op tail_ua tail_headroom

ac dec 20 0.01 100meg
let gain = vdb(out) - vdb(inp)
meas ac gain_db find gain at=0.1
meas ac ugf_hz when gain=0 fall=1
let phase_deg = 180 / pi * cph(v(out))
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_open = 180 + phase_ugf
print pm_open

* repeat with the p1 load
alter cload = 12p
ac dec 20 0.01 100meg
let gain = vdb(out) - vdb(inp)
meas ac ugf_12p_hz when gain=0 fall=1
.endc

.end
