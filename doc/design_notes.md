# Design notes

Each entry is a failure met while the blocks were designed or first simulated, with its cause and
the fix that was made.

## Transmission gate nearly off at ss_cold

With regular-threshold devices (nfet_01v8 W=1, pfet_01v8 W=2) the gate reached about 1 MOhm at mid
signal at ss, -40 C and 1.62 V, because neither device has enough overdrive at 0.81 V. sbq_tgate
now uses nfet_01v8_lvt W=2 L=0.15 and pfet_01v8_lvt W=4 L=0.35, which gives 7.7 kOhm worst case
over agnd +-0.25 V against the plan's 10 kOhm budget (tgate_ron bench).

## Wide current sinks carry more than their units

A single wide nfet_01v8 (W=9 um, L=2 um) mirrored from the 1 um unit carried 11.7 uA in place of
9 uA, because the wide device falls into another model bin. The OTA sinks are drawn as 1 um
fingers (nf equal to the unit count), which gave 9.007 uA for nf=9.

## Complement skew in the clock generator

The long-channel delay cells gave slow ramps, so the pass gate in the complement path of the next
line driver lagged its inverter and the skew between a phase and its complement reached 0.67 ns at
ss_cold. Two minimum inverters now square each delay cell output, which brings the skew to 0.13 ns.

## Bias mirror PMOS without headroom

A pfet_01v8 W=1 diode dropped about 1.3 V at 1 uA, which left the unit copy in the cascode-gate leg
almost no drain voltage at 1.62 V. The leg uses pfet_01v8_lvt W=1 L=2 in its place.

## Extra-high poly resistors

The first cuts of the OTA nulling resistor and the vbn filter used res_xhigh_po. Its ngspice model
loses its temperature coefficient and can find a false operating point, so both are res_high_po
now (12.1 kOhm and 49.9 kOhm, checked by an operating-point run at tt).

## Ideal bench current at power-up

The start-up bench first fed ibias from an ideal 1 uA source on vdd. While vdd was still near
zero, the source drove ibias above the supply and ngspice stopped with "timestep too small" at the
bias reference node. Every bench now feeds the bias from a 1 uA source with 0.2 V of compliance,
which behaves as a real bench source does.

## T-switch across the integrating capacitors

The plan proposed a T-switch for rst in case a single gate leaked too much across CA and CB. The
leakage of an open gate at ff_hot is 3.9 pA with 0.4 V across and the same with 0 V across, so it
comes from the junctions of the gate's own diffusions, not from the channel, and the T-switch
does not lower it. A single sbq_tgate sits across each integrating capacitor.

## agnd error taken inside the switching spike

The first power bench read the agnd error at the mid-swing of each early edge and reported 4.7 mV.
That is the charge that the opening switches inject themselves, which decays through the 1 kOhm
source within 2 ns. The figure that matters is the error left from earlier edges when a plate
starts to open, so the bench reads it 2 ns ahead of the mid-swing (below 0.1 uV at tt).

## Plain sink copies in the OTAs

sbq_bias made the cascode gate vbnc, but every OTA copied vbn alone, so each copy carried between
1.02 and 1.08 uA for 1 uA depending on its drain voltage, and the output stage of each OTA had
the output resistance of a single long device. The second-stage sink of sbq_ota is now a
cascoded pair (XM7 from vbn, XM8 from vbnc, each eight 1 um fingers). The DC gain rose from about
84 dB to 93.2 to 93.7 dB over the three corners (ota_ac bench). The tail stays a plain copy,
because a cascode there would take the 39 mV that the tail has left at ss_cold.

## Cascode out of saturation at ss, 105 C, 1.62 V

With vbnc from a W/L 1/16 diode, `make crossings` found the cascode XM8 15.5 mV inside saturation
with the output at agnd - 0.4 V at ss, 105 C and 1.62 V, while the sink below it kept 90 mV. The
gain there was still 86.4 dB, but the headroom was split badly, because the diode's gate voltage
falls less with heat than the cascode's. The diode is now W/L 1/13, which lowers vbnc by about
40 mV. With the output at agnd - 0.4 V the sink and the cascode keep 30 mV and 151 mV at ss_cold,
and 54 mV and 24 mV at ss, 105 C, 1.62 V (ota_swing bench).

