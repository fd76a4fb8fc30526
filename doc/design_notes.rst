Design notes
============

These notes keep the first block runs that set the design, and every design
failure met on the way with its cause and fix. Every figure names its bench and
corner; the command is ``signoff sim signoff/mirrortrim.toml BENCH --corner
CORNER`` unless a line says otherwise, and every figure is from the schematic
with estimated wire loads.

First block runs
----------------

Detector envelope
~~~~~~~~~~~~~~~~~

The detector bench drives mt_frontend and mt_detector from a 50 ohm source
with 3 ns bursts at -30, -25 and -20 dBm, feeds the junctions from a kit PMOS
mirror and loads bb with a stand-in of stage 1's input (about 45 to 50 fF a
side). env_mv is bb_n - bb_p, carrier on less carrier off.

.. list-table::
   :header-rows: 1

   * - Corner
     - env_30_mv
     - env_mv (-25 dBm)
     - env_20_mv
     - rise / fall (ps)
     - bb pole (GHz)
   * - slow_hot
     - 9.9
     - 28.4
     - 72.0
     - 153 / 189
     - 2.27
   * - slow_cold
     - 12.8
     - 34.5
     - 82.1
     - 129 / 168
     - 2.75
   * - tt
     - 17.9
     - 46.8
     - 107.4
     - 170 / 178
     - 2.78
   * - fast_cold
     - 19.3
     - 47.7
     - 104.7
     - 119 / 163
     - 3.17

The slow_hot envelope of 28.4 mV is more than twice the 12 mV budget, so the
amplifier was set for a gain of about 8 at slow_hot rather than 12.5. The
detector_match bench gives S11 of -11.9 to -13.0 dB at 60 GHz at the typical
and slow corners. At fast_cold the match moves to about 64 GHz and S11 is only
-3.8 dB; the envelope is still the largest of all corners there, so we have
left it. The square-law fit k2 P / (1 + P / Psat) gives k2 = 10.3 mV/uW and
Psat = 23.4 uW at slow_hot, and k2 = 18.8 mV/uW and Psat = 13.2 uW at tt.

Amplifier DC transfer and AC response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

amp_dc sweeps a source in series with the pumped emitter of an npn13G2
stand-in at 50 uA, with the DAC at mid code. amp_ac runs .ac over the same
chain with the real loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - slow_hot
   * - Chain gain (amp_dc)
     - 8.01
     - 7.94
   * - Stage 1 tanh fit: gain, limit (mV)
     - 2.71, 423
     - 2.67, 496
   * - Stage 2 tanh fit: gain, limit (mV)
     - 2.95, 469
     - 2.98, 621
   * - Tail 1 / tail 2 (V)
     - 0.255 / 0.213
     - 0.201 / 0.188
   * - Stage 1 / stage 2 load drop (V)
     - 0.305 / 0.215
     - 0.365 / 0.281
   * - Bandwidth (amp_ac, MHz)
     - 711
     - 720
   * - Poles bb / stage 1 / stage 2 (amp_ac, MHz)
     - 2018 / 1239 / 2132
     - 1611 / 1390 / 2219

DAC span and unit headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~

dacblock drives mt_amp and mt_dac through kit buffers at codes 0, 32 and 63,
with a stand-in reference for ibias_dac whose I R is flat.

.. list-table::
   :header-rows: 1

   * - Corner
     - span_mv (up / down)
     - headroom_mv
     - LSB near mid code (mV)
   * - slow_cold
     - 332.9 / 344.5
     - 242.3
     - 12.0 to 12.7
   * - slow_hot
     - 353.7 / 365.1
     - 301.3
     - 12.0 to 12.6

Integration step
~~~~~~~~~~~~~~~~

The swing deck integrates the whole chain with trap. At tt it gives 396.11 mV
with a 1 ps maximum step and 395.01 mV with 0.5 ps (``--at
max_step=0.5e-12``), 0.28% apart, so 1 ps is fine enough. The link deck cannot
afford a fixed 1 ps over its microsecond of power-up and calibration, so it
runs with trtol = 0.4 and a 500 ps maximum step; the carrier's own LTE then
holds the step under 1 ps, and the post step prints the largest step taken
with the carrier fully on (carrier_step_ps, 0.81 to 0.91 ps at the four
corners).

Crossing of the ranges
~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once at fast process, 85 C and 1.08 V
(``--corner fast_cold --at temp=85 --at vdd=1.08``). Every block still works
there: startup settles in 44 ns on the 10 ns ramp with bias_ok at 62 ns and
ibias_p at 68 uA, detector gives 41.0 mV, slicer resolves 2 mV in 4.2 ns,
amp_ac has 895 MHz, and dacblock spans 366 mV with 381 mV of unit headroom.
The passives-against-transistors crossings (slow transistors with fast
resistors and capacitors, and the reverse) have not been run.

Failures and fixes
------------------

