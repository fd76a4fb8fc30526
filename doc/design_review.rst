Design review
=============

The plan was reviewed before design by working concrete cases through it. Each
row below is a case that the plan, as first written, got wrong, the fix that
went into the design, and the test or run that now covers it. Severity is
serious where the case breaks a row of the specification, minor where it
costs margin or a stretch row.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two inverting pairs make the chain non-inverting, so a burst that pulls
       bb_p down gives data = 0 and the threshold step moves the wrong way.
     - serious
     - Stage 1 takes bb_p on its negative input, data = 1 means carrier, and
       the threshold lowers the code (toward data = 0).
     - swing bench (signed toward data = 1) and its planted fault
       stage1_inputs_swapped, link bench, rtl-test threshold
       cases
   * - A 40 uA DAC into the first-cut loads spans about 234 mV at the slicer,
       less than the 300 mV that the worst offset samples need.
     - serious
     - About 80 uA full scale or more, and a span window of 300 to 450 mV at
       every corner.
     - dac bench (dac_span row), dacblock bench
   * - At slow_hot the LSB reaches 14 to 16 mV, and half an LSB plus an
       unresolved slicer and the mid-code DNL passes 12 mV.
     - serious
     - LSB at most 14.3 mV, units of 6 um2, the slicer sampled 40 ns after
       each code change.
     - trim bench (trim_yield row), slicer bench resolve_ns, rtl-test clean
       searches
   * - The detector envelope is in compression at -25 dBm, so a linear
       amplifier model over-predicts the swing by 13 to 24%.
     - serious
     - tanh stages fitted from the amplifier's DC transfer, detector fitted
       at -30, -25 and -20 dBm.
     - model_agreement row (pending: the model is not built yet)
   * - DAC units at 0.16 V overdrive inside a 0.3 V load drop leave 0.14 to
       0.16 V at codes 0 and 63, so units fall into triode.
     - serious
     - Units at about 0.15 V overdrive with at least 0.22 V across unit and
       switch at codes 0, 32 and 63.
     - dacblock bench headroom_mv at slow_cold and slow_hot
   * - The envelope shrinks at slow_hot, and raising the bias lowers it
       further.
     - serious
     - Detector budgeted from its slow_hot block run, chain gain set for
       150 mV at slow_hot.
     - detector bench at slow_hot, swing row at every corner
   * - A reference that settles in 450 ns passes the start-up row but lets
       the first decisions run on a moving bias.
     - serious
     - mt_bias raises bias_ok once the reference has settled, mt_cal waits
       for it and then four settle cycles.
     - startup bench (bias_ok_ns), calibrate bench, rtl-test late bias_ok
       case
   * - Stage 1 at 0.3 um and the plan's loads put the chain near 530 MHz at
       slow_hot.
     - serious
     - Poles budgeted as gm/(2 pi C) with real loads, input pairs as short as
       the tails allow.
     - bandwidth bench at every corner, amp_ac bench
   * - Gear at 1 ps detunes and damps the 60 GHz networks, so the junction
       gets 20 to 35% less power.
     - serious
     - Decks that carry the carrier integrate with trap at 1 ps or less.
     - swing bench at 1 ps and 0.5 ps (design notes), detector bench
   * - A rounding cell of half a unit switched on and off shifts a quarter
       LSB, and on the wrong side the residual reaches 1.5 LSB.
     - minor
     - One whole unit between trim_n and a dump, on during the search.
     - rtl-test clean searches (fails with the unit on the other side), trim
       bench
   * - The bb pole was budgeted at 27 C.
     - minor
     - Budgeted at 660 ohm (slow_hot) with stage 1's input counted.
     - bandwidth bench at slow_hot
   * - At -30 dBm and slow_hot a 4 LSB threshold is above a one.
     - minor
     - Default strap from the slow_hot swing; the stretch row may stay out
       of reach.
     - weak_signal stretch row, printed
   * - Nine link runs and 80 trim runs take about 240 CPU minutes.
     - minor
     - Trip points by .dc sweeps, link under 8 CPU minutes a run.
     - CI wall time in the README

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A trim made at 0 C is held while the chip warms to 85 C. The
       threshold-mismatch offset stays put because gm R is constant, but a
       DAC whose volts follow the beta multiplier grows 1.3 times, so a
       200 mV correction is 60 mV off when hot.
     - serious
     - The DAC runs from a current whose product with rppd is flat over
       temperature, so its volts hold. The chain's own offset still drifts,
       because its parts drift in different ways, so 17 of 80 samples still
       miss 12 mV at the other end; that is open.
     - trim bench residual_other_end_mv and the project row trim_other_end
       (calibrated at one end of the range, swept at the other with the code
       held), listed in signoff/pending
   * - The done_time bench can leave out the bias start-up: a late reset
       release hides it, and a bias_ok that means only "running" lets the
       search decide on a moving bias.
     - serious
     - The link, calibrate and trim decks release reset at the end of a
       10 ns supply ramp. bias_ok means the reference has settled within 5%,
       and it must rise within 200 ns of that release.
     - calibrate bench (done_ns, bias_ok_ns), startup bench