## Start-up counted inside a wide band

The start-up figure first counted periods until both OTA outputs stayed within 0.3 V of agnd, which
a filter still ringing at 290 mV would pass. It now counts periods until both outputs stay within
10 mV of their own final values (the mean of the last four samples), and a final value more than
50 mV from agnd counts as never settled, so a stuck amplifier or a dead clock can't pass. With rst
held through the ramp and two periods after, the kick at its release is below 1 mV at every corner,
so the figure is 0 periods at tt, ss_cold and ff_hot (startup bench).

## Miller capacitor larger than a drawable unit

Magic's MIM generator stops at 30 um a side, so the 59 um x 59 um Miller capacitor of sbq_ota is
drawn as four 29.5 um units in parallel. LVS merges them by area (3481 um2), so the schematic keeps
one device. The extraction adds about 0.31 pF between out and zero at the capacitor's plate edges,
which lowers the unity-gain frequency of the drawn OTA by about 4% (0.699 MHz against 0.734 MHz at
tt in the ota_ac bench) and raises its phase margin slightly.

## Finger count against unit copies in the sinks

The schematic writes the OTA sinks as one device with nf fingers (w=8 nf=8). At ss_cold the model
gives that device about 5% more current than eight separate 1 um fingers, which is what the layout
draws and what the extraction gives (10.96 uA against 11.53 uA of OTA current at ss_cold). Both are
inside the 12 uA budget, and the schematic is kept as it is, so the figures of the schematic rows
at ss_cold are slightly pessimistic in current.

## Virtual ground left open in the first assembly

In the first assembly of sbq_int2 the met4 drops from the top-plate buses were sized from the
dummy row and ended about 18 um short of the buses, so the switches and the OTA input on vg and
shared_ground formed nets apart from the capacitor plates, and LVS reported unmatched nets. Each
drop now reaches into its bus, up to the lowest row that holds its capacitor.

## OTA noise four times its budget

The plan gave the OTAs at most 150 uV rms of the 300 uV rms of output noise. The first run of the
noise bench gave 469 uV from OTA1 and 358 uV from OTA2 at tt (618 uV in all with 183 uV of kT/C),
and 883 uV at ff_hot. Most of it is wideband noise that each integrator samples at the end of p1:
62 uV rms a sample at tt, which OTA1 carries into its charge with a gain of 1/beta (about 2.4) and
the resonance then raises. A split of the OTA's .noise by device put 38% of that wideband part on
the vbn line (the reference transistor of sbq_bias and its 50 kOhm filter resistor, reaching each
second-stage sink through the 8:1 mirror), 30% on the input pair, 20% on the second stage and 10%
on the mirror load. In band, the flicker of the input pair (66%) and of the mirror load (31%)
gives about 140 uV.

Three attempts were run on the schematic, each with the stability, power, ota_ac and ring-down
benches beside the noise bench:

| Attempt | Change | Noise tt / ss_cold / ff_hot (uV rms) | Power (uW) | Least phase margin (deg) |
|---|---|---|---|---|
| 1 | vbn filtered at 40 kHz (1 MOhm into 4 pF) in sbq_bias | 508 / 412 / 714 | 45.8 | 69.1 |
| 2 | as 1, with Cm 28 pF, input pair W32/L4 and a second stage of twice the width | 304 / 259 / 364 | 74.6 | 92.8 |
| 3 | vbn at 10 kHz (2 MOhm into 8 pF), Cm 48 pF, pair W48/L6, mirror W8/L6, second stage doubled | 239 / 201 / 288 | 74.6 | 94.0 |

Attempt 1 is adopted, because sbq_bias is not drawn and nothing else moves. Attempt 3 meets the
stretch row at every corner, with 12 uV to spare at ff_hot before the input pair's own 1.3 pF is
counted in the feedback factor. It is not adopted yet, because it needs a new drawing of sbq_int2
(the Miller capacitor alone grows from 3,500 to about 24,000 um2 for each OTA), a new sizing in
scripts/size_ota.py, an OTA supply-current budget of about 19 uA, and a new form for the planted
Miller fault, which the overcompensated OTA no longer fails. The row stays in signoff/pending with
these figures.

## Noise estimate from a median plateau

