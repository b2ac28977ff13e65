Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through its charge
equations, budgets and bench definitions. Each row below gives the failing case that was shown, its
severity, what was changed, and the test or run that now covers it. A second set of cases, found by
reading the plan against the specification, follows in the second table.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The ring-down fit took its first equation at the step sample. The numerator (1 - z^-2) puts
       the step into that sample and the next, so the fit of the specification's own H(z) gives
       1597 Hz and Q 21, and the tone is then played where the gain is 8.3 dB.
     - serious
     - The first equation of the fit predicts the sample two after the step.
     - ``tests/test_fit.py``: the specification's step response fits to 1633.47 Hz and Q 16.00, and
       the fit that reaches back before the step is shown wrong.
   * - Without a reset the loop decays one e-fold in 25 periods, so an output left at a rail after
       power-up needs about 45 periods to settle.
     - serious
     - rst closes T-switches across CA and CB, held through the supply ramp and two periods after.
       The start-up bench ramps vdd and vagnd together, and a run that never settles reports its
       record length plus one.
     - start-up bench (settle_cycles) at every corner; ``tests/test_figures.py`` for the count.
   * - With the clocks held, each virtual ground sees only capacitors and open switches, so the
       operating point of the stability run leaves the OTA at a rail.
     - serious
     - 1 GOhm across CA and CB in the stability bench only (pole near 30 Hz), a Tian probe at each
       OTA output, and the output voltage at the operating point printed beside each margin.
     - stability bench (pm_deg, vout_*_op).
   * - The worst phase margin is OTA2 in p2, where feedback factor times load is about three times
       that of p1. A compensation sized in p1 leaves about 33 degrees there.
     - serious
     - The Miller capacitor is sized on OTA2 in p2 (feedback factor about 0.9, load about 10 pF).
     - stability bench, four margins at every corner.
   * - A 0.2 V step gives 38 mV of ringing, and at reltol 1e-3 the fitted Q spreads by 5%.
     - moderate
     - A 0.5 V step (about 100 mV of ringing), 48 periods, reltol=1e-4.
     - ``tests/test_fit.py``: 0.3 mV perturbations keep f0 within 0.05% and Q within 3%.
   * - A signed error under a lone maximum passes on its sign alone.
     - moderate
     - Every error is printed as a magnitude, and power as a positive number.
     - ``tests/test_figures.py``: errors of both signs.
   * - The crossings left out the fastest clock (ff, -40 C, 1.98 V) and passives against transistors.
     - moderate
     - The crossings list holds ss 105 C 1.62 V, ff -40 C 1.98 V, ff 105 C 1.62 V, ss with low
       capacitors and ff with high capacitors.
     - ``make crossings``, recorded in doc/corners.md.
   * - With 0.35 pF units, kT/C alone is 264 uV rms at ff_hot, so the 300 uV noise row fails with any
       OTA noise.
     - moderate
     - Unit capacitor raised to 0.5 pF (kT/C 185 and 220 uV rms), OTA noise budget 150 uV rms.
     - noise bench, not built yet; listed in signoff/pending.
   * - The CPU time holds only with a capped time step, and two benches rerun a ring-down.
     - moderate
     - The time step is capped at 0.5 us, one ring-down was timed at tt, and the tone bench runs a
       ring-down of 24 periods.
     - CPU time and CI wall time in the README.
   * - A 20 mV agnd spike budget called for a 40 pF decoupling capacitor that no figure needs.
     - minor
     - The budget is the agnd error left at each early edge, below 1 mV.
     - power bench (agnd_error_p1e_mv, agnd_error_p2e_mv).
   * - Coupling from v1 to the virtual ground of OTA2 adds damping of about -0.35% in Q per fF.
     - minor
     - The virtual ground of OTA2 is routed away from v1 and vout, or shielded.
     - ring-down on the extracted sbq_int2 in signoff/sbq_int2.toml. The extracted coupling from
       the signal-side nets to vg is at most 0.33 fF (cd_signal), and v1 has none.

