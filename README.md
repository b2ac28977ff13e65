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
ibias --->| sbq_bias: vbn to both OTAs                                      |
agnd ---->| analog ground: switch plates and OTA inputs                     |
          +-----------------------------------------------------------------+
```

## Results

Every figure below was printed by the two sign-off runs of `make test`, as CI runs them, with the
kit's models. `signoff run signoff/shiftlessbiquad.toml` judges every row on the schematic
netlists with their estimated wire loads. `signoff run signoff/sbq_int2.toml` judges f0 and Q again
with the second integrator sbq_int2 drawn and extracted (capacitance only) and every other block as
its schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 105 C, low R and C).

| Row of the specification | Limit | Netlist | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Pole frequency by ring-down (Hz) | 1616.67 to 1649.33 | schematic | 1633.5 | 1633.6 | 1633.3 | ringdown |
| | | sbq_int2 extracted | 1632.6 | 1632.8 | 1632.2 | ringdown |
| Pole frequency, 10 mismatch samples at tt (Hz) | 1616.67 to 1649.33 | schematic | 1633.3 to 1633.6 | | | ringdown |
| | | sbq_int2 extracted | 1632.3 to 1632.8 | | | ringdown |
| Pole Q by ring-down | 14.4 to 17.6 | schematic | 16.026 | 16.029 | 16.022 | ringdown |
| | | sbq_int2 extracted | 16.143 | 16.132 | 16.155 | ringdown |
| Pole Q, 10 mismatch samples at tt | 14.4 to 17.6 | schematic | 16.018 to 16.034 | | | ringdown |
| | | sbq_int2 extracted | 16.130 to 16.150 | | | ringdown |
| Gain at the fitted f0, 50 mV tone (dB) | 9.0 to 11.0 | schematic | 10.03 | 10.05 | 10.02 | tone |
| OTA phase margin, worst of four (deg) | at least 60 | schematic | 74.3 | 85.9 | 69.1 | stability |
| Start-up, periods after the supply ramp | at most 8 | schematic | 0 | 0 | 0 | startup |
| Supply power (uW) | at most 90 | schematic | 45.8 | | | power |
| Pole frequency (Hz) | | model | 1633.45 | 1633.64 | 1633.25 | model |
| Pole Q | | model | 16.027 | 16.028 | 16.024 | model |
| Model f0 against the transistors (%) | at most 0.5 | model and schematic | 0.0004 | 0.0004 | 0.0012 | model |
| Model Q against the transistors (%) | at most 5 | model and schematic | 0.0014 | 0.011 | 0.017 | model |
| Model magnitude against H(z), 200 Hz to 3 kHz (dB, stretch) | at most 0.5 | model and schematic | 0.0014 | 0.009 | 0.009 | model |
| Output noise, 0 to 4 kHz (uV rms, stretch, estimate) | at most 300 | schematic | 508 | 412 | 714 | noise |

Two rows of the project's own hold the headroom of the OTA's cascoded sink, with the output at
agnd - 0.4 V, at -40 C and at 105 C at each corner, because `make crossings` once found the cascode
out of saturation at ss, 105 C and 1.62 V. The least margin is 30 mV for the sink (ss_cold, -40 C)
and 24 mV for the cascode (ss_cold moved to 105 C).

Both runs end with SIGNOFF PASS. The run of the drawn core has zero DRC errors in Magic and
KLayout, an LVS match, and every f0 and Q row met. The output noise is a stretch row, which gates
nothing, and it is missed: the estimate is about twice the limit, mostly from the wideband noise
of the OTAs that each integrator samples at the end of p1. It stands in signoff/pending with its
figures, and the design notes give what was tried.

The real-number model (model/sbq_biquad.sv, run in Icarus) applies the two charge equations once
a period with each OTA's finite gain and single-pole settling. It reads its capacitor ratios from
the netlist that signoff simulates and its OTA gain and unity-gain frequency from an AC run of
sbq_ota at the same corner. `make response` sweeps it at one corner and draws the curve at tt in
[doc/img/response.png](doc/img/response.png).

Both integrators are drawn from one set of tiles (scripts/layout_tiles.py and the OTA tile in
scripts/layout_ota.py). sbq_int1 measures 339.85 um x 174.59 um (59334 um2) and sbq_int2 339.85 um x
176.19 um (59878 um2). In each, the capacitor array of 30 units inside its ring of dummies and the
OTA with its stacked Miller capacitor take most of the area. Their layouts are in
[doc/img/sbq_int1_layout.png](doc/img/sbq_int1_layout.png) and
[doc/img/sbq_int2_layout.png](doc/img/sbq_int2_layout.png), drawn by `make png`.

One ring-down of the filter with an extracted integrator at tt (55 clock periods with the time step
capped at 0.5 us) takes about 2 minutes of CPU time on one thread: 119 s with sbq_int1 and 122 s with
sbq_int2 (`signoff sim signoff/sbq_int1.toml ringdown --corner tt --samples 0`). With one core each
(`signoff run -j 1`), the sign-off runs of the two drawn integrators took 29 minutes of wall time side
by side, nearly all of it their 13 ring-downs.

The curves and block figures are in the [datasheet](doc/datasheet.md), and the block figures at
the crossings of the ranges and the filter figures over mismatch at every corner are in
[doc/corners.md](doc/corners.md). The
[design review](doc/design_review.rst) lists the cases that the plan was checked against, and the
[design notes](doc/design_notes.md) keep each failure met on the way with its fix.

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | input | signal, referred to agnd |
| vout | output | filtered signal, held and valid while clk is low |
| agnd | input | analog ground at vdd/2, fed through 1 kOhm |
| clk | input | 8 kHz clock: p1 is active while clk is high, p2 while clk is low |
| rst | input | high discharges CA and CB; hold it through power-up and two periods after |
| ibias | input | 1 uA bench current into the bias mirror |
| vdd, vss | supply | 1.62 to 1.98 V |

## Setting up and running

The project needs the machine's own sign-off command `signoff`, which judges every row of the
specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failure is on the pending list, signoff/pending. You also need ngspice 45 with the SKY130 kit under
$PDK_ROOT, Magic (its sky130 device generators draw the transistors, resistor and Miller capacitor
of both integrators), Icarus Verilog (iverilog and vvp, for the model), Python 3.11 with venv, and make.
signoff runs KLayout and netgen itself. The Python packages (numpy, scipy, pytest, matplotlib and
gdstk) are installed into build/venv by the make targets.

On a fresh machine these two commands do all of the set-up:

    make typical    # the ring-down, tone and stability benches at tt
    make test       # pytest, both integrator layouts, the three sign-off runs, then the pending list

`make test` is the test command that CI runs.

| Call | What it does |
|---|---|
| `make ringdown CORNER=ss VDD=1.62 TEMP=-40` | f0 and Q at one corner for every view whose configuration exists (schematic, extracted sbq_int1, sbq_int2 and channel) in one table, with the peak gain on the schematic. Drawn views are built first. |
| `make corners` | every transient bench at tt, ss_cold and ff_hot |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, into doc/corners.md |
| `make mismatch` | the ring-down, tone and start-up over 10 fixed-seed mismatch samples at each corner, into doc/corners.md |
| `make noise_check` | the sampled noise of OTA2 in sbq_int2 in the time domain against the noise estimate at tt, into doc/corners.md (about 4 minutes) |
| `make stability CORNER=ff` | the four OTA phase margins at one corner |
| `make gds` | draws sbq_int1 and sbq_int2 into build/gds and writes the schematics that LVS reads into build/lvs |
| `make layout` | `make gds`, then signoff/sbq_int1.toml and signoff/sbq_int2.toml side by side (DRC, LVS, extraction, ring-down) |
| `make png` | the layout pictures doc/img/sbq_int1_layout.png and doc/img/sbq_int2_layout.png |
| `make response CORNER=ff` | the model bench at one corner and the model's magnitude against H(z), in doc/img/response.png at tt and in build/response_CORNER.png elsewhere |
| `make datasheet` | doc/datasheet.md from doc/datasheet.md.in and the records of the last runs (`make typical`, both sign-off runs, `make response`); `ALLOW_MISSING=1` writes "not run" for a missing record |
| `make caps` | types out the capacitor arrays again from scripts/gen_caps.py |
| `make sizes` | builds the gm/ID tables and prints the OTA sizes |

Block benches (OTA, switch, clock generator, bias and capacitor arrays) are in benches/blocks and
run with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; the capacitor arrays are typed out by scripts/gen_caps.py |
| benches | the sign-off benches (ngspice decks, post scripts and command benches) and benches/blocks |
| model | the real-number model of the filter and its Icarus testbench |
| sbq | the measurement code: record reading, the ring-down and tone fits, figures, the model's parameters and the noise estimate |
| scripts | gm/ID tables, OTA sizing, the capacitor array generator, the layouts of both integrators and their tiles, the datasheet generator, the response plot, the corner report |
| signoff | the sign-off configurations of the filter and of each drawn integrator, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds the records the project wrote for them, tests/faults the planted faults |