The first cut of the noise bench took the OTA's wideband density as the median from 100 kHz to
1 MHz and sampled it through pi/2 times the closed-loop bandwidth. The density is not flat there,
and it rises above 500 kHz as the first stage's gain falls, so this left out about 40% of the
sampled variance. The bench now integrates the measured density above fs/2 through the one-pole
closed loop. It also took OTA2's in-band noise at the end of p1, the end of p2 and the middle of
p2 as one value, although the later samples come a half and a quarter period after it. Each now
carries its own delay, which tests/test_noise.py checks against a time-domain run.

## Low-noise OTA

The OTA was sized again against the noise row, the beta GBW budget of 80 kHz and the 10 uA of each
OTA. Every trial below ran the noise and stability benches of signoff/shiftlessbiquad.toml with
ota_ac and ota_swing of benches/blocks, on a copy of the project with the trial cells
(`signoff sim CONFIG noise stability --corner C --samples 0`). Each keeps a 52.1 pF Miller capacitor,
cap_mim_m3_1 with cap_mim_m3_2 over the same 114 um square, and vbn filtered at 10 kHz (2 MOhm into
8 pF).

| Trial | Change from the row above | Noise tt / ss_cold / ff_hot (uV rms) | Least phase margin, ff_hot (deg) | OTA current, tt (uA) |
|---|---|---|---|---|
| D | pair W64/L4 lvt, mirror W24/L4, tail 6 units, driver W32/L1, sink W3/L2, Rz 22 kOhm | 288 / 209 / 323 | 64.5 | 9.28 |
| E5 | sink as six fingers of W1/L4 | 250 / 222 / 318 | 65.3 | 9.69 |
| H04 | pair W96/L4, driver W64/L1, Rz 19.4 kOhm | 259 / not run / 300 | 63.0 | 9.70 |
| K1 | as H04 with driver W96, cascode of four units | 254 / 206 / 304 | 65.1 | 9.73 |
| L1 | as K1, unit capacitor 10% larger | 248 / 201 / 297 | 63.9 | 9.73 |
| P0 | as L1, driver W256/L1, Rz 19 kOhm | 249 / 195 / 296 | 66.2 | 9.73 |

P0 is adopted. It meets the stretch row of 300 uV at every corner and the plan's 250 uV at tt,
but not the plan's 285 uV at ff_hot, where kT/C alone is 209 uV and the OTAs add 202 uV. Several
things were learned on the way:

- A regular-Vt pair left the tail 18 mV above saturation at ss_cold, so the pair is lvt (tail
  165 mV above saturation at ss_cold).
- A mirror of W8/L4 put M2 into triode at ss_cold. The OTA then sat 62 mV off agnd and the servo
  of the noise bench refused the run. W24/L4 keeps it saturated.
- The sink's flicker noise was 14% of the sampled variance with W1/L2 fingers. Six fingers of
  W1/L4 have four times the gate area and carry 3.4 uA against 3.0 uA of the L2 copies, because the
  longer fingers sit at the same gate voltage with less short-channel loss. The extra current
  lowers the sink's share as well, since the input-referred noise of the second stage falls as its
  current rises (five such fingers gave 306 uV at tt). The cascode is four units wide, so the sink
  stays 19 mV above saturation at ss_cold with the output at agnd - 0.4 V.
- The nulling resistor moves the noise in opposite directions at tt and ff_hot. A longer Rz
  lowers the noise at tt and raises it at ff_hot, where gm6 is lower and the resistor corner is
  low (Rz 22.6 kOhm gave 242 uV at tt and 397 uV at ff_hot). A wider driver raises gm6, which
  buys phase margin at ff_hot for a shorter Rz. 19 kOhm with W256 balances the two corners.
- A narrow, long driver lowered the phase margin below 60 degrees in p2 at ff_hot.

The estimate passes the OTA's input-referred density through a one-pole loop of bandwidth
beta GBW. On the 10 pF load of the noise bench, the true loop G / (1 + beta G) from the same AC
run gives 0.73 to 1.43 times the one-pole variance across the trials at tt and ff_hot, and more
than the one-pole figure where the phase margin is low. So the estimate is not a bound, and the
time-domain cross-check (`make noise_check`) is recorded in doc/corners.md.

## Miller fault on the stacked capacitor