Cases from reading the plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The extracted core is held on f0 only. 60 fF of wiring beside CF moves Q to about 14.3
       while f0 stays near 1629 Hz, so a broken layout would pass.
     - serious
     - The configuration of the drawn sbq_int2 holds f0 and Q from its ring-down at every corner,
       and both over the mismatch samples.
     - signoff/sbq_int2.toml: f0 and Q of the ring-down on the extracted sbq_int2 at every corner
       and over 10 mismatch samples, run by CI.
   * - The clk level that gives p2 was not stated. With the bench sampling in p1, f0, Q and the
       gain at f0 barely move, but the zero at z = -1 is lost (3.8 kHz rises from -36 to -21 dB).
     - moderate
     - p1 is active while clk is high and p2 while clk is low, and vout is valid from the middle
       of the low half of clk until clk rises, as the port table states. Every transient bench
       samples at the middle of the p2 that the clock generator makes, and fails when clk is
       high at a sample.
     - ``tests/test_bench.py``: a record with the clock level swapped fails.

Review of the first landing
---------------------------

The built circuit and the plan for the drawn core were read once more against the specification.
Each case below has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the drawn sbq_int2 as a layout key in the models configuration, every f0 and Q figure
       there would be extracted and the schematic half of those rows judged by no run. Stripping the
       wire loads for LVS would also take them out of every schematic run.
     - serious
     - The models configuration has no layout key and keeps simulating the schematic core with its
       wire loads. signoff/sbq_int2.toml judges the extracted core. LVS reads the simulation
       schematics with the wire-load lines filtered out under build/lvs at build time.
     - both configurations in CI: f0 and Q at every corner and over 10 mismatch samples on the
       schematic (shiftlessbiquad) and on the extracted core (sbq_int2).
   * - A start-up figure counted against each output's own final value takes an OTA stuck at a rail
       as settled in 0 periods.
     - serious
     - A final value more than 50 mV from agnd counts as never settled (record length plus one).
     - ``tests/test_figures.py``: records stuck at 1.7 V and at 0 V, in both orders, give the
       length plus one; startup bench at every corner and over mismatch (``make mismatch``).
   * - A band of 0.3 V around agnd can't tell a settled filter from one still ringing at 290 mV.
     - moderate
     - Both outputs must stay within 10 mV of their own final values (the mean of the last four
       samples).
     - ``tests/test_figures.py``: ringing of 290 mV is not settled; startup bench at every corner.
   * - sbq_bias makes vbnc and nothing used it, while its comment said the OTAs held cascoded
       copies. Plain copies carry 1.02 to 1.08 uA for 1 uA.
     - moderate
     - The second-stage sink of sbq_ota is a cascoded copy from vbnc. The tail stays a plain copy,
       and the comment in sbq_bias says so.
     - rows ota_sink_saturation and ota_cascode_saturation of signoff/shiftlessbiquad.toml
       (ota_swing at -40 C and 105 C at every corner); ota_ac, ota_swing and ota_loop at the
       crossings (``make crossings``); stability bench at every corner.
   * - Coupling from v1 or cf_signal to the shared CD and CF top plate moves Q as coupling to vg
       does, and the model has no term for it, so a model compared with the extracted core could
       miss by 5.5% while the core meets its row.
     - moderate
     - shared_ground is kept from the signal nets like vg, cf_signal leaves the array on met3 by
       the shortest way, and the model is compared with the schematic transistors.
     - extracted Q at every corner and over mismatch in signoff/sbq_int2.toml.

Review of the plan for the low-noise OTA
----------------------------------------