Stage 1 pole held down by the DAC
   The first amplifier cut reached only 419 MHz (amp_ac, slow_hot) against
   600 MHz, with stage 1's pole near 600 MHz. Every DAC unit's drain reached a
   trim node through a switch in triode, about 90 fF a node. The switches now
   take their "on" gate level from a bias rail, so the on switch is a cascode,
   and the units carry 2.5 uA so the loads could drop to 1.17 kohm. The same
   bench then gave 720 MHz.

Load drop against headroom over temperature
   With the tail from the beta multiplier, whose I R grows about 1.3 times
   from 0 to 85 C, and the DAC's I R flat, no single load drop kept 0.22 V
   across the DAC units at slow_cold and stage 2's tail at 0.15 V at slow_hot.
   Two 110 uA pedestal sinks mirrored from ibias_dac now share the loads, so
   part of the drop follows the DAC. The plan's 0.30 V drop budget was replaced
   by the need it protected: stage 2's tail is 0.188 V at slow_hot (amp_dc).

Units in triode at slow_cold
   A long-L diode for the switch bias rail left 88 mV across the units and
   cut the span to 191 mV (dacblock, slow_cold). A short-L diode that tracks
   the switch replaced it.

Span spread over corners
   The span first ran from 343 to 496 mV over the corners because the unit
   Vds moved from 0.13 to 0.26 V. The new switch bias fixed most of it, and a
   longer bench mirror the rest.

Detector network tuned off centre
   An early tuning of mt_frontend peaked at 58.5 GHz at tt, and trap at 1 ps
   reads the network about 1% fast, so the 1 ps and 0.5 ps runs of the
   detector bench differed by 4.5%. Re-centring the network on 60 GHz brought
   the difference to 0.07% (46.79 against 46.76 mV at tt, ``--at
   tmax=0.5e-12``).

bias_ok glitch on a fast ramp
   The first bias_ok rose for a moment during the 10 ns ramp, because the
   supply coupled through the inverter gates and a well junction onto the
   comparator node (startup, tt). A pull-down held by the start-up node and
   two small decoupling capacitors fixed it.

Vbe/R loop slow, then oscillating
   The CTAT share of ibias_dac first slewed 1 uA into 0.6 pF (315 ns), and
   more collector current made it oscillate. A 4:1 mirror that lowers the
   second stage's gain, a larger compensation capacitor to vss and a
   pre-charge of that capacitor during start-up fixed both (startup, all
   corners).

Slicer that missed -2 mV
   The slicer's third stage had a systematic offset larger than 2 mV, so a
   -2 mV step never resolved (slicer, tt). Longer mirrors in that stage and
   25 kohm loads fixed it, and the bench now steps around the trip point that
   a .dc sweep finds in the same run.

Trim held across temperature
   The DAC's volts now stay put from 0 to 85 C, because ibias_dac carries a
   Vbe/R share whose slope cancels the beta multiplier's. The chain's own
   offset still moves, and not in proportion to the correction: samples with
   under 1 mV of offset drift by up to 6.6 mV. We expect parts that drift
   differently (load-resistor mismatch with the tail's I R, which grows about
   1.3 times, junction mismatch with absolute temperature, threshold mismatch
   not at all), but the sources have not been separated by simulation. In the trim bench (signoff run, 40 samples at slow_cold
   and 40 at slow_hot) every sample trims to within 12 mV at its own
   temperature (worst 5.3 mV), but with the code held and the temperature moved to the
   other end of the range 17 of 80 samples miss 12 mV, the worst at 31.1 mV.
   No single DAC scaling follows offsets that drift in different ways, so
   this stays open: a search repeated when the temperature moves, or smaller
   drifting parts, is the next step.

Trim sweeps that lost convergence
   The trim bench first found each trip point with a coarse .dc sweep and
   then a fine one around the trip. The fine sweep had to solve a fresh
   operating point right beside the slicer's trip, and at slow_hot two of 40
   samples failed there, with ngspice naming the detector junction. One
   sweep a case from -80 uA to 80 uA in 0.25 uA steps now crosses the trip
   by continuation. That still lost one sample of 40 at slow_hot (sample 29,
   at +1 uA), so a session that fails is run again on a 0.2 uA grid, which
   measured that sample (residual 5.3 mV). The first attempt's log is kept
   beside the second.

Start-up bench loads lighter than the consumers
   The first startup bench loaded mt_bias with stand-ins: small diodes for the
   amplifier and slicer tails and one PMOS diode for the DAC, which left out
   the DAC's 64 unit gates and its reference capacitor. With the whole chain
   as its load, read through a 0 V source in each bias line, settle_ns rose
   from 48.4 to 90.6 ns at tt and from 82.3 to 134.4 ns at slow_cold, and
   bias_ok now rises with the worst output 6.6% off at slow_cold even on the
   10 ns ramp. The 10 us ramp at slow_cold also stopped with "timestep too
   small" in the Vbe/R loop's junction at 4 ns steps, and runs at 1 ns steps.

Measures that ran the transient twice
   With .meas lines in the netlist, ngspice in batch mode ran the whole
   transient a second time after the control section, which doubled the
   calibrate deck's run time. The decks now take their measures in the control
   section, with .csparam for the parameters.
