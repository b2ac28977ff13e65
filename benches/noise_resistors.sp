poly resistor thermal noise

* each kit resistor of the design alone with a capacitor, with a small current to read its value
vhigh high_top 0 dc {vagnd} ac 1
xhigh high_top high 0 sky130_fd_pr__res_high_po w=0.69 l=24.6
ihigh 0 high dc 1u
chigh high 0 1p

vnarrow narrow_top 0 dc {vagnd} ac 1
xnarrow narrow_top narrow 0 sky130_fd_pr__res_high_po_0p35 l=985
inarrow 0 narrow dc 0.1u
cnarrow narrow 0 1p

.options sparse

.control
op
let r_high = (v(high) - v(high_top)) / 1u
let r_narrow = (v(narrow) - v(narrow_top)) / 0.1u
echo "r_high = $&r_high"
echo "r_narrow = $&r_narrow"

* noise at 1 kHz, where the 1 pF leaves the density flat
noise v(high) vhigh lin 2 1k 1.001k
setplot noise1
let density_high = onoise_spectrum[0]
echo "density_high = $&density_high"
noise v(narrow) vnarrow lin 2 1k 1.001k
setplot noise3
let density_narrow = onoise_spectrum[0]
echo "density_narrow = $&density_narrow"
.endc

.end
