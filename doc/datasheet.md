# shiftlessbiquad datasheet

shiftlessbiquad is a switched-capacitor bandpass biquad with its poles at 1633 Hz, a Q of 16 and
10 dB of gain at the pole frequency, clocked at 8 kHz. It holds its centre frequency and Q from
1.62 to 1.98 V and from -40 to 105 C. Every figure on this page comes from simulation of the
schematic netlists with the SKY130 models. No block is drawn yet, so no figure is from an extracted
layout.

## Operation

The filter samples its input and updates both integrators once a clock period. While clk is high
(p1), the input track-and-hold follows vin, both OTAs integrate, CD carries v1 into the second
integrator, CF damps it, and CC dumps into the first integrator the charge of vout that it sampled
in the previous p2. While clk is low (p2), every capacitor either samples a held voltage or is
reset, so both OTA outputs hold. You should therefore sample vout while clk is low, for example in
the middle of the low half period, as every bench here does.

At the end of p1 of period n, with c = CC/CA, g = Cg/CA, d = CD/CB, f = CF/CB and i = Ci/CB, the
two integrators give

    v1[n] = v1[n-1] + c vout[n-1] - g (vh[n] - vh[n-1])
    (1 + f) vout[n] = vout[n-1] - d v1[n] - i (vh[n] - vh[n-1])

With d g = 2 i these realise vout/vh = i (1 - z^-2) / ((1 + f) - (2 + f - c d) z^-1 + z^-2). The
ratios are set by cap_mim_m3_1 units of 0.5 pF, as listed below.

| Capacitor | Units | Role |
|---|---|---|
| CA, CB | 12 | integrating capacitors |
| CC | 14.327 | vout into the first integrator, sampled in p2 and dumped in p1 |
| Cg | 2.536 | held input into the first integrator |
| CD | 15 | v1 into the second integrator |
| CF | 1 | damping around the second integrator |
| Ci | 1.585 | held input into the second integrator |

The virtual-ground and agnd side of each switched capacitor opens on the early phase (p1e, p2e),
at least 2 ns ahead of its signal side, so the charge is fixed before the signal plate moves.

### Reset and power-up

rst closes a transmission gate across CA and across CB, which puts both OTAs in unity feedback
with their outputs at agnd. Hold rst high while the supply comes up and for at least two clock
periods after. Without it, charge left on CA and CB decays only through CF, about one e-fold in 25
periods.

### Bias and analog ground

Feed 1 uA into ibias from a source on vdd. The OTAs mirror it from vbn in units of a W=1 um,
L=2 um device. agnd must sit at vdd/2 behind an impedance near 1 kOhm. The error on agnd that the
switching leaves when an early phase opens its plates is below 0.1 uV at tt (power bench).

## Characteristics

The rows of the specification at each corner are in the README. The curves below were made by
`make typical` and `make datasheet` at tt.

![Ring-down after a 0.5 V input step at tt](img/ringdown.png)

The ring-down bench releases rst, waits four periods, steps the input by 0.5 V through 1 kOhm and
records 48 periods. The fit v[n] = a1 v[n-1] + a2 v[n-2] + k starts two samples after the step,
because the numerator (1 - z^-2) passes the step into the step sample and the next. f0 is the pole
angle times fs / 2 pi, and Q is |ln z| / (-2 ln |z|).

![OTA loop gain in each integrator at tt](img/loopgain.png)

The stability bench holds the clocks in p1 or p2, inserts a Tian probe at each OTA output inside
its integrator, and puts 1 GOhm across CA and CB (bench only) so that the operating point exists.
OTA2 in p2 has the lowest margin at every corner, because its feedback factor (about 0.9) and its
load (CC, the 2 pF output load and CB in series with Ci) are the largest. The margins below were
printed by `make test`.

| Phase margin (deg) | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1, clocks held in p1 | 83.9 | 93.8 | 81.3 |
| OTA1, clocks held in p2 | 91.4 | 99.5 | 86.2 |
| OTA2, clocks held in p1 | 88.7 | 98.8 | 85.6 |
| OTA2, clocks held in p2 | 74.3 | 85.9 | 69.1 |

## Blocks

Each figure in this section was printed by `signoff sim benches/blocks/blocks.toml BENCH --corner
CORNER`.

### sbq_ota

