sbq_ota loop gain in the four integrator configurations

.param rsw=2k rhold=1g

* supply and analog ground
vsupply vdd 0 {vdd}
vground agnd_source 0 {vagnd}

* Each configuration has its own agnd resistor and bias cell so the four loops do not couple.
* OTA1 in p1
rground1 agnd_source agnd1 1k
ibias1 vdd ibias1 1u
xbias1 ibias1 0 vbn1 vbnc1 vdd 0 sbq_bias
XOTA1 agnd1 inn1 out1 vbn1 vbnc1 vdd 0 sbq_ota
vprobe1 out1 ret1 dc 0 ac 0
iprobe1 0 ret1 dc 0 ac 0
ca1 ret1 inn1 6p
rdc1 ret1 inn1 {rhold}
cc1 inn1 agnd1 7.16p
cg1 inn1 driven1 1.27p
rdriven1 driven1 0 {rsw}
rswd1 ret1 plate1 {rsw}
cd1 plate1 0 7.5p

* OTA1 in p2
rground2 agnd_source agnd2 1k
ibias2 vdd ibias2 1u
xbias2 ibias2 0 vbn2 vbnc2 vdd 0 sbq_bias
XOTA2 agnd2 inn2 out2 vbn2 vbnc2 vdd 0 sbq_ota
vprobe2 out2 ret2 dc 0 ac 0
iprobe2 0 ret2 dc 0 ac 0
ca2 ret2 inn2 6p
rdc2 ret2 inn2 {rhold}
cg2 inn2 held2 1.27p
chold2 held2 0 0.8p
rheld2 held2 0 {rhold}
* estimated wire load
cwire2 ret2 0 0.2p

* OTA2 in p1
rground3 agnd_source agnd3 1k
ibias3 vdd ibias3 1u
xbias3 ibias3 0 vbn3 vbnc3 vdd 0 sbq_bias
XOTA3 agnd3 inn3 out3 vbn3 vbnc3 vdd 0 sbq_ota
vprobe3 out3 ret3 dc 0 ac 0
iprobe3 0 ret3 dc 0 ac 0
cb3 ret3 inn3 6p
rdc3 ret3 inn3 {rhold}
cf3 ret3 inn3 0.5p
cd3 inn3 low3 7.5p
rlow3 low3 0 {rsw}
ci3 inn3 source3 0.79p
rsource3 source3 0 {rsw}
cvout3 ret3 0 2p

* OTA2 in p2
rground4 agnd_source agnd4 1k
ibias4 vdd ibias4 1u
xbias4 ibias4 0 vbn4 vbnc4 vdd 0 sbq_bias
XOTA4 agnd4 inn4 out4 vbn4 vbnc4 vdd 0 sbq_ota
vprobe4 out4 ret4 dc 0 ac 0
iprobe4 0 ret4 dc 0 ac 0
cb4 ret4 inn4 6p
rdc4 ret4 inn4 {rhold}
ci4 inn4 held4 0.79p
chold4 held4 0 0.8p
rheld4 held4 0 {rhold}
rswc4 ret4 plate4 {rsw}
cc4 plate4 agnd4 7.16p
cvout4 ret4 0 2p

.control
save v(out1) v(out2) v(out3) v(out4) v(ret1) v(ret2) v(ret3) v(ret4)
+ i(vprobe1) i(vprobe2) i(vprobe3) i(vprobe4)
op
let vout_p1_ota1 = v(out1)
let vout_p2_ota1 = v(out2)
let vout_p1_ota2 = v(out3)
let vout_p2_ota2 = v(out4)
print vout_p1_ota1 vout_p2_ota1 vout_p1_ota2 vout_p2_ota2

* inject voltage
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
alter @vprobe3[acmag] = 1
alter @vprobe4[acmag] = 1
ac dec 40 10 100meg
let tv1 = -v(out1) / v(ret1)
let tv2 = -v(out2) / v(ret2)
let tv3 = -v(out3) / v(ret3)
let tv4 = -v(out4) / v(ret4)
set voltage_plot = $curplot

* inject current
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0
alter @vprobe3[acmag] = 0
alter @vprobe4[acmag] = 0
alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
alter @iprobe3[acmag] = 1
alter @iprobe4[acmag] = 1
ac dec 40 10 100meg
let ti1 = -i(vprobe1) / (i(vprobe1) + 1)
let ti2 = -i(vprobe2) / (i(vprobe2) + 1)
let ti3 = -i(vprobe3) / (i(vprobe3) + 1)
let ti4 = -i(vprobe4) / (i(vprobe4) + 1)

* combine the two injections
let t1 = ({$voltage_plot}.tv1 * ti1 - 1) / ({$voltage_plot}.tv1 + ti1 + 2)
let t2 = ({$voltage_plot}.tv2 * ti2 - 1) / ({$voltage_plot}.tv2 + ti2 + 2)
let t3 = ({$voltage_plot}.tv3 * ti3 - 1) / ({$voltage_plot}.tv3 + ti3 + 2)
let t4 = ({$voltage_plot}.tv4 * ti4 - 1) / ({$voltage_plot}.tv4 + ti4 + 2)
let mag1 = vdb(t1)
let mag2 = vdb(t2)
let mag3 = vdb(t3)
let mag4 = vdb(t4)
let phase1 = 180 / pi * cph(t1)
let phase2 = 180 / pi * cph(t2)
let phase3 = 180 / pi * cph(t3)
let phase4 = 180 / pi * cph(t4)
meas ac fc_p1_ota1 when mag1=0 fall=1
meas ac fc_p2_ota1 when mag2=0 fall=1
meas ac fc_p1_ota2 when mag3=0 fall=1
meas ac fc_p2_ota2 when mag4=0 fall=1
meas ac phase_p1_ota1 find phase1 at=fc_p1_ota1
meas ac phase_p2_ota1 find phase2 at=fc_p2_ota1
meas ac phase_p1_ota2 find phase3 at=fc_p1_ota2
meas ac phase_p2_ota2 find phase4 at=fc_p2_ota2
let pm_p1_ota1 = 180 + phase_p1_ota1
let pm_p2_ota1 = 180 + phase_p2_ota1
let pm_p1_ota2 = 180 + phase_p1_ota2
let pm_p2_ota2 = 180 + phase_p2_ota2
print pm_p1_ota1 pm_p2_ota1 pm_p1_ota2 pm_p2_ota2
.endc

.end
