# shiftlessbiquad

shiftlessbiquad is a single-ended switched-capacitor bandpass biquad for a vibration-monitoring
sensor chip on SKY130 (1.8 V devices). Clocked at 8 kHz, it places its poles at 1633 Hz with a Q
of 16 and 10 dB of peak gain, and realises H(z) = 0.1219(z-1)(z+1)/(z^2 - 0.5455z + 0.9229). Its
resonator loop closes with two OTAs and no inverter, because a stray-insensitive inverting
integrator is paired with a delaying non-inverting one. Every capacitor plate switches only to an
OTA output, the held input, agnd or a virtual ground, so bottom-plate parasitics leave f0 and Q
alone.

```
          +-------------------------- sbq_biquad -----------------------------+
vin ----->| T/H (p1) -> vh --Cg--> sbq_int1 (OTA1, CA) -- v1 --CD--> sbq_int2 |--> vout
          |               \--Ci--------------------------------> (OTA2, CB)   |
          |                     ^-------- CC: samples vout in p2 ----+        |
          |                               CF: damping around OTA2           |
clk ----->| sbq_clkgen: p1 p1e p2 p2e and complements, rs rsb              |
rst ----->| reset gates across CA and CB                                    |
pd ------>| power-down: bias off, clocks parked in p2                       |
ibias --->| sbq_bias: vbn to both OTAs                                      |
agnd ---->| analog ground: switch plates and OTA inputs                     |
          +-----------------------------------------------------------------+
```

## Results

Every figure in the first table was printed by the four sign-off runs of `make test`, as CI runs
them, with the kit's models. `signoff run signoff/shiftlessbiquad.toml` judges every row on the
schematic netlists with their estimated wire loads. `signoff run signoff/sbq_int1.toml` and
`signoff run signoff/sbq_int2.toml` judge f0 and Q again with one integrator drawn and extracted
(capacitance only) and every other block as its schematic, and `signoff run
signoff/sbq_biquad.toml` judges them on the whole channel drawn and extracted. The model rows come from the model bench
of the first run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 105 C, low R and C).