Two-stage Miller OTA with an NMOS input pair in weak inversion (W=16, L=2, gm/ID 22), a PMOS mirror
load, a PMOS common-source second stage with a cascoded NMOS sink (XM7 from vbn, XM8 from vbnc),
and a nulling resistor of 12.1 kOhm in series with the 7.0 pF Miller capacitor. The tail is a plain
copy of vbn, because a cascode there would take the 39 mV that it has left at ss_cold. scripts/size_ota.py prints its sizes from the gm/ID tables that
scripts/gmid_tables.py builds, and tests/test_ota_sizes.py holds the cell to them.

| Figure | Budget | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| DC gain (dB) | 75 at tt, 70 at every corner | 93.7 | 93.2 | 93.2 | ota_ac |
| Unity-gain frequency, 12 pF load (MHz) | at least 0.5 | 0.72 | 0.82 | 0.64 | ota_ac |
| Gain with the output at agnd + 0.4 V (dB) | 70 | 89.9 | 88.8 | 89.6 | ota_swing |
| Gain with the output at agnd - 0.4 V (dB) | 70 | 94.7 | 93.8 | 94.4 | ota_swing |
| Sink and cascode above saturation, output at agnd - 0.4 V (mV) | positive | 48, 185 | 30, 151 | 70, 217 | ota_swing |
| Supply current (uA) | at most 12 at tt | 11.10 | 11.58 | 10.66 | ota_ac |
| Tail drain-source voltage above saturation (mV) | positive | 153 | 39 | 274 | ota_ac |

### sbq_tgate

nfet_01v8_lvt W=2 L=0.15 beside pfet_01v8_lvt W=4 L=0.35. The on-resistance over agnd +-0.25 V is
at most 7.7 kOhm at ss_cold (tgate_ron). The open gate leaks 3.9 pA at ff_hot with 0.4 V across
(tgate_leak), from the junctions of its own diffusions.

### sbq_clkgen

Two cross-coupled NOR gates make the phases, with long-channel delay cells for the gap and the
early edges and a matched line driver for each phase and its complement.

| Figure | Budget | tt | ss_cold | ff_hot | ff, -40 C, 1.98 V |
|---|---|---|---|---|---|
| Gap between any p1 and any p2 line (ns) | at least 5 | 10.9 | 16.1 | 8.3 | 6.9 |
| Early edge ahead of its phase (ns) | at least 2 | 5.2 | 7.6 | 4.0 | 3.2 |
| Edges at the switch gates, 10 to 90% (ns) | at most 2 | 0.35 | 0.50 | 0.30 | 0.29 |
| Supply current, average (uA) | at most 2 at tt | 0.018 | 0.011 | 1.96 | 0.016 |

The ff, -40 C, 1.98 V column was run in ngspice from the deck that signoff wrote for ff_hot, with
its temperature changed to -40 C, because that crossing is not a corner of the configuration.

### sbq_bias

A cascode NMOS mirror of the bench current gives vbn = 0.696 V and vbnc = 0.916 V at tt and draws
3.22 uA with the bench current (budget 4 uA). A cascoded unit copy carries 0.99 to 1.00 uA, and a
plain one 1.02 to 1.11 uA, depending on its drain voltage (bias bench at the three corners).

### sbq_cap_int1 and sbq_cap_int2

Typed out by scripts/gen_caps.py, one cap_mim_m3_1 instance a unit and one smaller piece for each
fraction. At tt the ratios c, d, f, i and g are within 4 ppm of the plan (caps bench). At ss_cold
and ff_hot the model's edge growth changes, so i and g move by about 0.14% and c by 0.02%.

## Layout of sbq_int2

![Layout of sbq_int2](img/sbq_int2_layout.png)

sbq_int2 is drawn by scripts/layout_int2.py (`make gds`) and measures 244.75 um x 170.80 um. The
capacitor array holds CB (12 units), CD (15), CF (1) and Ci (one unit and one of 11.69 um x
12.20 um) in common centroid, with CF at the centre and CB and CD interleaved, inside a ring of
dummy units on agnd. The top plates lift to met5 straps and leave the array on its east side, and
the gaps between them are filled with agnd met4. OTA2 sits east of the array with its Miller
capacitor drawn as four 29.5 um units. The seven switches sit in a row under the array, with the
v1 and signal-plate switches at the west end and the vg and shared_ground switches at the east end,
and the clock lines run under the switch row. In the extracted netlist v1 has no coupling to vg or
shared_ground, and cd_signal has 0.33 fF to vg (`signoff extract signoff/sbq_int2.toml sbq_int2`).

## Not run yet

The real-number model and the noise estimate are not built yet. They stand in signoff/pending.