Trim DAC and amplifier change
-----------------------------

The amplifier's first cut missed the bandwidth row, so the DAC moved to
2.5 uA units with cascode switches on a bias rail (gate_on) and two pedestal
sinks mirrored from ibias_dac, and stage 1's loads dropped to 1.17 kohm. That
change was reviewed in the same way, by hand calculation and single-device
runs, against the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The units run near their knee (0.176 V at slow_cold), so their current
       follows gate_on, which comes from two small devices. Its mismatch
       (18 to 22 mV sigma) moves full scale by about 2% from sample to
       sample, so a slow_cold chip 1 sigma low spans about 298 mV.
     - minor
     - None yet. A replica-biased gate_on or a unit with a lower knee is the
       next step; the dac_span row is judged without mismatch.
     - listed in signoff/pending (dac_span_mismatch)
   * - A large code step turns on up to 63 switches at once and lifts gate_on
       by 0.12 to 0.16 V for 1 to 2 ns, and the units' Cgd kicks the shared
       gate line, which recovers with about 50 ns.
     - minor
     - None yet. A larger decoupling capacitor on gate_on is the next step.
     - trim bench (the real search, sampled 40 ns after each step)
   * - The DAC gate line (3.85 pF on a 10 uA diode) reaches 1% only 285 to
       325 ns after ibias_dac starts, so decision 2 can see a DAC a few
       percent short at the slow corners.
     - minor
     - None yet.
     - trim bench, which starts from the supply ramp
   * - A 0.25 um switch finger needs 21 to 24 mV more Vsg than a wide one at
       the slow corners, so a code5 switch drawn as one wide finger puts a
       1.73 LSB step at mid code.
     - minor
     - Every switch is to be drawn as 0.25 um fingers, one a unit.
     - the drawn core (pending)
   * - At fast_cold the LSB is 14.7 mV with a flat reference and about
       17 mV with the bias block's ibias_dac, over the 14.3 mV cap.
     - minor
     - None yet. The trim rows are judged at the slow corners, where the LSB
       is 12.0 to 12.7 mV.
     - dac bench at fast_cold (span printed)

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed by reading its netlists and benches and
by simulating the link and the bias start-up at crossings of the ranges and at
the top of the sensitivity sweep. The findings below were then worked in the
same order: the corners and mismatch on the schematic first, then the drawn
core.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Fast transistors with wcs passives (ff, 1.32 V, 0 C): the reference
       runs, but bias_ok's comparator weighs 0.5 against 0.45 of the
       reference current and its node settles at 0.64 V, so mute never
       falls and the link gets 19 bit errors.
     - serious
     - The comparator weighs two copies of the same branch with a 20% margin.
     - signoff/crossings.toml (startup and calibrate rows at five crossing
       corners)
   * - At -15 dBm the lone zero of 1 0 1 is lost at tt and slow_hot: the
       slicer input reaches 650 mV and its falling edge crosses the decision
       level 0.6 to 0.7 UI late, and the slicer took more than a bit to
       come out of overload.
     - serious
     - Slicer with four times the tail current, 6.2 kohm loads and short
       mirrors; shown at every threshold setting in the design notes.
     - strong_signal row (link at -15 dBm, every corner; 2 bits at
       slow_cold on the hand-drawn core, listed); overload bench
   * - A trim made at one end of 0 to 85 C misses 12 mV at the other end in
       17 of 80 samples (worst 31.1 mV).
     - serious
     - Drift separated by mismatch group (make drift): the junction pair
       carries 11.9 of 12.6 mV per sigma. The pedestal sinks and stage 1 loads
       were mended; the junction drift is open after four attempts.
     - trim_other_end row (pending: 26 and 23 of 40)
   * - bias_ok rises on a 10 us ramp with the reference near zero, and on a
       10 ns ramp with outputs up to 6.6% off.
     - serious
     - Lag comparator on one branch and headroom probes on the junction
       feeds. The 10 ns ramp now holds within 1.8%; the 10 us ramp still
       rises 14 to 24% early, because every output follows the supply at
       about 55%/V. Open after three attempts.
     - bias_ok_settled row (pending), bias_ok_time row
   * - The Vbe/R loop in mt_bias has no stability bench, and it once
       oscillated. Its first loop-gain run gave 26 degrees.
     - serious
     - A zero in the compensation and a smaller second stage: 54.9 to 71.0
       degrees.
     - bias_loop_margin row (bias_loop bench, Middlebrook injection)
   * - The DAC span has 3% of margin at slow_cold with no mismatch run.
     - minor
     - Span raised and judged over 40 mismatch samples.
     - dac_span_mismatch row (40 samples at slow_cold and slow_hot, unit
       headroom printed beside each)
   * - mt_amp and mt_dac are written by a schematic writer, so the sources
       that carry the reasons for their sizes are not the schematics.
     - minor
     - The generator is gone; both are ordinary xschem schematics. The
       planted stage 1 swap patches the schematic and the layout script
       alike.
     - the schematics themselves; the stage1_inputs_swapped fault
   * - The drawn core keeps only 77% of the schematic's bandwidth, because
       the on steering switches sit in triode at mid code and hang each unit
       node's wiring on a trim node.
     - minor
     - Layout kept the fast nets short and apart; driving the switches in
       saturation is the next circuit step.
     - bandwidth row of signoff/mt_core.toml and of signoff/mirrortrim.toml
       on the extracted core

