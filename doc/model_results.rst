Chain model
===========

The chain model (model/mt_chain.sv) is a real-number SystemVerilog model of
the receive chain, from the carrier at rf_in to data. It keeps the transistors'
polarity: a burst pulls bb_p down, so the envelope raises bb_n - bb_p, the
slicer input in_p - in_n goes positive and data = 1 means carrier. It runs
under Verilator 5 (``verilator --binary --timing``) and Icarus Verilog, and
takes every parameter from ``mt_chain_params.svh``. The model bench writes that
file at each corner from runs of the whole chain on transistors, and
``make model-params`` keeps a copy for each corner in model/params/. A run of
the model takes well under a second, so the sweeps below need only those files.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Type
     - Meaning
   * - carrier
     - input logic
     - OOK bit: 1 is a burst at pin_dbm, 0 is no carrier
   * - pin_dbm
     - input real
     - Available carrier power from the 50 ohm source, in dBm
   * - extra_offset_mv
     - input real
     - Offset added at the slicer input on top of the fitted chain offset, for offset sweeps
   * - code[5:0], round
     - input logic
     - Trim DAC code (100000 is mid) and rounding unit, as on mt_dac
   * - vin_mv
     - output real
     - Differential slicer input in_p - in_n, in mV
   * - data
     - output logic
     - Slicer output

Equations
---------

The model steps every 5 ps. Each pole is advanced by its exact step for an
input held over the step, so the step size only quantises the moment at which
the carrier changes.

.. code-block:: text

   P       = 10^(pin_dbm / 10) mW while carrier = 1, else 0
   E       = k2 P / (1 + P / Psat)
   env     rises toward E with tau_rise and falls toward E with tau_fall,
           never faster than the slew S
   VT      = k T / q at the corner's temperature
   vj      = 0 while tie = 1, else
             env + VT (dj + G_r ln((48 + ratio - ratio_round / 2) / (48 + r0)))
   v1      = pole f1 of  L1 tanh(A1 vj / L1) + Voff + Vamp
             + Vstep (code - 31.5) + round Vround
   vin_mv  = pole f2 of  L2 tanh(A2 v1 / L2)  +  extra_offset_mv
   slicer  while vin_mv - Vtrip has the sign opposite to the decision, the
           overdrive is integrated twice; the decision flips when the double
           integral reaches Q, and data follows Tdelay later

For a step of overdrive V the slicer answers after Tdelay + sqrt(2 Q / V). This
is how gain stages that act as integrators behave, and it follows the slicer's
measured delay from 4 to 100 mV within 7% at every corner (the 1 / V law of a
single integrator missed by up to 20% at tt). The DAC term follows the array, which steers
2 code - 63 units between trim_p and trim_n, so mid code already steers one
unit (half a step) toward trim_p. The rounding unit adds one unit on trim_n,
so Vround is negative. Voff is the chain's offset at stage 1's output, with
stage 2's input offset folded in, so that the model's slicer input at mid code
equals the transistors'.

