* sbq_tgate transmission gate

.subckt sbq_tgate a b on onb vdd vss
XMN a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, regular nfet leaves ron near 1 MOhm mid-signal at ss_cold
XMP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt minimum length, 2x nfet width keeps ron under 8 kOhm at ss_cold
.ends sbq_tgate