Review of the model and the calibration logic
---------------------------------------------

The model and the logic's own testbenches were reviewed in the same way, by
working cases through them: the model against the transistors at the levels
that both can run, and the logic through its sequences with a deliberate bug
for every check. The model's equations, fits and results are in the chain
model document (Chain model), and the logic's sequence is in the
datasheet's power-up and calibration sections.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model's parameters are only as current as the netlist they were
       fitted on. Parameters kept by hand would let a layout or schematic slip
       pass the model's rows while the transistors change.
     - serious
     - The model bench fits every parameter at its corner in every run, from
       the whole chain with the extracted core and its inner nets probed, and
       the committed parameter files are only what ``make model-params``
       wrote.
     - model_agreement and model_sensitivity rows (model bench at every
       corner), planted fault match_shunt_slip, which the sensitivity row
       catches
   * - A tanh has a softer knee than an NMOS pair, so a stage fitted over the
       whole ±300 mV sweep put the model's swing 6.9% high at tt.
     - minor
     - Each stage is fitted only over the inputs that the chain meets from
       no carrier up to -15 dBm (2.5% at tt).
     - model_agreement row, tests/test_fit.py
   * - The slicer's delay does not follow 1/V of overdrive; that law missed
       the slicer's measured delays by up to 20%, and the delay decides the
       late bits at the ends of the sweep.
     - minor
     - The slicer integrates its overdrive twice, fitted to the slicer's own
       steps from 4 to 100 mV (within 7%).
     - slicer deck of the model bench, tests/test_fit.py
   * - After a strong run of ones the transistors' stage 1 recovers with
       about 210 ps against the 140 ps of its .ac pole, so the model is about
       one threshold level too hopeful at -15 dBm.
     - minor
     - Kept as a stated limit: the model keeps the .ac pole that sets the
       small-signal bandwidth, and the default threshold is chosen on the
       transistors (level 3), not on the model (level 2).
     - the disagreement table of the chain model document; strong_signal
       row on transistors
   * - An unknown input that reaches an if statement is taken as false in RTL
       simulation, so a reset test of the RTL alone can pass logic whose
       gates go unknown.
     - serious
     - The reset test runs on the RTL and on a Yosys gate netlist of mt_cal
       with the kit's cell models, and counts both.
     - logic_reset row (reset bench)
   * - A testbench check that no bug can trip proves nothing.
     - serious
     - Every check of the logic testbench has a deliberate bug in
       tests/logic/mutants; 16 of the 17 are caught. The slicer read from the
       first synchroniser flop is missed, because the model has no
       metastability, and is listed as a miss.
     - ``make logic-mutants``, tests/logic/mutants/missed.txt
   * - The threshold step after a search that ends near code 0 would wrap
       round to the top of the range, and data would stick at 1.
     - serious
     - The step saturates at the code's ends.
     - logic_bench row (level cases near code 0), mutant threshold_wraps
   * - A reset during data must mute the LNA at once, before the restarted
       search changes the code.
     - serious
     - mute is set asynchronously by reset and the search restarts from mid
       code.
     - logic_bench row (reset during search and during data), mutants
       mute_not_reset and unmuted_during_search
   * - The reset synchroniser's removal check is the worst hold path at the
       fast corner.
     - minor
     - None needed at 50 MHz: it holds with the 5% derate and 0.1 ns of
       margin.
     - flow_hold row (flow bench)