The two offsets that calibration follows enter where the circuit has them. The
junction pair's offset dj (ln of its area ratio) and the ratio trim add at the
detector's output as VT times the ln of a current ratio, so both scale with
absolute temperature; the amplifier's offset Vamp and the DAC step add at stage
1's output and are flat. tie takes the junctions off stage 1's input, as the
series switch and the shunt to bb_n do in mt_amp. r0 is the ratio code at which
the replica runs at the pumped feed's current (the static code block's default,
25). The replica feed in mt_bias runs at 48 + ratio units (47 fixed units, two
half units and the code's binary groups) against the pumped feed's 73, so the
ratio is linear in the code and its ln step runs from 1/48 at code 0 to 1/111
at code 63, over ln(Ir / Ip) of -0.42 to +0.42; the ratio's rounding unit takes
half a unit off the replica. G_r is the share of VT ln(Ir / Ip) that
reaches bb_n - bb_p.

Hand-over from the block runs
-----------------------------

The model bench (bench ``model``, ``python3 -m mtmeas.model``) simulates the
whole chain with the extracted core, mt_bias and mt_slicer through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and probes its inner nets (bb_p, bb_n,
the core's trim_p and trim_n, out_p and out_n). Three decks give every
parameter. The carrier deck runs as two decks that make up one record: the
-25 dBm burst up to the quiet before the -30 dBm burst, and the -30 and -20 dBm
steps from an operating point of their own, placed back in the record's time
where the chain is quiet. Both run beside the static and slicer decks, so the
bench has at most three ngspice processes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Source
   * - k2, Psat
     - Carrier deck: bursts at -25, -30 and -20 dBm through the whole chain at
       mid code with the rounding unit off, trap with a 1 ps maximum step. bb_n - bb_p on
       each level, less the no-carrier level, is fitted to
       k2 P / (1 + P / Psat) on a log scale.
   * - tau_rise, tau_fall
     - Carrier deck: the 10% to 90% times of the -25 dBm burst's edges on
       bb_n - bb_p, with the 60 GHz ripple averaged over one carrier period,
       divided by ln 9.
   * - S
     - Carrier deck: the steepest fall of bb_n - bb_p over one carrier period
       after the -20 dBm burst, where the feed slews bb_p back.
   * - A1, L1
     - Static deck: .dc of a source in series with the pumped emitter (as in
       the bandwidth testbench), trim_p - trim_n against bb_n - bb_p.
   * - A2, L2
     - Static deck: out_p - out_n against trim_p - trim_n, from the same sweep
       and from a .dc of a current between stage 1's load nodes (as in the
       trim bench).
   * - f1, f2
     - Static deck: .ac from the pumped emitter, the -3 dB frequencies of
       (trim_p - trim_n) / (bb_n - bb_p) and of (out_p - out_n) / (trim_p - trim_n).
   * - Vstep, Vround
     - Static deck: trim_p - trim_n at codes 0 and 63 (Vstep is their
       difference over 63), and at mid code with the rounding unit on.
   * - G_r
     - Static deck: bb_n - bb_p at ratio codes 0 and 63 with the DAC at mid
       code, divided by VT at the run's temperature and by ln(111 / 48).
   * - Voff
     - Static deck: trim_p - trim_n at mid code, less half a step and less
       stage 1's fitted output at the no-carrier bb level, plus stage 2's
       fitted input offset.
   * - Vtrip
     - Static deck: the out_p - out_n at which data passes vdd/2, from a
       current sweep across the trip point at 0.2 uA steps.
   * - Tdelay, Q
     - Slicer deck: mt_slicer alone, fed through 2 kohm a side and biased from
       a bench reference, steps from 150 mV on the far side to 4, 10, 25 and
       100 mV past its trip point, both ways. The delay from the crossing at
       its input pins to data at vdd/2 is fitted to Tdelay + K / sqrt(V), and
       Q = K^2 / 2.

A tanh has a softer knee than the NMOS pairs, so each stage is fitted only over
the inputs that the chain meets between no carrier and -15 dBm: stage 1 from
-20 mV up to the envelope that the detector fit gives at -15 dBm (at least
60 mV), and stage 2 from -150 mV (the DAC and the threshold step take stage 1's
output that low) up to what stage 1 then gives. Fitted up to 300 mV of
envelope instead, the same stages put the model's swing 6.9% above the
transistors' at tt rather than 2.5% (the same tt run, refitted outside the
bench).

The bench then writes mt_chain_params.svh in its run folder, builds the model
with rtl/mt_cal.sv around it (model/mt_chain_bench.sv) and runs it. The
model's swing comes from a burst at pin_dbm with the code held at mid code and
the rounding unit off, and the transistors' swing from the -25 dBm burst of the
carrier deck. Both are measured by the swing testbench's own measurement
(mtmeas.swing), which skips 2 ns after each edge. The carrier deck keeps its
windows to 0.5 ns to stay short, and its swing is within 0.1 mV of the swing
testbench's at every corner (451.8 against 451.9 mV at tt, swing in the CI run
of commit cc5c2d0).
For model.sensitivity_dbm, rtl/mt_cal.sv first calibrates the model at the
link testbench's level_strap (level 3), and the model then receives the first
32 bits of PRBS7 at 622 Mb/s at each level from -35 to -15 dBm. Bits are
counted by the link's own bit counter with its latency search. When the model
loses bits at -15 dBm itself, the bench prints -14, which fails the row.

Parameters at each corner
-------------------------