The planted fault typed the single-layer Miller capacitor at half its area. The stacked capacitor
has two devices, so the fault now leaves out the upper one (XCC2), the slip of a designer who types
the stack as one layer. Cm is then 26 pF, and OTA2 in p2 has 53.9 degrees at ff_hot against the
row's 60. The margin with half the capacitor is much larger than it was at 7 pF, so tt (69.9
degrees) and ss_cold (94.9) pass, and only ff_hot catches it.

## Loop crossover below 80 kHz at the hot crossings

`make crossings` gives OTA1's loop crossover in p1 (beta GBW) at 76.6 kHz at ss, 105 C, 1.62 V,
71.5 kHz at ff, 105 C, 1.62 V and 64.2 kHz with high capacitors at the same point, against the
plan's 80 kHz. The three sign-off corners meet it (80.5 kHz at ff_hot), because the pair's gm/ID
falls with the thermal voltage at 105 C and the high-capacitor corner raises CC. A seventh tail
unit would bring 64 kHz back to about 75 kHz but take the OTA to 10.7 uA, over its 10 uA, and a
smaller second stage raises the noise (see above), so the sizing stays. At the 16 kHz clock of the
fastest code of channel B, p1 still lasts 12.6 time constants at 64 kHz, a settling error of
about 3e-6.

## Tap contacts off the grid in stacked rings

The new OTA tile stacks several tap rings in one column. The tap helper rounded each contact's
position on its own, so alternate contacts fell onto a 0.165 um pitch and broke licon.2 and mcon.2
in the longer rings. The helper now places the contacts on a grid from the ring's start. sbq_int2
drawn with the old tile stayed identical polygon for polygon after the fix.

## Miller capacitor in the extraction

Magic adds about 2.2 pF between out and zero of the stacked Miller capacitor, 4% over the 52.5 pF
of the two devices, at its plain met3-met4 and met4-met5 overlap rates over the whole plate, inside
the MIM areas too. A single MIM unit gets the same treatment, so it may be a double count of the
plate overlap, which was not proven. It lowers the unity-gain frequency of the drawn OTAs slightly and raises
their phase margin, and the extracted ring-downs meet f0 and Q with it.

## Planted CF fault left behind by the larger unit

The first CI run after the unit capacitor grew to 16.43 um failed in the faults check, because the
patch of cf_unit_short still named the 15.66 um line of cells/sbq_cap_int2.spice and no longer
applied. The patch now types CF 14.43 um long in place of 16.43 um, which gives Q 18.2 at tt on
the ring-down, against the limit of 17.6. Any later change of the unit must rewrite it, and the
faults check fails loudly when it is forgotten.

## Response towards fs/2 departs from H(z)

A 50 mV tone at 3 kHz on the schematic gave -20.24 dB against -20.87 dB of H(z), and -35.77 dB
against -42.19 dB at 3.9 kHz, while the arrays realise the zero at z = -1 exactly and the old model
agreed with H(z) within 0.01 dB. The cause is the input of the track-and-hold, which moves through
the whole of p1. Each OTA follows the moving charge with a virtual-ground error, and CC, CD and CF
are opened at the end of p1e with that error on their plates. The model had no term for it, so it
matched H(z) and not the transistors. The circuit is unchanged, and the model now carries the lag.

