sbq_ota input noise and MIM units

* supply and analog ground, straight from sources
vsupply vdd 0 {vdd}
vground agnd 0 {vagnd}

* bias cell
ibias vdd ibias 1u
xbias ibias 0 vbn vbnc vdd 0 sbq_bias

* device under test with a dc servo on inn
vinput inp agnd dc 0 ac 1
xdut inp inn out vbn vbnc vdd 0 sbq_ota
rservo out inn 1g
cservo inn agnd 1
cload out 0 10p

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
vsmall small 0 dc 0 ac 1
xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vlarge large 0 dc 0 ac 1
xlarge large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* .noise gives nothing with KLU, so the run keeps Sparse
.options sparse

.control
op
let vout_op = v(out)
echo "vout_op = $&vout_op"

ac dec 20 1 100meg
let gain = vdb(out) - vdb(inp)
meas ac gbw_hz when gain=0 fall=1
meas ac gain_db find gain at=1
let small_farad = abs(imag(i(vsmall))) / (2 * pi * frequency)
let large_farad = abs(imag(i(vlarge))) / (2 * pi * frequency)
meas ac c_small find small_farad at=1k
meas ac c_large find large_farad at=1k
let probe = imag(i(vprobe))
meas ac c_input find probe at=100k

noise v(out) vinput dec 20 1 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota_noise.dat inoise_spectrum
.endc

.end
