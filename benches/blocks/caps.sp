sbq_cap_int1 and sbq_cap_int2 capacitance at 1 kHz

xint1 ca_top ca_bottom cc_top cc_bottom cg_top cg_bottom 0 sbq_cap_int1
xint2 cb_top cb_bottom cd_top cd_bottom cf_top cf_bottom ci_top ci_bottom 0 sbq_cap_int2

* Drive each bottom plate through 1 kOhm
vca ca_source 0 dc 0 ac 1
rca ca_source ca_bottom 1k
vcc cc_source 0 dc 0 ac 1
rcc cc_source cc_bottom 1k
vcg cg_source 0 dc 0 ac 1
rcg cg_source cg_bottom 1k
vcb cb_source 0 dc 0 ac 1
rcb cb_source cb_bottom 1k
vcd cd_source 0 dc 0 ac 1
rcd cd_source cd_bottom 1k
vcf cf_source 0 dc 0 ac 1
rcf cf_source cf_bottom 1k
vci ci_source 0 dc 0 ac 1
rci ci_source ci_bottom 1k

* Sense each top plate at virtual ground
vsense_ca ca_top 0 0
vsense_cc cc_top 0 0
vsense_cg cg_top 0 0
vsense_cb cb_top 0 0
vsense_cd cd_top 0 0
vsense_cf cf_top 0 0
vsense_ci ci_top 0 0

.control
ac lin 1 1k 1k

* Convert top-plate current to capacitance
let omega = 2*pi*1e3
let ca_pf = real(imag(i(vsense_ca)/v(ca_bottom))/omega*1e12)
let cc_pf = real(imag(i(vsense_cc)/v(cc_bottom))/omega*1e12)
let cg_pf = real(imag(i(vsense_cg)/v(cg_bottom))/omega*1e12)
let cb_pf = real(imag(i(vsense_cb)/v(cb_bottom))/omega*1e12)
let cd_pf = real(imag(i(vsense_cd)/v(cd_bottom))/omega*1e12)
let cf_pf = real(imag(i(vsense_cf)/v(cf_bottom))/omega*1e12)
let ci_pf = real(imag(i(vsense_ci)/v(ci_bottom))/omega*1e12)

* Form the ratios and their errors
let c_ratio = cc_pf/ca_pf
let d_ratio = cd_pf/cb_pf
let f_ratio = cf_pf/cb_pf
let i_ratio = ci_pf/cb_pf
let g_ratio = cg_pf/ca_pf
let c_error_ppm = (c_ratio/(14.327/12) - 1)*1e6
let d_error_ppm = (d_ratio/1.25 - 1)*1e6
let f_error_ppm = (f_ratio*12 - 1)*1e6
let i_error_ppm = (i_ratio/(1.585/12) - 1)*1e6
let g_error_ppm = (g_ratio/(2.536/12) - 1)*1e6
print ca_pf cc_pf cg_pf cb_pf cd_pf cf_pf ci_pf
print c_ratio d_ratio f_ratio i_ratio g_ratio
print c_error_ppm d_error_ppm f_error_ppm i_error_ppm g_error_ppm
.endc
.end