| Row of the specification | Limit | View | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pole frequency by ring-down (Hz) | 1616.67 to 1649.33 | schematic | 1633.5 | 1633.6 | 1633.3 | ringdown |
| | | sbq_int1 extracted | 1632.1 | 1632.4 | 1631.7 | ringdown |
| | | sbq_int2 extracted | 1632.8 | 1633.1 | 1632.6 | ringdown |
| | | channel extracted | 1631.4 | 1631.8 | 1631.0 | ringdown |
| | | model | 1633.46 | 1633.64 | 1633.28 | model |
| Pole frequency, 10 mismatch samples at tt (Hz) | 1616.67 to 1649.33 | schematic | 1633.3 to 1633.8 | | | ringdown |
| | | sbq_int1 extracted | 1632.0 to 1632.3 | | | ringdown |
| | | sbq_int2 extracted | 1632.7 to 1633.0 | | | ringdown |
| | | channel extracted | 1631.3 to 1631.6 | | | ringdown |
| Pole Q by ring-down | 14.4 to 17.6 | schematic | 16.040 | 16.031 | 16.029 | ringdown |
| | | sbq_int1 extracted | 16.026 | 16.018 | 16.019 | ringdown |
| | | sbq_int2 extracted | 16.143 | 16.127 | 16.155 | ringdown |
| | | channel extracted | 16.131 | 16.119 | 16.137 | ringdown |
| | | model | 16.029 | 16.030 | 16.028 | model |
| Pole Q, 10 mismatch samples at tt | 14.4 to 17.6 | schematic | 16.023 to 16.046 | | | ringdown |
| | | sbq_int1 extracted | 16.017 to 16.042 | | | ringdown |
| | | sbq_int2 extracted | 16.131 to 16.154 | | | ringdown |
| | | channel extracted | 16.126 to 16.144 | | | ringdown |
| Gain at the fitted f0, 50 mV tone (dB) | 9.0 to 11.0 | schematic | 10.09 | 10.10 | 10.08 | tone |
| OTA phase margin, worst of four (deg) | at least 60 | schematic | 83.0 | 100.7 | 66.2 | stability |
| Start-up, periods after the supply ramp | at most 8 | schematic | 0 | 0 | 0 | startup |
| Supply power (uW) | at most 90 | schematic | 40.9 | | | power |
| Supply current in power-down, clock running (nA, the project's own row) | at most 100 at tt | schematic | 5.9 | 0.5 (not judged) | 2097 (not judged) | power_down |
| Wake-up, periods after the release of pd (the project's own row) | at most 8 | schematic | 0 | 0 | 0 | power_down |
| Model f0 against the transistors (%) | at most 0.5 | model and schematic | 0.0003 | 0.0002 | 0.0009 | model |
| Model Q against the transistors (%) | at most 5 | model and schematic | 0.066 | 0.011 | 0.007 | model |
| Model magnitude against H(z), 200 Hz to 3 kHz (dB, stretch) | at most 0.5 | model and schematic | 0.656 (missed) | 0.652 (missed) | 0.694 (missed) | model |
| Transistors against the model at 3 kHz (dB, the project's own row) | at most 0.1 | model and schematic | 0.024 | 0.039 | 0.022 | response |
| Output noise, 0 to 4 kHz (uV rms, stretch, estimate) | at most 300 | schematic | 250.7 | 198.3 | 298.6 | noise |

The noise estimate splits as follows in the same run (each part in uV rms, added in power). The
time-domain check of `make noise_check` sets each OTA's sampled noise beside the estimate and gives
the measured over the estimated variance, at the virtual ground and for the steps of the
integrator's output from one sample to the next (doc/corners.md has the method and every figure).
The last two rows scale each OTA part in power by the ratio of its own integrator and add the parts
again.

| Part | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| kT/C of the switched capacitors and the held input | 174.4 | 144.7 | 208.6 | noise bench, `signoff run signoff/shiftlessbiquad.toml` |
| OTA1 | 144.7 | 109.1 | 171.8 | same |
| OTA2 | 107.1 | 80.5 | 127.1 | same |
| Total, the estimate | 250.7 | 198.3 | 298.6 | same |
| Margin of the estimate under 300 uV | 49.3 | 101.7 | 1.4 | same |
| Ratio of OTA1, virtual ground and steps of v1 | 1.075, 0.915 | 1.054, 0.779 | 1.125, 1.037 | `make noise_check` |
| Ratio of OTA2, virtual ground and steps of vout | 1.138, 0.982 | 1.082, 0.838 | 1.161, 1.074 | `make noise_check` |
| Total with the OTA parts scaled by the virtual-ground ratios | 256.9 | 201.3 | 309.0 | both rows above |
| Total with the OTA parts scaled by the step ratios | 246.7 | 188.8 | 302.4 | both rows above |

The estimate counts each OTA's input capacitance at its virtual ground (1.16 pF at tt), which
lowers the feedback factor and raises the OTA parts by about 3 % against the first cut. At ff_hot
it meets the 300 uV stretch row with 1.4 uV of margin, which the check does not confirm. With the
OTA parts scaled by the measured ratios the total is 302.4 to 309.0 uV, so the margin at ff_hot is
inside the check's spread, and signoff/pending lists it. At tt and ss_cold the scaled totals keep
at least 43 uV of margin. Four of the twelve ratios lie outside their band of three standard errors.
The check's source sits in front of the OTA's + pin, where part of the input capacitance moves with
it, so its virtual-ground ratios read high and its step ratios low against the estimate, and it is
flat at the OTA's density at 100 kHz, so scaling the whole OTA part, flicker included, by its ratio
is an approximation. The sign-off row judges the estimate and passes.

Two rows of the project's own hold the headroom of the OTA's cascoded sink, with the output at
agnd - 0.4 V, at -40 C and at 105 C at each corner. The least margin is 19 mV for the sink
(ss_cold, -40 C) and 24 mV for the cascode (ss_cold moved to 105 C).

The runs of sbq_int1, sbq_int2 and sbq_biquad end with SIGNOFF PASS, with zero DRC errors in Magic
and KLayout, an LVS match, every f0 and Q row met and their planted layout faults caught. The kit's
KLayout deck holds no rule on how far psdm and nsdm reach past a diffusion or tap, and Magic's rules
do not catch a p-tap that ends flush with its psdm, so `make gds` checks that reach (rules psd.5a
and nsd.5a, 0.125 um, scripts/implants.drc) on all five drawn cells, fails on any violation, and
finds none. tests/test_implants.py draws sbq_int1 with the planted fault
tests/faults/switch_row_implant_short.patch and expects the check to fail. The run of
signoff/shiftlessbiquad.toml ends with SIGNOFF OPEN, because the rows of the second channel are not
built yet and stand in signoff/pending. Every binding row of the first channel and of the divider is
met, and their planted faults are caught. Of the two stretch rows, which gate nothing, the noise
estimate is met and the model's magnitude is missed, and signoff/pending lists that miss and the
noise margin at ff_hot that the time-domain check does not confirm.

In power-down the channel draws 5.9 nA at tt with the clock running, bench current included
(power_down bench of `signoff run signoff/shiftlessbiquad.toml`), 2.1 uA at ff_hot and 0.5 nA at
ss_cold. Nearly all of it is the leakage of the clock generator's 108 transistors: parked by pd
with the clock running, sbq_clkgen alone draws 5.2 nA at tt, 2.02 uA at ff_hot and 0.1 nA at
ss_cold, with p1 and p1e below 0.2 mV and p2 and p2e at the supply (`signoff sim
benches/blocks/blocks.toml clkgen_pd --corner CORNER`). After pd is released, with rst raised at the release and released two
periods later, both outputs are settled from the first period at every corner, as at power-up.

Each OTA draws 9.73 uA at tt: a tail of six units (6.3 uA) for an lvt pair of gm 76 uS, and a
second stage of 3.4 uA with a 256 um driver. Its Miller capacitor is 52.1 pF, cap_mim_m3_1 and
cap_mim_m3_2 stacked over one 114 um square. The loop crossover of OTA1 in p1, the feedback factor
times the unity-gain frequency, is 86.5, 89.7 and 80.5 kHz at tt, ss_cold and ff_hot (stability
bench). The datasheet and doc/corners.md give the block figures.

The real-number model (model/sbq_biquad.sv, run in Icarus) applies the two charge equations once
a period with each OTA's finite gain and single-pole settling. The input is not held in p1, so each
OTA follows it with a virtual-ground error, its output's slope over gm1 / Cm, and CC, CD and CF open
at the end of p1 with that error on their plates. The model carries the three terms that this
leaves on vout, from the input's value and slope at the end of p1 (the design notes derive them).
It reads its capacitor ratios from the netlist that signoff simulates, and its OTA gain, unity-gain
frequency, gm1 / Cm and input capacitance from an AC run of sbq_ota at the same corner, with
nothing fitted to the transistors.

The transistors depart from H(z) towards fs/2 by the same lag, and the model follows them. The
response bench plays a 50 mV tone at 3 kHz on both at each corner, and a row of the project's own
holds them within 0.1 dB. The stretch row on the model's magnitude is therefore missed, by the
0.66 dB that the transistors themselves show at 3 kHz, and the design notes record the attempts to
bring it back. `make response_transistors` plays eight tones from 200 Hz to 3.9 kHz at tt, ss_cold
and ff_hot and draws them with the model's curve in
[doc/img/response.png](doc/img/response.png). Up to 3 kHz the schematic stays within 0.031 dB of
the model at every corner (doc/corners.md).

| Tone (Hz) | Schematic at tt (dB) | Model at tt (dB) | H(z) at tt (dB) |
|---|---|---|---|
| 1633 | 10.09 | 10.09 | 10.02 |
| 2500 | -14.80 | -14.79 | -15.11 |
| 3000 | -20.24 | -20.22 | -20.87 |
| 3500 | -26.40 | -26.37 | -27.92 |
| 3900 | -35.77 | -35.72 | -42.19 |

The OTA slews at 0.12 V/us rising and 0.05 V/us falling in its integrator at every corner (ota_slew
block bench). After an input step, both virtual grounds come within 1 mV of their end-of-phase value
by 51 % of p1 at 8 kHz, at every corner, for every step up to 1.6 V, which takes vin within 10 mV of
the rails at 1.62 V (`make settling`, doc/corners.md).

| Drawn cell | Size (um) | Area (um2) | Layout |
|---|---|---|---|
| sbq_int1 | 339.85 x 174.59 | 59334 | [doc/img/sbq_int1_layout.png](doc/img/sbq_int1_layout.png) |
| sbq_int2 | 339.85 x 176.19 | 59878 | [doc/img/sbq_int2_layout.png](doc/img/sbq_int2_layout.png) |
| sbq_clkgen | 66.38 x 17.03 | 1130 | [doc/img/sbq_clkgen_layout.png](doc/img/sbq_clkgen_layout.png) |
| sbq_bias | 106.01 x 84.19 | 8926 | [doc/img/sbq_bias_layout.png](doc/img/sbq_bias_layout.png) |
| sbq_tgate (the T/H gate) | 2.60 x 8.87 | 23 | inside the channel |
| sbq_biquad, the whole channel | 787.08 x 308.00 | 242417 | [doc/img/sbq_biquad_layout.png](doc/img/sbq_biquad_layout.png) |

The areas of the integrators and of the channel are those of the sign-off runs, and those of the
clock generator, the bias and the T/H gate are printed by `make gds`. The pictures are drawn by
`make png`. Each integrator is mostly its capacitor array of 30 units inside a ring of dummies, and
its OTA (151.6 um x 126.6 um) is mostly the stacked Miller capacitor. In the channel sbq_int1 is
mirrored, so both arrays meet across a 10 um gap where the T/H gate sits, and vh runs on met4 from
pad to pad along their south edges. The clock generator sits at the west end of the clock bus, ten
straight met3 lines under sbq_int1 and through both switch rows, and the bias north of sbq_int1's
array, from where vbn and vbnc reach each OTA over its transistor column. vdd and vss run in met4
rings around the channel. In CI sbq_clkgen and sbq_bias are checked for DRC and LVS within the
channel's own checks, which cover every shape and device of the channel.

One ring-down of the filter at tt (39 clock periods with the time step capped at 1 us) takes 98 s of
CPU time on one thread with the whole channel extracted (`signoff sim signoff/sbq_biquad.toml
ringdown --corner tt --samples 0`), and 67 s with sbq_int1 extracted. A cap of 2 us gave the same f0
and Q within 0.01 Hz and 0.002 on each of the three drawn views at tt, but took 99 s for the
channel, because the steps at the clock edges dominate, so the cap stays at 1 us. CI must also fit a
machine of two cores within 120 minutes, so `make test` is held to 180 CPU minutes. On 8 cores, from
a clean clone with an empty HOME, `make test` took 859 s of wall time and 95 CPU minutes (5628 s
user and 66 s system), as .ci/run printed it, and the next run, after a change that left every
layout and figure as it was, 801 s and 88 CPU minutes (5199 s user and 58 s system). In the second
run pytest took 17 s of CPU, and the four sign-off runs, side by side, took 29, 16, 16 and 24 CPU
minutes (signoff/shiftlessbiquad.toml, signoff/sbq_int1.toml, signoff/sbq_int2.toml and
signoff/sbq_biquad.toml). The channel's run spends most of its time in its 13 ring-downs, and its
DRC, LVS and extraction took 183, 19 and 16 s of wall time. The remaining 93 s of CPU go to the
venv, the layouts and `make divider`. Within the first sign-off run the clkdiv_flow bench runs the
flow again (about 100 s alone). Earlier runs of smaller test sets on this machine varied by up to a
factor of two in CPU time between runs (71 and 152 CPU minutes for the same tests), and the cause
was not measured. The runs share the cores with their own parallel jobs, which inflates the CPU time
of each simulation by about half against a run alone, so a machine of two cores should spend less.

`make noise_check` repeats the estimate's sampling of the OTA noise in the time domain on both
integrators at tt, ss_cold and ff_hot, two runs at a time. The whole call took 838 s of wall time
on this machine, and its ratios are in the noise table above.

The curves and block figures are in the [datasheet](doc/datasheet.md), and the block figures at
the crossings of the ranges, the filter figures over mismatch at every corner and the noise check
are in [doc/corners.md](doc/corners.md). The records of doc/corners.md (crossings, mismatch at every
corner, noise check, settling and the tones of `make response_transistors`) were made before the
power-down switches were added to sbq_bias and sbq_clkgen, and were not run again. On the sign-off
benches that change left f0 within 0.1 Hz and Q within 0.002 at every corner. The [design review](doc/design_review.rst) lists the cases
that the plan was checked against, and the [design notes](doc/design_notes.md) keep each failure
met on the way with its fix.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, referred to agnd |
| vout | output | filtered signal, valid from the middle of the low half of clk until clk rises; the figures here hold for the 2 pF that every bench puts on vout |
| agnd | input | analog ground at vdd/2, fed through 1 kOhm |
| clk | input | 8 kHz clock: p1 is active while clk is high, p2 while clk is low |
| rst | input | high discharges CA and CB; hold it through power-up and two periods after |
| pd | input | high powers the channel down; raise rst with its release and hold rst two periods after |
| ibias | input | 1 uA bench current into the bias mirror |
| vdd, vss | supply | 1.62 to 1.98 V |

While pd is high, sbq_bias opens the way in of the bench current and pulls vbn and vbnc to vss, so
every OTA current stops, and sbq_clkgen ignores clk and parks in p2, so every capacitor keeps its
charge or sits on agnd. vout is not valid while pd is high. The clock may keep running.

## Divider

Channel B of the two-channel IP runs on clk_b, which sbq_clkdiv (rtl/sbq_clkdiv.sv) divides from
the 64 kHz master clock mclk. It is synthesisable SystemVerilog clocked by mclk alone, and
scripts/clkdiv_flow.sh takes it through the stock OpenROAD flow on the sky130hd cells
(flow/config.mk and flow/sbq_clkdiv.sdc), repairing at the slow corner (ss, 1.60 V, -40 C) and the
fast one (ff, 1.95 V, -40 C).

| Port | Direction | Description |
|---|---|---|
| mclk | input | 64 kHz master clock |
| rst | input | channel B's reset, active high, asynchronous to mclk |
| div[4:0] | input | division code, asynchronous to mclk |
| clk_b | output | channel B's clock, fs_b = 32 kHz / (div + 1) |
| VDD, VSS | supply | standard-cell supplies of the routed block |

| Behaviour | Rule |
|---|---|
| Reset | rst clears the counter and forces clk_b low at once, and is released through two flops of mclk |
| Division | clk_b toggles every div + 1 mclk periods, with 50 % duty |
| Code change | div passes through two flops, and a new code is taken at a half-period boundary once two successive synchronised samples agree |
| Hold | code 0 stops clk_b low at the next boundary, and a non-zero code restarts it with a whole low half period |
| Output | clk_b comes straight from a flop, through the output buffer that the flow places |

The clkdiv bench (Icarus) runs a self-checking testbench on the RTL and on the flow's routed netlist
with the kit's cell models. It compares clk_b at every mclk period with the rules above, checks
each half period against the codes given and the duty, changes the code at each eighth of the mclk
period and once split across an mclk edge, holds and restarts, and asserts rst in the middle of a
period. Two copies of the real-number model run beside it, A on clk and B on clk_b, and model B's
fitted pole frequency must lie within 0.1 % of 0.20413 fs_b at codes 1, 7 and 31. The reset test
starts both views from power-up with every input held, at codes 0, 1, 7 and 31, once with rst
held from the start and once with rst asserted on unknown flops, and counts every unknown on
clk_b. The clkdiv_flow bench runs the flow again and reads the slack in OpenSTA with one corner
loaded at a time and a 5 % derate (1.05 late, 0.95 early).

| Figure | Limit | Value |
|---|---|---|
| Failures of the self-checking bench and the reset test | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Model B's pole frequency at codes 1, 7 and 31 (Hz) | 0.20413 fs_b within 0.1 % | 3266.93, 816.73, 204.18 |
| Cells and cell area after synthesis | | 80 cells (28 flops), 1058.5 um2 |
| Cells of the routed netlist | | 93, with the clock tree and the hold repair, in a 60 um square |
| Detailed-routing and antenna violations | 0 | 0 and 0 |
| Worst setup slack, slow and fast (ns) | at least 0 | 12498.2 and 12499.4 |
| Worst hold slack, slow and fast (ns) | at least 0 | 0.245 and 0.152 |

Every figure in this table was printed by the clkdiv and clkdiv_flow benches of `signoff run
signoff/shiftlessbiquad.toml` in `make test`, and `make clkdiv` prints the same. The worst hold path
at fast is the removal of the released reset. `make divider_cosim` runs the routed netlist in
ngspice's d_cosim with clk_b leaving through the flow's output buffer as the kit's transistor
netlist, into one sbq_clkgen at tt. At codes 1 and 7 the shortest gap between any p1 and any p2
line is 10.82 and 10.80 ns, each half period of p1 and p2 falls short of (div + 1) mclk periods by
15.1 ns, and the runs took 21.9 and 27.2 s of CPU time (doc/corners.md). The plan counted about 40 cells,
and the design notes explain the difference. The routed block is drawn in
[doc/img/sbq_clkdiv_layout.png](doc/img/sbq_clkdiv_layout.png).

## Setting up and running

The project needs the machine's own sign-off command `signoff`, which judges every row of the
specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failure is on the pending list, signoff/pending. You also need ngspice 45 with the SKY130 kit under
$PDK_ROOT, Magic (its sky130 device generators draw the transistors, resistor and Miller capacitor
of both integrators), Icarus Verilog (iverilog and vvp, for the model and the divider), the OpenROAD
flow scripts under $FLOW_HOME with the sky130hd platform (yosys, openroad and sta, for the divider),
Python 3.11 with venv, and make. signoff runs KLayout and netgen itself, and `make gds` runs KLayout
for the implant check. The Python packages (numpy, scipy, pytest, matplotlib and gdstk) are
installed into build/venv by the make targets.

On a fresh machine these two commands do all of the set-up:

    make typical    # the ring-down, tone and stability benches at tt
    make test       # pytest, every layout, the divider through the flow, the four sign-off runs, then the pending list

`make test` is the test command that CI runs.

| Call | What it does |
|---|---|
| `make ringdown CORNER=ss VDD=1.62 TEMP=-40` | f0 and Q at one corner for every view whose configuration exists (schematic, extracted sbq_int1, sbq_int2 and channel) in one table, with the peak gain on the schematic. Drawn views are built first. |
| `make corners` | every transient bench at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, into doc/corners.md |
| `make settling` | the settled fraction of p1 for both virtual grounds after input steps of 0.5 to 1.6 V at tt, ss_cold and ff_hot, and the largest step that settles by 90 %, into doc/corners.md (about 11 minutes) |
| `make mismatch` | the ring-down, tone and start-up over 10 fixed-seed mismatch samples at each corner, into doc/corners.md |
| `make noise_check` | the sampled OTA noise of sbq_int1 and sbq_int2 in the time domain against the noise estimate at tt, ss_cold and ff_hot, into doc/corners.md (about 14 minutes). `make noise_check CORNER=ss_cold CELL=sbq_int1` runs one of the six and prints its ratios without writing the page. |
| `make stability CORNER=ff` | the four OTA phase margins at one corner |
| `make gds` | draws sbq_int1, sbq_int2, sbq_bias and sbq_clkgen into build/gds, assembles the channel sbq_biquad from them, checks the implant enclosure of all five (psd.5a and nsd.5a), and writes the schematics that LVS reads into build/lvs |
| `make layout` | `make gds`, then signoff/sbq_int1.toml, signoff/sbq_int2.toml and signoff/sbq_biquad.toml side by side (DRC, LVS, extraction, ring-down) |
| `make png` | the layout pictures in doc/img of both integrators, the bias, the clock generator, the channel and the divider |
| `make divider` | runs the stock flow on sbq_clkdiv into build/clkdiv (about 2 minutes on two cores), which the clkdiv bench and `make divider_cosim` read |
| `make clkdiv` | the clkdiv and clkdiv_flow benches |
| `make response CORNER=ff` | the model bench at one corner and the model's magnitude against H(z), in build/response_CORNER.png |
| `make response_transistors` | 50 mV tones at 200 Hz to 3.9 kHz on the transistors at tt, ss_cold and ff_hot beside the model and H(z), into doc/corners.md and doc/img/response.png (about 13 minutes, 35 CPU minutes) |
| `make datasheet` | doc/datasheet.md from doc/datasheet.md.in and the records of the last runs (`make typical`, the four sign-off runs, and the sections of doc/corners.md); `ALLOW_MISSING=1` writes "not run" for a missing record |
| `make caps` | types out the capacitor arrays again from scripts/gen_caps.py |
| `make sizes` | builds the gm/ID tables and prints the OTA sizes |
| `make divider_cosim` | the routed sbq_clkdiv (its gates in Icarus through d_cosim, the output buffer on clk_b as the kit's transistor netlist) driving sbq_clkgen at codes 1 and 7 at tt, 1.8 V and 27 C, with the half periods of clk_b, p1 and p2, their gaps and the CPU time of each run, recorded in doc/corners.md. It runs `make divider` first. |

Block benches (OTA, switch, clock generator, bias and capacitor arrays) are in benches/blocks and
run with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; the capacitor arrays are typed out by scripts/gen_caps.py |
| benches | the sign-off benches (ngspice decks, post scripts, command benches and the divider's Icarus testbenches) and benches/blocks |
| model | the real-number model of the filter and its Icarus testbench |
| rtl | channel B's divider, sbq_clkdiv |
| flow | the divider's configuration and constraints for the stock flow, and its OpenSTA script |
| sbq | the measurement code: record reading, the ring-down and tone fits, figures, the model's parameters and the noise estimate |
| scripts | the divider's flow script, gm/ID tables, OTA sizing, the capacitor array generator, the layouts of both integrators and their tiles, of the bias and the clock generator, and the channel's assembly, the datasheet generator, the response plot, the corner report |
| signoff | the sign-off configurations of the filter, of each drawn integrator and of the drawn channel, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds the records the project wrote for them, tests/faults the planted faults |