These come from ``make model-params``, which runs ``signoff sim
signoff/mirrortrim.toml model --corner CORNER`` at each corner (the parameters
committed at 9a4732f).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - k2 (mV/uW)
     - 18.87
     - 14.97
     - 10.63
     - 18.80
   * - Psat (uW)
     - 12.05
     - 15.47
     - 26.41
     - 9.93
   * - bb_n - bb_p at -30 / -25 / -20 dBm (mV)
     - 17.7 / 46.0 / 104.1
     - 14.1 / 39.3 / 91.0
     - 10.2 / 30.2 / 77.0
     - 17.6 / 43.2 / 95.2
   * - tau_rise / tau_fall (ps)
     - 113 / 132
     - 144 / 161
     - 135 / 137
     - 82 / 115
   * - S (mV/ps)
     - 0.478
     - 0.374
     - 0.456
     - 0.465
   * - A1, L1 (mV)
     - 3.09, 712
     - 2.88, 526
     - 3.04, 706
     - 3.15, 717
   * - f1 (MHz)
     - 1132
     - 931
     - 1058
     - 1226
   * - A2, L2 (mV)
     - 3.67, 874
     - 3.48, 656
     - 3.43, 966
     - 3.69, 880
   * - f2 (MHz)
     - 2322
     - 2007
     - 2034
     - 2579
   * - Stage 1, stage 2 fit error (mV rms)
     - 0.41, 9.5
     - 0.55, 8.1
     - 0.13, 7.7
     - 0.20, 6.4
   * - Voff (mV)
     - 0.63
     - 0.56
     - 0.68
     - 0.41
   * - Vstep, Vround (mV)
     - 4.002, -1.997
     - 3.857, -1.925
     - 3.933, -1.957
     - 4.115, -2.063
   * - Vtrip (mV)
     - 1.21
     - 4.42
     - 5.94
     - -1.79
   * - Tdelay (ps), Q (mV ps2)
     - 257, 2.33e+06
     - 196, 4.83e+06
     - 236, 5.73e+06
     - 234, 1.54e+06
   * - G_r
     - 1.071
     - 1.059
     - 1.079
     - 1.060
   * - Code, ratio held by mt_cal in the model, level 3
     - 25, 26
     - 26, 24
     - 26, 24
     - 25, 26

The detector bench, with a stand-in for stage 1's input, gave 46.8 mV at tt and
28.4 mV at slow_hot at -25 dBm in an earlier run. In the whole chain the
envelope is now 46.0 and 30.2 mV.

Agreement with the transistors
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Transistors' swing at -25 dBm (mV)
     - 455.4
     - 338.2
     - 296.9
     - 444.6
   * - Model's swing at -25 dBm (mV)
     - 469.3
     - 345.7
     - 300.2
     - 461.9
   * - swing_error_pct
     - 3.04
     - 2.19
     - 1.10
     - 3.88
   * - sensitivity_dbm (level 3)
     - -33
     - -31
     - -30
     - -33
   * - Envelope-to-slicer bandwidth of the transistors, static deck (MHz)
     - 769
     - 636
     - 734
     - 837
   * - CPU seconds of the bench command, ngspice and Verilator included
     - 582
     - 543
     - 482
     - 631

The model_agreement row holds the model's swing within 10% of the transistors'
at every corner, and the model_sensitivity row holds the model error-free from
-25 dBm up to -15 dBm at the default threshold. Both are met at every corner.
The bench took 482 to 631 CPU seconds a corner and 4 to 6 minutes of wall time
in these runs, and the carrier record's two decks, which run side by side,
take nearly all of it (about 2.5 and 4 minutes of wall time at tt). The record
is only 8.6 ns long. Run as one deck, the record gave the same fits within
0.3% (tt and slow_hot, ``signoff sim signoff/mirrortrim.toml model --corner
tt,slow_hot`` on an earlier core: swing_error_pct 2.576 and 2.443 against
2.572 and 2.439).

Sensitivity sweep
-----------------

``make sensitivity`` writes doc/sensitivity.csv. At each corner and threshold
level, rtl/mt_cal.sv calibrates the model, and the model then receives 32
PRBS7 bits at each level from -35 to -15 dBm. Each cell gives the lowest level
in dBm from which the model is error-free up to -15 dBm ("none" where it loses
bits at -15 dBm), then the bits lost at -25 and at -15 dBm. The table is from
``make sensitivity`` at commit 9a4732f with the parameters above.