The derivation takes each OTA as an integrator, dv/dt = -wu e, with wu = gm1 / Cm, and the input
slope s at the end of p1. It uses the ratios of the charge equations, c = CC/CA, g = Cg/CA,
d = CD/CB, f = CF/CB, i = Ci/CB, and p1, p2 for the fixed capacitance at each virtual ground (the
top-plate wire loads and the OTA's input capacitance) over CA and CB.

1. In p1, v1 ramps at -g s, so OTA1 holds its virtual ground at e1 = g s / wu1 once the closed
   loop (time constant (1 + c + g + p1) / wu1, about 1.8 us) has settled.
2. CC leaves OTA1's island at the end of p1e with the charge CC e1 on its plate. In p2 OTA1
   recovers e1 with vh held, and v1 keeps an error of +c e1.
3. CD is connected to v1 while OTA1 still carries its p1 error, so CD samples
   v1 + (1 + g + p1) e1, where v1 is the value that OTA1 reaches in p2. This term carries
   OTA1's input capacitance.
4. In p1, vout ramps at (dg - i) s / (1 + f), so OTA2 holds e2 = -(dg - i) s / ((1 + f) wu2).
   Its sign is opposite to Ci's own coupling, because CD brings v1's ramp with twice Ci's weight.
5. At the end of p1e, vout stands (1 + d + f + i + p2) e2 / (1 + f) above its ideal value. CD and
   CF leave with their charge, and OTA2 recovers e2 through CB, Ci and p2, which removes
   (1 + i + p2) e2. That leaves (d - f (i + p2)) e2 / (1 + f) on vout.

The model applies 2 as a change of v1, 3 in the value of v1 that int2 takes, and 5 as a change of
vout, all at the falling clock edge, with the input's value and slope at the end of p1. wu comes
from the -20 dB/decade part of the OTA's open-loop AC run at the corner, and the input capacitance
from the same run (an AC probe on the - input of a third copy, 1.16 pF at tt). No factor is fitted
to the transistors.

The model bench and the response bench (`signoff sim signoff/shiftlessbiquad.toml response
--corner tt`) give -20.217 dB for the model and -20.238 dB for the transistors at 3 kHz at tt, a
gap of 0.021 dB. Each term left out moves the model at 3 kHz by 0.13 to 0.37 dB. The model takes
each error from the slope at the end of p1 and leaves out the loop's own delay of about 1.8 us,
which costs about 0.015 dB at 3 kHz against a time-domain run of single-pole OTAs
(tests/test_model_lag.py).

## Noise estimate without the OTA's input capacitance

The time-domain noise check, run at every corner on both integrators, found the output's sampled
noise 16 to 20 % above the estimate at ff_hot, outside its band of three standard errors. The
estimate took the feedback factor of each integrator from its capacitors and top-plate wire loads
alone, and left out the OTA's own input capacitance on the virtual ground (1.16 pF at tt, about 0.18
of CA). The sampled OTA noise reaches the output with a gain of 1/beta, so the estimate was low by
about 7 % in that gain. The noise bench and the check now read the input capacitance from the same
AC probe as the model (a third copy of sbq_ota on its own bias cell, driven at its - input) and add
it to p1 and p2. The estimate moved from 248.9, 195.2 and 296.3 uV rms to 250.7, 198.3 and
298.6 uV rms at tt, ss_cold and ff_hot (`signoff sim signoff/shiftlessbiquad.toml noise --corner
tt,ss_cold,ff_hot`), so the 300 uV stretch row is met at ff_hot with 1.4 uV to spare.

## Model response towards 3 kHz

With the input lag in the model, the model bench misses the stretch row on the sampled-output
magnitude (within 0.5 dB of H(z) rebuilt with the fitted poles, 200 Hz to 3 kHz) at 3 kHz, by
0.656 dB at tt and 0.694 dB at ff_hot. The lag falls as the unity-gain frequency wu = gm1 / Cm of
the OTA rises. Three changes of the OTA and the arrays were tried against it, each on a copy of the
project, and none is adopted. The cells are as built, and the row stays missed.

| Attempt | Change in the copy |
|---|---|
| 1 | Tail XM5 of eight 1 um units in place of six, and the input pair widened to W128/L4 (sixteen 8 um fingers) so that it stays at the same gm/ID |
| 2 | Miller capacitor 38.5 pF in place of 52.1 pF (XCC1 and XCC2 98 um square in place of 114 um), same currents |
| 3 | Miller capacitor as in 2, input pair W256/L2 (thirty-two 8 um fingers), driver XM6 W1024/L1 (128 fingers), nulling resistor 43 um long (about 21 kOhm), and a unit capacitor of 19.5 um (0.77 pF, UNIT_SIDE_UM in scripts/gen_caps.py, arrays written again) |

Every figure below comes from the schematic, by
`signoff sim signoff/shiftlessbiquad.toml BENCH --corner CORNER --samples 0 --out build/signoff/BENCH_CORNER`
in the copy, for the benches model, response, noise, power, stability, ringdown, tone and startup.
The OTA current and gain come from `signoff sim benches/blocks/blocks.toml ota_ac --corner tt
--samples 0 --out build/signoff/ota_ac_tt`, and the loop crossovers at the crossings from the
ota_loop bench of the same file. The column as built is an unchanged copy run the same way.

