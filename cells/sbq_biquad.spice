* sbq_biquad switched-capacitor bandpass biquad

* p1 is active while clk is high and p2 while clk is low. vout is valid from the
* middle of the low half of clk until clk rises: early in p2, OTA2 recovers from
* the charge that CC takes from vout. pd high stops every current and parks the
* clocks in p2; the system raises rst with the release of pd and releases it two
* periods after.
.subckt sbq_biquad vin vout agnd clk rst pd ibias vdd vss

* bias and clocks
xbias ibias pd vbn vbnc vdd vss sbq_bias
xclock clk rst pd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vdd vss sbq_clkgen

* input track and hold: tracks in p1, holds in p2
xhold vin vh p1 p1b vdd vss sbq_tgate

* resonator loop
xint1 vh vout v1 agnd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vbn vbnc vdd vss sbq_int1
xint2 vh v1 vout agnd p1 p1b p1e p1eb p2 p2b p2e p2eb rs rsb vbn vbnc vdd vss sbq_int2

* estimated wire loads
cw1 vh vss 50f
cw2 agnd vss 100f
cw3 vbn vss 20f
cw15 vbnc vss 20f
cw4 p1 vss 50f
cw5 p1b vss 50f
cw6 p1e vss 50f
cw7 p1eb vss 50f
cw8 p2 vss 50f
cw9 p2b vss 50f
cw10 p2e vss 50f
cw11 p2eb vss 50f
cw12 rs vss 50f
cw13 rsb vss 50f
.ends sbq_biquad