.. list-table::
   :header-rows: 1

   * - Threshold (level)
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - 0 LSB (0)
     - none; 5 / 5
     - none; 19 / 19
     - none; 9 / 9
     - none; 9 / 9
   * - 2 LSB (1)
     - -35; 0 / 0
     - none; 0 / 5
     - none; 0 / 1
     - -35; 0 / 0
   * - 4 LSB (2)
     - -34; 0 / 0
     - -33; 0 / 0
     - -32; 0 / 0
     - -35; 0 / 0
   * - 6 LSB (3, default)
     - -33; 0 / 0
     - -31; 0 / 0
     - -30; 0 / 0
     - -33; 0 / 0

Level 2 is the lowest threshold at which the model is error-free at both
-25 and -15 dBm at every corner. At level 1 the model loses the lone zero after
a run of ones at -15 dBm at the slow corners (5 bits at slow_cold, 1 at
slow_hot), and at level 0 the decision sits on the no-carrier level, so the
zeros are decided by the calibration residual alone and bits are lost at most
levels. At level 3, the default, the model is error-free from -30 dBm up at
slow_hot, from -31 dBm up at slow_cold and from -33 dBm up at tt and fast_cold. The default threshold is set
on the transistors, which need more than the model at -15 dBm (next section),
so it stays at level 3.

Calibration over swept offsets
------------------------------

``make calibration`` writes doc/calibration.csv. The model is calibrated by
rtl/mt_cal.sv at level 0 at one end of 0 to 85 C, and the two codes it holds
are then applied at the other end with the same offsets, in both directions
(slow_cold to slow_hot and back). The offsets form a grid of 13 amplifier
offsets at stage 1's output and 13 junction offsets (ln of the pair's area
ratio), each reaching a fifth past its search's reach on both sides. The
residual is the decision offset at the held codes (vin_mv less Vtrip). A point
whose DAC code or ratio code ends at 0 or 63 is out of range. The table is from
``make calibration`` at commit 9a4732f.

.. list-table::
   :header-rows: 1

   * - Trimmed at, held at
     - In range
     - Amplifier offsets in range (mV)
     - Worst residual where trimmed (mV)
     - Worst residual at the other end (mV)
   * - slow_cold, slow_hot
     - 87 of 169
     - -97.8 to 96.6
     - 2.16
     - -12.90
   * - slow_hot, slow_cold
     - 86 of 169
     - -99.8 to 98.4
     - 3.20
     - 11.89

Every junction offset of the grid inside the ratio's reach (-0.44 to +0.45)
is in range, and the codes held run from 7 to 57 and the ratios from 1 to 62.
Where it was trimmed, the residual stays within 3.2 mV. At the other end it
grows with the amplifier offset, because the DAC step at stage 1's output is
2% larger at slow_hot (3.933 mV) than at slow_cold (3.857 mV), so a code 25
steps from mid code moves by about 1.9 mV at stage 1's output, or 6.5 mV at
the slicer input. One point of the 173 in range misses 12 mV at the other
end: -12.90 mV, trimmed at slow_cold with an amplifier offset of 96.6 mV and a
junction offset of 0.355 (codes 7 and 3), both near the ends of their
searches' reach. With the amplifier offset within 60 mV the worst residual at
the other end is 8.95 mV. The trim rows measure the same thing on
transistors over 40 mismatch samples.

Where the model and the transistors disagree
--------------------------------------------

On transistors the link testbench (extracted core, level 3) is error-free at
-25 dBm at every corner, loses 1 bit at -15 dBm at slow_cold (strong_signal
row) and is error-free at -30 dBm at slow_hot (weak_signal, a stretch row),
all in the CI run of commit cc5c2d0. The design notes add the other threshold
levels at -15 dBm, which were run on the core before the DAC reference's
mirrors changed. The model's figures
are from the sweep above.

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors (bits lost)
     - Model (bits lost)
   * - -25 dBm, level 3, every corner
     - 0
     - 0
   * - -15 dBm, level 3, slow_cold
     - 1
     - 0
   * - -30 dBm, level 3, slow_hot
     - 0
     - 0
   * - -15 dBm, level 2, slow_cold
     - 5
     - 0
   * - -15 dBm, level 1, tt / slow_hot
     - 5 / 5
     - 0 / 1
   * - -25 dBm, level 0, tt
     - 19
     - 5