| Figure | As built | 1 | 2 | 3 |
|---|---|---|---|---|
| Model against H(z), worst of 200 Hz to 3 kHz (dB), tt | 0.656 | 0.510 | 0.489 | 0.433 |
| Same, ff_hot | 0.694 | 0.539 | 0.516 | 0.471 |
| Same, ss_cold | 0.652 | not run | not run | 0.451 |
| wu of the model, tt / ff_hot (kHz) | 228.6 / 213.9 | 303.6 / 283.6 | 309.0 / 289.1 | 346.1 / 313.7 |
| Transistors at 3 kHz, tt / ff_hot (dB) | -20.238 / -20.206 | -20.374 / -20.351 | -20.394 / -20.373 | -20.443 / -20.414 |
| Transistors against H(z) at 3 kHz, tt / ff_hot (dB) | 0.635 / 0.668 | 0.499 / 0.523 | 0.479 / 0.501 | 0.430 / 0.460 |
| Transistors against the model at 3 kHz, tt / ff_hot (dB) | 0.021 / 0.026 | 0.011 / 0.016 | 0.010 / 0.015 | 0.004 / 0.012 |
| Output noise, tt / ff_hot (uV rms) | 248.9 / 296.3 | 245.9 / 292.0 | 264.9 / 314.9 | 233.6 / 295.4 |
| Supply power, tt (uW) | 40.85 | 48.41 | 40.85 | 40.96 |
| OTA current and DC gain, tt | 9.73 uA, 96.2 dB | 11.83 uA, 96.2 dB | 9.73 uA, 96.2 dB | 9.76 uA, 92.0 dB |
| Phase margin, least of four, ff_hot (deg) | 66.2 | 60.1 | 61.4 | 64.1 |
| Ring-down f0 and Q, tt | 1633.5 Hz, 16.039 | 1633.5 Hz, 16.048 | 1633.5 Hz, 16.034 | 1633.4 Hz, 16.027 |
| Result | row missed | rejected: power | rejected: noise | row met, see below |

Attempt 2 changes nothing but Cm. Fitted to it and to the column as built, the model's error is
about 147 / wu + 0.01 dB (wu in kHz) at both corners. The row therefore needs wu above about 300 kHz at
every corner, 1.40 times the 214 kHz of ff_hot as built, and ff_hot sets the size. Attempts 1 and 2
raise wu by 1.33 and 1.35, and both fall short at ff_hot.

Attempt 1 puts 2.1 uA more into each tail. Each OTA then draws 11.8 uA against its budget of 10 uA,
and the channel 48.4 uW against the 42 uW that leaves room for two channels and the divider within
the specification's 90 uW. The wider pair adds 0.36 pF of input capacitance at ff_hot, which raises
the CD term of the lag, so the error falls by less than wu rises. It is rejected on power.

Attempt 2 raises the OTAs' share of the noise estimate as 1/Cm, so the output noise reaches 314.9 uV
at ff_hot, past the 300 uV of the noise row. It is rejected on noise.

Attempt 3 wins the kT/C noise back with a unit 40% larger in capacitance (kT/C at ff_hot 175.9 uV
against 208.6 uV) and takes 8 to 12% more gm1 from a wider, shorter pair at the same 6.3 uA. The
larger unit loads OTA2 in p2 more, and with the faster OTA the margin there fell to 55.5 degrees
with the driver and resistor as built. A driver four times wider raises gm6 at the same 3.4 uA, and
the longer resistor places the zero for phase lead, which brings the margin back to 64.1 degrees.
The trials on the way ran the noise and stability benches at ff_hot, all with the 38.5 pF capacitor
but the third (40.1 pF, 100 um square):

| Trial | Noise, ff_hot (uV rms) | Least phase margin, ff_hot (deg) | Note |
|---|---|---|---|
| Pair W256/L2, unit 18.9 um, driver and resistor as built | 295.2 | 55.5 | margin missed |
| Pair W256/L2, driver W384, resistor 42 um, unit 19.5 um | 304.8 | 60.2 | noise missed |
| Pair W512/L2, driver W1024, resistor 42 um, unit 18.8 um | 294.0 | 65.0 | pair input 2.5 pF, model 0.506 dB at ff_hot |
| Pair W256/L2, driver W1024, resistor 45 um, unit 19.3 um | 294.4 | 66.7 | model bench refuses the OTA record at ss_cold |
| Pair W256/L2, driver W1024, resistor 43 um, unit 19.5 um | 295.4 | 64.1 | attempt 3 |