The plan for the low-noise OTA, the second channel and the whole channel drawn was read against the
specification, the plan's budgets and the figures of the first channel, by hand calculation. The
rows below are the findings that bear on the OTA. The findings on the second channel and its
divider come with that channel.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A Miller capacitor near 45 pF with the first channel's pair (gm1 of 29 to 37 uS) gives a
       loop crossover in p1 of 38 to 50 kHz, so at a 16 kHz clock p1 lasts 7.5 to 9.8 time
       constants and Q falls by about 0.7%.
     - moderate
     - The pair is an lvt W96/L4 pair with a tail of six units, gm1 of 76 uS at tt against
       2 pi 210 kHz CC (68.8 uS at 52.1 pF). The crossover in p1 is 86.5 kHz at tt and 80.5 kHz
       at ff_hot. It falls to 64 to 77 kHz at the hot crossings with 1.62 V, which the design notes
       record as a miss of the budget.
     - stability bench (fu of OTA1 in p1) at every corner; ota_loop at the crossings
       (``make crossings``); ``tests/test_ota_sizes.py`` for the sizes.
   * - A 45 pF Miller capacitor leaves the OTAs about 193 uV at ff_hot, 292 uV in all, 8 uV under
       the stretch row before any parasitic is counted.
     - moderate
     - The Miller capacitor is 52.1 pF, cap_mim_m3_1 and cap_mim_m3_2 stacked over one 114 um
       square. The driver is wide (gm6 61 uS against gm7 43 uS), the sink is six long fingers,
       vbn is filtered at 10 kHz and the unit capacitor is 10% larger. The estimate is 249, 195
       and 296 uV rms at tt, ss_cold and ff_hot, which misses the plan's 285 uV at ff_hot but
       meets the row.
     - noise bench (vout_uvrms) at every corner in signoff/shiftlessbiquad.toml; ``make
       noise_check`` for the estimate's sampling in the time domain.

Review of the low-noise OTA and both drawn integrators
------------------------------------------------------

The landed channel was read as netlists and as ring-down and tone records, at 8 kHz and with the
clock at 16 kHz, and the noise estimate's kT/C part was recomputed from the charge equations.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The settling budget is linear, but the ring-down's 0.5 V step slews both OTAs. Cg kicks
       OTA1's virtual ground by 90 mV before CC closes, the first stage's swing couples through
       the 52 pF Miller capacitor, v1 and vout first move the wrong way to agnd + 0.62 V, and the
       class-A sink pulls them back at about 0.06 V/us. At 16 kHz both virtual grounds are within
       1.5 mV of their final value only at 70% of p1.
     - moderate
     - The slew rates of the OTA in its integrator are block figures of the datasheet, and the
       datasheet states the largest input step for which both virtual grounds settle within 1 mV
       by 90% of p1 at 8 kHz. The bound at 16 kHz is 90% of p1, judged with the second channel.
     - ota_slew block bench at tt, ss_cold and ff_hot (0.12 and 0.05 V/us); ``make settling``,
       recorded in doc/corners.md (every step up to 1.6 V settles by 51% of p1)
   * - make test takes about 100 CPU minutes, and CI may run on a machine of two cores within 120
       minutes. The extracted channel and the second channel's benches would take it near 200.
     - serious
     - make test is held to 180 CPU minutes. .ci/run prints its wall time and CPU time, and make
       test prints the CPU time of pytest and of each sign-off run. The README gives both.
     - the CPU times printed by .ci/run
   * - The noise row is met at ff_hot with 3.7 uV to spare, while the time-domain check at tt
       found 7 to 10% more variance than the estimate's OTA part, and it ran at tt only, on
       sbq_int2 only.
     - moderate
     - make noise_check runs at tt, ss_cold and ff_hot on both integrators, and the README gives
       its ratios beside the estimate with the noise row's margin.
     - ``make noise_check``, recorded in doc/corners.md
   * - The transistors depart from H(z) towards fs/2 (-20.24 dB at 3 kHz and -35.77 dB at
       3.9 kHz against -20.87 and -42.19 dB), while the model agreed with H(z) within 0.01 dB.
       vh tracks vin through p1, each virtual ground lags the moving input, and CC, CD and CF
       open at the end of p1e with that lag on them. The stretch row was met only because the
       model had no term for it.
     - serious
     - The model carries the lag from the OTA's gm1 / Cm and input capacitance at the same
       corner, with nothing fitted. The response bench compares transistors, model and H(z) at
       3 kHz, and a row of the project's own holds the transistors within 0.1 dB of the model.
       The stretch row is judged on that model and is missed, with its attempts recorded.
     - response bench (model_gap_db) at every corner in signoff/shiftlessbiquad.toml;
       ``tests/test_model_lag.py``; ``make response_transistors``