Both agree at the specification's -25 dBm. At -15 dBm the model is about one
threshold level too hopeful. The transistors' chain is late on the falling
edge after a run of ones: on the overload bench the slicer input crosses the
decision level 0.67 UI after the bit boundary on a falling edge and 0.05 UI
after it on a rising one (tt, -15 dBm, from the design notes), a difference of
0.62 UI. In the model the falling data edge comes 0.52 UI after the rising one
at tt and -15 dBm (level 3, from the pattern's data edges, so the slicer's
delay is counted on both edges alike). We put most of the gap down to stage
1's recovery. At the end of the -20 dBm burst in the carrier deck (tt), stage 1's output on
transistors falls from 79.9 to 49.9 mV in 100 ps once bb has settled, a time
constant of about 210 ps, while the model's stage 1 recovers with the 140 ps of
its .ac pole. The detector's own fall is in the model through its slew S. In a
trial outside the bench, on the parameters of commit 2af1d35 (before the DAC
reference's mirrors changed) with f1 set at each corner to that recovery rate
(749, 582, 691 and 846 MHz), the model loses 5
bits at -15 dBm at level 2 and slow_cold and 5 at level 1 and slow_hot, as the
transistors do, but still none at level 3 and slow_cold or at level 1 and tt.
The bench keeps the .ac pole, which sets the chain's small-signal bandwidth.

At slow_hot and level 3, -30 dBm is the lowest level at which the model is
still error-free, and the transistors are error-free there too. The ones
then sit about 27 mV above the decision level at the slicer input (102 mV of
swing against 6 LSB of 12.4 mV), so the slicer answers late and a few millivolts decide
the bit. The model has no noise and no mismatch, its detector fit is within 4%
of the three fitted levels, and its residual comes from its own search, so it
cannot place that edge closer than about 1 dB. At
level 0 both lose bits. The count depends on the calibration residual, which
the model does not share with the transistors.

Where the model stops
---------------------

The model leaves out what the equations above do not name. In particular:

* It has no noise, no mismatch and no supply or temperature change within a
  run. Offsets enter only through extra_offset_mv, and the slicer has no
  hysteresis.
* Bias start-up and the supply ramp are not modelled. The testbench raises
  bias_ok 120 ns after reset release (the transistors take 98 to 151 ns).
* The stages recover from overload at their small-signal poles, so a falling
  edge after a strong run comes early (previous section).
* The tanh fits hold from no carrier up to -15 dBm. Above that the stages
  limit more sharply than a tanh.
* The detector fit is within 4% of the envelope at -30, -25 and -20 dBm and
  follows the square law below -30 dBm.
* The model switches the carrier within one 5 ps step, while the transistor
  testbenches ramp the envelope over 80 ps. The fitted rise time includes that
  ramp.
* The slicer's law is fitted from 4 to 100 mV. At 2 mV it gives 1.5 to
  2.6 ns, close to the slicer bench's 1.3 to 2.6 ns.
* The DAC is linear with one step. Its mid-code error on transistors is under
  0.06 mV at every corner, but mismatch DNL is not modelled.
* Common mode is not modelled. The stage fits are made with the common mode
  that the envelope itself moves (bb_p pulled down), as in the chain.

Planted fault
-------------

tests/faults/match_shunt_slip.patch writes the pumped side's shunt MIM in
the match of mt_frontend with l=11.6u for 1.16u, about ten times its
capacitance. The match detunes, and in the model bench the envelope at -25 dBm
falls from 47.0 to 0.42 mV (tt), the fitted k2 from 19.3 to 0.137 mV/uW, and
the model loses bits even at -15 dBm, so model_sensitivity fails (the bench
prints -14). model_agreement still holds (0.5%), because the model follows the
broken chain and both swings are 4.5 mV. The fault's entry in
signoff/benches/model.toml reruns the row at every corner. It was checked once,
at tt, by ``signoff sim signoff/mirrortrim.toml model --corner tt`` in a copy of
the repository at commit 7737cc5 with the patch applied; without the patch the
row holds at every corner (table above).