With the 45 um resistor the zero falls inside OTA2's -20 dB/decade part at ss_cold. The model bench
found the gain-frequency product spread by 5.2% there, against its own limit of 5%, and gave no
figure, so the model rows could not be measured at that corner. With 43 um the bench takes the
record at every corner, and the same rule as sbq/model.py, applied to the ota2.dat of its ss_cold
run, gives a spread of 3.0%.

Attempt 3 meets the row on the model at all three corners (0.433, 0.471 and 0.451 dB) and keeps
every binding row that was run. At ff_hot it also gives tone gain 10.055 dB and a ring-down of
1633.3 Hz with Q 16.023. At tt it gives tone gain 10.062 dB and start-up in 0 cycles. At ss_cold the
ring-down gives 1633.5 Hz with Q 16.020, the noise 225.9 uV (195.2 as built) and the least phase
margin 99.3 degrees (79.9 at tt). The sink and cascode stay above saturation at both ends of the
temperature range (ota_swing rows). The loop crossover in p1 at the crossings rises to 92 kHz and
more (64 kHz as built at ff with high R and C), and the least margin there is 71.5 degrees. The
phase margin at ff_hot is 2 degrees lower than as built and under the plan's target of 65 degrees,
and the noise margin at ff_hot is 4.6 uV against 3.7 uV as built.

The weak point of attempt 3 is ss_cold. There the transistors improve less than the model, and the
response bench gives -20.322 dB for the transistors against -20.421 dB for the model (-20.188 and
-20.219 dB as built). The transistors stay 0.550 dB off H(z), and the project's own row on the model
against the transistors (0.1 dB) is met by 0.001 dB. Copies that took back one change at a time put
about 0.04 dB of the 0.099 dB gap on the W256/L2 pair and 0.02 dB on the larger unit, the resistor
(39 against 43 um) moves it by less than 0.001 dB, and Cm alone gives 0.041 dB (0.031 dB as built).
The cause was not found. So the row is met as the specification states it, on the model, but the
transistors themselves are outside 0.5 dB at ss_cold.

Adopting attempt 3 would also need both integrators drawn again (each unit 40% larger in area, a
Miller capacitor 98 um square, a driver four times as wide and a longer resistor), the patch of
cf_unit_short written for the new unit, and the planted Miller fault checked again. The mismatch
runs, the block benches at the crossings other than ota_loop, `make noise_check`, the extracted
configurations and the response at 3.9 kHz were not run on any attempt.

Each run used one ngspice thread, with at most two runs at a time on a shared machine. The wall
times were 86 to 155 s for model, 106 to 185 s for response, 88 to 127 s for ringdown, 213 to 249 s
for tone, 79 to 82 s for startup, 15 to 24 s for power, and under 6 s each for noise, stability,
ota_ac, ota_loop and ota_swing.

The noise figures of this table were taken before the estimate counted the OTA's input capacitance
(see the note above), which adds about 2 uV at ff_hot as built. Attempt 3 is not adopted in this
step. It brings the model under 0.5 dB, but the transistors at ss_cold stay 0.55 dB off H(z), it
leaves the project's row on the model against the transistors without margin at ss_cold, and it
needs both integrators drawn again with a larger array before its noise, mismatch and extracted
figures can be judged. The row stays missed and listed in signoff/pending, with attempt 3 as the
way back to it.

## CI over its CPU budget

The first full run of .ci/run after the response bench took 1716 s of wall time on 8 cores and
212 CPU minutes (12744 s user), past the 180 CPU minutes within which CI fits on two cores. Each
configuration took about 70 CPU minutes, and on this machine one extracted ring-down at tt takes
290 s of CPU alone, not the 120 s measured in an earlier session, so the earlier budget of about
100 CPU minutes no longer held. Most of the time goes into the 13 ring-downs of each configuration
(corners and mismatch samples). The ring-down now records 32 periods after the step in place of 48,
with its time step capped at 1 us in place of 0.5 us. On one corner of each view the change moved
f0 by at most 0.0005 % and Q by at most 0.012 % (schematic and extracted sbq_int1 at tt, extracted
sbq_int2 at ff_hot), against the 0.01 % and 0.1 % that a cheaper setting may cost, and the tone,
model and response figures at tt by at most 0.001 dB. Refitting the committed 48-period records
of every corner and a mismatch sample to their first 32 samples gave the same bounds. One
extracted ring-down at tt now takes 163 s of CPU. No row, corner or sample count was dropped.

