sbq_ota open loop for the model

* supply and analog ground
vsupply vdd 0 {vdd}
vground agnd 0 {vagnd}

* bias cell
ibias vdd ibias 1u
xbias ibias 0 vbn vbnc vdd 0 sbq_bias

* OTA1 and OTA2 each with a dc servo on inn and its integrator's p1 load
vinput inp agnd dc 0 ac 1
xota1 inp inn1 out1 vbn vbnc vdd 0 sbq_ota
rservo1 out1 inn1 1g
cservo1 inn1 agnd 1
cload1 out1 0 10p
xota2 inp inn2 out2 vbn vbnc vdd 0 sbq_ota
rservo2 out2 inn2 1g
cservo2 inn2 agnd 1
cload2 out2 0 10p

* input capacitance of the - input, on a copy with its own bias cell: the servo holds the operating point
* and vprobe drives the input
ibias3 vdd ibias3 1u
xbias3 ibias3 0 vbn3 vbnc3 vdd 0 sbq_bias
xota3 agnd inn3 out3 vbn3 vbnc3 vdd 0 sbq_ota
rservo3 out3 servo3 1g
cservo3 servo3 agnd 1
vprobe inn3 servo3 dc 0 ac 1
cload3 out3 0 10p

* two square MIM units give dw and the capacitance per area at this corner
vunit unit 0 dc 0 ac 1
vsmall unit small_top 0
xsmall small_top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vlarge unit large_top 0
xlarge large_top 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
save v(out1) v(out2) v(out3) v(inp) i(vsmall) i(vlarge) i(vprobe)
op
let vout1_op = v(out1)
let vout2_op = v(out2)
print vout1_op vout2_op
ac dec 20 0.01 100meg
let gain1_db = vdb(out1) - vdb(inp)
let gain2_db = vdb(out2) - vdb(inp)
let small = imag(i(vsmall))
let large = imag(i(vlarge))
let probe = imag(i(vprobe))
meas ac c_small find small at=1k
meas ac c_large find large at=1k
meas ac c_input find probe at=100k
set wr_singlescale
set wr_vecnames
wrdata ota1.dat gain1_db
wrdata ota2.dat gain2_db
.endc
.end