Review of the whole chain at temperature and supply
---------------------------------------------------

The drawn core, the model, the logic's benches and the datasheet were then
reviewed by reading the netlists, the layout script and the pending list, and
by three kinds of run: the signoff run on a clean clone, a DC sweep of the bias
block's supply with the whole chain as its load, and the core's bandwidth deck
at slow_cold with parts of its extracted wiring taken out. A second reading of
the plan for the two searches followed, with no simulation. The rows below
are the findings that the two searches and the new reference cover. The
core's lost bandwidth, the layout script's router, the CI time and the demo's
output are open and are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The reference follows the supply. From 1.08 to 1.32 V at tt ibias_1
       rose 12.6%, the junction feed 15.7% and ibias_dac 7%, because MP3 and
       every output mirror were PMOS of L = 0.5 um whose drains took the
       whole supply change. On a 10 us ramp bias_ok then could not rise at
       1.05 V and still be within 5% at 1.32 V.
     - serious
     - Cascodes on the beta multiplier (MP3, MP4 and MN2) and on the copies
       to the diode loads. The junction feeds, which have no room for a
       cascode, take their gate line from a replica of the pumped feed whose
       drain a pair holds at the feed's own drain.
     - bias_supply_change row (bias_supply bench, every locked corner and
       every crossing), bias_ok_settled rows (startup bench)
   * - bias_ok's comparator node ok_x was not driven to a rail. Over 20
       mismatch samples at fast transistors, 1.32 V and 0 C with wcs
       passives it spread from 0.67 to 1.04 V against its inverter's
       threshold near 0.66 V, and 2 of 20 samples left bias_ok low, so mute
       never fell.
     - serious
     - Cascodes on both comparator devices lift ok_x to where the upper one
       leaves saturation, near the rail.
     - bias_ok_mismatch rows (bias_ok bench, 20 fixed-seed samples at
       fast_cold and at fast_wcs_high_cold)
   * - A trim made at one end of 0 to 85 C missed 12 mV at the other in 14
       and 10 of 40 samples. The junction pair's Vbe mismatch grows with
       absolute temperature and the amplifier's MOS offsets do not, and one
       flat DAC follows only one of the two laws.
     - serious
     - Two searches: the amplifier's code on the flat DAC with stage 1's
       inputs tied to the replica's bb_n, then the ratio of the replica's
       bias current to the pumped junction's, whose correction is VT ln of a
       ratio like the mismatch.
     - trim_other_end and trim_yield rows (trim bench, 40 samples at
       slow_cold and slow_hot, both codes held at the other end), done_time
       rows
   * - With the rounding unit on through the ratio search, the ratio code
       cancels that half LSB too, and it comes back 31% larger or smaller at
       the other end of the range when the rounding unit drops.
     - serious
     - The rounding unit drops before the ratio search, and the ratio has a
       half step of its own (ratio_round), on through its search.
     - logic_bench row and its deliberate bug
       rounding_unit_on_through_ratio_search (``make logic-mutants``)
   * - Steering the ratio symmetrically moves the pumped junction's bias,
       its bb pole and the bandwidth at the end codes, which a bench at the
       neutral code never sees.
     - serious
     - Only the replica's current is trimmed, over ln(Ir/Ip) of -0.42 to
       +0.42 (3 sigma of the pair's area mismatch), and the pumped feed's
       current is the same at every code.
     - the replica feed's headroom at code 63 and swing and bandwidth at
       codes 0 and 63, run once at slow_cold (design notes, section
       "Replica feed ratio trim")
   * - A trip sweep that starts a few steps before the trip solves a fresh
       operating point beside it, which failed at slow_hot before.
     - minor
     - Every trip sweep of the trim bench starts from a far end.
     - trim_yield, trim_other_end and residual_offset rows
   * - The extracted core kept 602.8 MHz at slow_cold against 782 MHz on the
       schematic, and the same lost bandwidth made the falling crossing after
       an overload late enough to lose a bit at -15 dBm at slow_cold.
       trim_p and trim_n carried 25.6 and 29.9 fF of wiring, and the DAC's
       unit nets hung on them through the on switches in triode.
     - serious
     - The core is drawn by hand with the trim nets inside their own
       amplifier columns, short mirror-symmetric fast nets and short unit
       lanes. The trim nets keep 16.2 and 16.3 fF against the plan's 10 fF,
       which stays open. The core keeps 732.9 MHz at slow_cold, but the link
       at -15 dBm still loses 2 bits there, so strong_signal stays open with
       the overload recovery as its cause.
     - bandwidth_drawn row (core_bandwidth bench, at least 660 MHz at every
       corner, signoff/mt_core.toml) and strong_signal row (link at -15 dBm)
   * - The layout script had grown a row placer and a trunk router (channel,
       trunks_over, nearest_trunk, riser), and the trunks carried the fast
       nets' wiring.
     - serious
     - layout/mt_core.tcl places the kit's devices and draws every wire
       where it runs, over a file of drawing primitives only.
     - the layout script, and DRC, LVS and the planted layout fault in
       signoff/mt_core.toml
   * - CI took 46.6 to 50.5 minutes on eight cores, over the 40 allowed, and
       the run times in the README were wall minutes.
     - serious
     - Every run prints its own CPU time, the README gives it a bench at a
       time, the crossings take two cores beside the receive chain, and the
       trim's sweeps and the start-up and calibrate transients are shorter,
       and mt_bias's feed arrays are fingered devices. The clean-clone run
       of commit c2782ac took 96.3 minutes, so CI is still over 40 minutes
       and stays open.
     - the CPU-time table in the README (``make run-times``)
   * - make demo printed every row on link.bit_errors at the demo's own
       sweep point, so a new user read the -30 and -15 dBm rows as met at
       -25 dBm.
     - minor
     - The demo prints only the -25 dBm run's own figures, and says first
       how long it takes.
     - make demo (tools/demo_figures.py and its tests)