## Model settling fixed to the 8 kHz clock

The model took the time that each integrator has to settle as a parameter, set to half the 8 kHz
period less the non-overlap gaps. Clocked by channel B's clock at code 1 (16 kHz), it would have
settled each integrator for 62.4 us in a p1 of 31.25 us, and at code 31 for a sixteenth of its
p1. The model now times p1 itself, from the rising edge of the clock that drives it to the falling
edge that ends it, and subtracts only the gaps (0.1 us). At 8 kHz this gives exactly the former
figure, so the model and response benches are unchanged. The clkdiv bench clocks two copies of the
model, one with clk and one with clk_b, and fits model B's pole frequency at codes 1, 7 and 31.

## Divider twice the plan's cell estimate

The plan puts sbq_clkdiv at about 40 cells. Synthesis in the stock flow gives 80 cells
(1058.5 um2), 28 of them flops: two that release the reset, fifteen that sample div (the two-flop
synchroniser and the previous synchronised sample that the agreement rule compares against), five
for the code in force, five for the count and the clk_b flop. The routed netlist holds 93 cells,
with the clock tree and the delay cells of the hold repair. An estimate near 40 holds only if the
agreement compares the synchroniser's first stage, which then feeds logic before it has had a
period to resolve, so the estimate was wrong and the design keeps its three stages. The routed
block is 60 um square, about 6 % of one drawn integrator.

## Split code change timed on the reference

The clkdiv testbench first timed its code change split across an mclk edge from its own reference
of the boundaries. With the planted fault (the code taken without the agreeing sample) the divider's
boundaries move one mclk period early, so the mixed sample never met a boundary and only the late
take caught the fault. The split is now timed from the last edge of clk_b itself, two edges ahead
of the boundary that the output shows, and the fault then also gives a half period of 32 mclk
periods, a code never given.

## Supply jumpers inside the via rows

The first assembly of the channel failed DRC in both decks (KLayout via3.4_a and m4.3_a, Magic
met4.3 and via3.5) at every vss strap that passes under the vdd ring. Each strap changes to met3
for the crossing, and the met3 piece and the met4 ends stopped at the centres of their via3 rows,
so half of each row stood outside the metal. The met3 piece and the met4 ends now run 0.7 um past
each row, and the rows sit 1.5 um from the ring's edge, which keeps the met4 ends clear of it.

## agnd between the integrators

The plan puts agnd on the channel's met4 grid. Both integrators bring their top-plate buses down on
met4 across their own channel tracks, agnd's among them, so a met4 run along the tracks would short
vg to agnd. agnd therefore joins the two integrators on met3 (their own agnd tracks and one line
between them), and leaves the channel on a met4 strap at the east edge. vdd and vss do run in met4
rings around the channel.

## Device names in Magic's search path

Drawing sbq_bias, a device cell named pinv was answered by Magic with an inverter that already
exists under that name in its search path, not with a new generator cell. Every device of the bias
now carries the prefix bias_ (and those of the clock generator clkgen_), so no name can resolve to a
cell outside the project.

## Notches between via pads in the clock generator

The first draw of sbq_clkgen failed DRC on met2 notches, where 0.2 um risers met the wider pads of
their vias. The risers are now 0.28 um wide.

## Switch rows flush with their implant

The T/H gate tile's p-tap runs from side to side under its psdm, so that a row of tiles has one
continuous tap. At the two ends of each integrator's switch row, and on both sides of the lone T/H
gate in the channel, the tap therefore ended flush with the implant: psd.5a asks 0.125 um. The
kit's KLayout deck does not hold that rule and Magic passed it, so the sign-off runs did not see it.
Every row of tiles, the lone T/H gate too, is now placed by one function that carries the psdm
0.125 um past both ends of the row, and `make gds` checks psdm and nsdm enclosure of every diffusion
and tap on all five drawn cells (scripts/implants.drc).
