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

Every figure below was printed by `make test`, which runs `signoff run signoff/shiftlessbiquad.toml`
as CI does, on the schematic netlists (no block is drawn yet) with the kit's models. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 105 C,
low R and C).

| Row of the specification | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Pole frequency by ring-down (Hz) | 1616.67 to 1649.33 | 1633.3 | 1633.5 | 1633.1 | ringdown |
| Pole frequency, 10 mismatch samples at tt (Hz) | 1616.67 to 1649.33 | 1633.1 to 1633.6 | | | ringdown |
| Pole Q by ring-down | 14.4 to 17.6 | 16.006 | 16.008 | 16.002 | ringdown |
| Pole Q, 10 mismatch samples at tt | 14.4 to 17.6 | 16.003 to 16.024 | | | ringdown |
| Gain at the fitted f0, 50 mV tone (dB) | 9.0 to 11.0 | 10.02 | 10.03 | 10.01 | tone |
| OTA phase margin, worst of four (deg) | at least 60 | 76.1 | 87.4 | 70.9 | stability |
| Start-up, periods after the supply ramp | at most 8 | 0 | 0 | 0 | startup |
| Supply power (uW) | at most 90 | 47.8 | | | power |
| Model f0 and Q against the transistors | 0.5% and 5% | not built yet | | | model |
| Output noise, 0 to 4 kHz (stretch) | 300 uV rms | not built yet | | | noise |

The verdict of that run is SIGNOFF OPEN, because the model rows are not built yet and stand in
signoff/pending with the other parts still to come.

One ring-down at tt (55 clock periods with the time step capped at 0.5 us) takes 41 s of CPU time
on one thread. On 8 cores the spec check of `signoff run` took 191 s, and the whole of .ci/run
took 224 s of wall time from a clean clone.

The curves and block figures are in the [datasheet](doc/datasheet.md). The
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
$PDK_ROOT, Python 3.11 with venv, and make. The Python packages (numpy, scipy, pytest and
matplotlib) are installed into build/venv by the make targets.

On a fresh machine these two commands do all of the set-up:

    make typical    # the ring-down, tone and stability benches at tt
    make test       # pytest, then signoff run on signoff/shiftlessbiquad.toml, then the pending list

`make test` is the test command that CI runs.

| Call | What it does |
|---|---|
| `make ringdown CORNER=ss VDD=1.62 TEMP=-40` | f0, Q and peak gain at one corner, each marked with its netlist |
| `make corners` | every transient bench at tt, ss_cold and ff_hot |
| `make mismatch` | the ring-down over the 10 fixed-seed mismatch samples at tt |
| `make stability CORNER=ff` | the four OTA phase margins at one corner |
| `make datasheet` | the datasheet curves from the records of `make typical` |
| `make caps` | types out the capacitor arrays again from scripts/gen_caps.py |
| `make sizes` | builds the gm/ID tables and prints the OTA sizes |

Block benches (OTA, switch, clock generator, bias and capacitor arrays) are in benches/blocks and
run with `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block; the capacitor arrays are typed out by scripts/gen_caps.py |
| benches | the sign-off benches (ngspice decks, post scripts and command benches) and benches/blocks |
| sbq | the measurement code: record reading, the ring-down and tone fits, figures |
| scripts | gm/ID tables, OTA sizing, the capacitor array generator, the datasheet curves |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests; tests/cases holds the records the project wrote for them |