Review of the repairs
---------------------

The plan for the repairs above and the order of the remaining work were read once more against
the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The lag term named only Cg and Ci. v1 ramps at -g times the input slope in p1, and CD
       brings that ramp into OTA2 with twice Ci's weight, so OTA2's lag has the opposite sign. CD
       also samples v1 before OTA1 has recovered its own lag. With Cg and Ci alone the model reads
       -20.89 dB at 3 kHz against the transistors' -20.24 dB.
     - serious
     - Three terms, each derived in the design notes: CC opened with OTA1's error, CD sampling v1
       before OTA1 recovers (with OTA1's input capacitance), and CD and CF opened with OTA2's
       error. The model reads -20.22 dB at tt.
     - response bench (model_gap_db) at every corner; ``tests/test_model_lag.py`` against a
       time-domain run of single-pole OTAs, each term's sign, and each term left out
   * - At 16 kHz a bound of 1 mV by 75% of p1 fails at the hot low-supply crossing with high
       capacitors, and buying it back costs about 16 uW over four OTAs, past the 90 uW of two
       channels.
     - moderate
     - The bound is 90% of p1, with f0/fs and Q against 8 kHz as the deciding figures.
     - the second channel's runs at its fastest code
   * - The CPU budget is repaired first, but most of the load comes later (the extracted channel,
       the second channel's benches and the response bench).
     - serious
     - CPU time is measured after each step, and each new bench says what it costs. The response
       bench adds about 2.5 CPU minutes a corner, the drawn channel's configuration 27 CPU minutes
       (13 ring-downs of about 98 s alone, DRC, LVS and extraction) and the power_down bench about
       1 CPU minute a corner.
     - the CPU times printed by .ci/run
   * - The plan's noise budget of 285 uV at every corner is missed at ff_hot (296 uV), and
       closing it needs a Miller capacitor near 69 pF with a third more pair gm, which breaks the
       power row of two channels.
     - moderate
     - The miss stays in the budget with its trials. The specification's 300 uV row is met, and
       its margin is checked in the time domain at every corner.
     - noise bench; ``make noise_check`` at three corners on both integrators
   * - CC named both the loop's 7.9 pF capacitor and the 52 pF Miller capacitor, so a slew rate
       read 0.34 V/us where 0.06 V/us was meant.
     - minor
     - The Miller capacitor is called Cm in the documents.
     - none needed

Review of the plan for the divider
----------------------------------

The plan for channel B's clock was read against CI's CPU budget before the divider was built.

.. list-table::
   :header-rows: 1
   :widths: 34 9 30 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A transistor-level divider in every ring-down of channel B holds about seven times the
       devices of one channel and about 1,700 mclk edges of fine time steps, near half an hour of
       CPU a run, so channel B's benches at three corners would cost 2 to 4 CPU hours.
     - moderate
     - The divider stays logic in the channel's runs. ngspice runs the flow's gate-level netlist in
       d_cosim with Icarus, and clk_b leaves it through the output buffer cell that the flow
       placed, simulated as the kit's transistor netlist, so that the clock generator sees a real
       cell's edge and load. The whole divider as transistors at code 1 becomes a recorded make
       target.
     - ``make divider_cosim``: the routed netlist in d_cosim through its transistor output buffer
       into one sbq_clkgen at codes 1 and 7 (doc/corners.md); the clkdiv bench for the netlist's
       function. ringdown_b on the same path and ``make divider_transistors`` come with the second
       channel.
