* capacitor arrays cut off before the end of the second array

.subckt sbq_cap_int1 ca_top ca_bottom cc_top cc_bottom cg_top cg_bottom vss
XCA1 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCC1 cc_top cc_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCG1 cg_top cg_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
.ends sbq_cap_int1

.subckt sbq_cap_int2 cb_top cb_bottom cd_top cd_bottom cf_top cf_bottom ci_top ci_bottom vss
XCB1 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCD1 cd_top cd_bottom sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
