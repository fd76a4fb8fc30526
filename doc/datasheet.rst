mirrortrim datasheet
====================

mirrortrim is the receive back end of a short-range 60 GHz on-off-keying link,
built on IHP SG13G2 at 1.2 V. It sits behind the LNA and turns a matched
60 GHz carrier of -25 dBm into error-free 622 Mb/s CMOS data (data = 1 means
carrier) at 1.08 to 1.32 V and 0 to 85 C. The carrier is rectified in a biased
npn13G2 base-emitter junction and compared with an identical unpumped replica,
two resistively loaded NMOS pairs amplify the difference, and a continuous-time
limiting slicer drives CMOS levels. At power-up the calibration logic mt_cal
mutes the LNA, waits for the bias, trims the chain's offset with a 6-bit PMOS
current-steering DAC, adds a threshold step, raises done and releases mute. The
IP is delivered as the analog block mirrortrim and the logic block mt_cal,
which a chip connects as the pin tables show.

Pins
----

mirrortrim, the analog block:

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - rf_in
     - input
     - 60 GHz, 50 ohm source, -35 to -15 dBm available
     - OOK carrier from the LNA. The input network is DC-blocked by a
       cap_cmim, so rf_in needs no bias.
   * - data
     - output
     - CMOS, vss to vdd
     - Received data, 1 for carrier. Characterised driving one kit buffer
       and one sg13g2_dfrbp_1 flip-flop. It also feeds the slicer input of
       mt_cal.
   * - bias_ok
     - output
     - CMOS
     - High once the bias reference runs and the junction feeds have
       headroom. Goes to mt_cal.
   * - code5 to code0
     - input
     - CMOS
     - Trim DAC code from mt_cal, code5 the most significant bit.
   * - round
     - input
     - CMOS
     - Rounding unit of the DAC, one whole unit (half an LSB), on during the
       amplifier search.
   * - tie
     - input
     - CMOS
     - High ties both inputs of stage 1 to the replica's bb_n, so the
       amplifier search sees the amplifier's offset alone. Low in operation.
   * - ratio5 to ratio0
     - input
     - CMOS
     - Ratio code of the replica junction's bias current, ratio5 the most
       significant bit. The replica carries (48 + code) / 73 of the pumped
       junction's current, 0.66 to 1.52 times; code 25 is a ratio of 1.
   * - ratio_round
     - input
     - CMOS
     - Half a ratio step off the replica's current, on during the ratio
       search.
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Analog supply.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.

mt_cal, the calibration logic (SystemVerilog):

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - input
     - CMOS, 50 MHz
     - Calibration clock. Every time below is counted in its cycles.
   * - rst_n
     - input
     - CMOS, active low
     - Asserts at once and releases through a two-flop synchroniser. A
       reset at any time restarts the sequence with mute high.
   * - bias_ok
     - input
     - CMOS
     - From mirrortrim, synchronised in two flops.
   * - slicer
     - input
     - CMOS
     - From mirrortrim's data pin, synchronised in two flops.
   * - level[1:0]
     - input
     - CMOS strap
     - Threshold step after the search: 0, 2, 4 or 6 LSB toward data = 0.
   * - mute
     - output
     - CMOS
     - High from reset until the code is held. Disables the LNA, so no
       carrier reaches rf_in while the chain is trimmed.
   * - done
     - output
     - CMOS
     - High once the code is held.
   * - code[5:0]
     - output
     - CMOS
     - Trim code to mirrortrim; 100000 during reset.
   * - round
     - output
     - CMOS
     - Rounding unit to mirrortrim; high from reset through the amplifier
       search.
   * - tie
     - output
     - CMOS
     - Input tie to mirrortrim; high from reset through the amplifier search.
   * - ratio[5:0]
     - output
     - CMOS
     - Ratio code to mirrortrim; 100000 during reset.
   * - ratio_round
     - output
     - CMOS
     - Half ratio step to mirrortrim; high from reset until done.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd (and the logic's supply)
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Calibration clock
     - 50 MHz
   * - Input carrier
     - 60 GHz OOK at 622 Mb/s, -25 dBm available for the specification's
       rows, swept from -35 to -15 dBm by the model
   * - Supply ramp in the benches
     - 10 ns and 10 us, with rst_n released at the end of the ramp

The signoff corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C),
slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, 0 C), with worst-case
passives and HBTs at the slow corners and best-case at fast_cold. Five more
crossings of process, supply, temperature and passives are run for start-up
and calibration alone.

Bias and power-up
-----------------

mt_bias is a beta multiplier on rppd with a start-up circuit, so every I R
product in the chain tracks the reference. It feeds the two junctions (50 uA
each), both amplifier tails, the slicer and the DAC, whose current carries a
Vbe/R share that keeps the DAC's volts flat over temperature. The beta
multiplier and its copies to the diode loads are cascoded, and the junction
feeds, which have no room for a cascode, take their gate line from a replica
of the pumped feed whose drain is held at the feed's own, so every output
stays within 3% from 1.08 to 1.32 V (the bias_supply_change row). The replica
junction's feed carries the pumped feed's current times the trimmed ratio.
bias_ok is the AND of a cascoded lag comparator on the reference and headroom
checks on the junction feeds and the cascoded copies.

The power-up sequence is:

1. The supply ramps with rst_n low. mute and tie are high, done is low, the
   code and the ratio are 100000, and both rounding units are on.
2. rst_n is released. The reset synchroniser takes 2 cycles (40 ns).
3. mt_cal waits for bias_ok, which passes two more flops (the project's
   limit is 200 ns after reset release on a 10 ns ramp).
4. The chain settles for 2 cycles with the inputs tied.
5. The amplifier search decides one bit every 2 cycles, most significant
   first, on the trim DAC. The slicer is sampled one cycle (20 ns) after each
   code change, and a high slicer clears the trial bit.
6. The rounding unit and tie drop, and the chain settles for 4 cycles.
7. The ratio search decides six bits the same way on the ratio code, with
   ratio_round on.
8. In one more cycle ratio_round drops, the threshold step is subtracted
   from the code, done rises and mute falls.

We search the amplifier first with the inputs tied because its offset comes
from MOS devices and the DAC's volts are flat over temperature, while the
junction pair's offset is VT ln of an area ratio and grows with absolute
temperature. The ratio trim shifts the pair's Vbe difference by VT ln of a
current ratio, the same law, so a trim made cold holds hot.

.. list-table:: Calibration timing at 50 MHz
   :header-rows: 1

   * - Step
     - Cycles
     - Time
   * - Reset release synchroniser
     - 2
     - 40 ns
   * - bias_ok, at most 200 ns after reset release
     - up to 10
     - up to 200 ns
   * - Chain settle, inputs tied
     - 2
     - 40 ns
   * - Six amplifier decisions
     - 12
     - 240 ns
   * - tie released, chain settle
     - 4
     - 80 ns
   * - Six ratio decisions
     - 12
     - 240 ns
   * - Apply, done, unmute
     - 1
     - 20 ns
   * - Worst total
     - 43
     - 860 ns plus the bias_ok synchroniser

With bias_ok at 200 ns the RTL test sees done 885 ns after reset release.
The specification's limit is done within 1000 ns of reset release, bias
start-up included. The calibrate bench gives 776.0 to 836.1 ns at the locked
corners and 776.1 to 836.0 ns at the crossings, with bias_ok 102.4 to
162.5 ns and 100.1 to 155.7 ns after reset release (calibrate, clean-clone
CI run of commit c2782ac, hand-drawn core). On a slow supply ramp (10 us)
bias_ok rises with every bias output within 3.25 to 4.07% of its final value
at the locked corners and 1.80 to 3.50% at the crossings (startup, rerun on
the 8-finger feed arrays, ``signoff sim signoff/mirrortrim.toml startup
--corner ...`` and the same on signoff/crossings.toml), inside the 5% that
bias_ok_settled allows.

Calibration and the held code
-----------------------------

The DAC steers (2c - 63) current units between stage 1's load nodes, and its
span referred to the slicer input must be at least 300 mV on each side of
mid code. The search is a successive approximation on the slicer's polarity.
With the rounding unit on during the search, the held code leaves a residual
of at most half an LSB plus the slicer's resolution. The ratio
search then runs on the junction pair alone, and with ratio_round on during it
the held ratio code leaves at most half a ratio step (about 3 mV at slow_cold
and 4.6 mV at slow_hot at the slicer input). Both codes are held until the
next reset. They are not searched again when the temperature moves, and the
trim_other_end row checks that they hold at the other end of 0 to 85 C.

After the search the code is lowered by the threshold step, saturating at 0,
so that the no-carrier level sits below the slicer's trip point and noise on
an idle input reads as 0. The step is set by the level[1:0] strap:

.. list-table::
   :header-rows: 1

   * - level[1:0]
     - Step
     - About, at the slow corners
     - Link on the extracted core (tt and slow_hot)
   * - 00
     - 0 LSB
     - 0 mV
     - 19 bit errors at -15 dBm (tt and slow_hot) and at -25 dBm (tt),
       since the zeros sit on the decision level. Used by the trim bench
       only.
   * - 01
     - 2 LSB
     - 24 mV
     - error-free at -25 dBm (tt), 5 bit errors at -15 dBm
   * - 10
     - 4 LSB
     - 49 mV
     - error-free at -25 and -15 dBm
   * - 11
     - 6 LSB
     - 73 mV
     - error-free at -25 and -15 dBm; the default strap

The default strap is level 3 (6 LSB), which every link and calibrate bench
uses. The error counts come from the design notes, section "Threshold settings
at -15 dBm", and were run before the DAC reference's mirrors changed, when
the LSB at the slow corners was 13.5 mV. A search that ends at code 0 or 63 means that the offset lies
outside the DAC's span, and mt_cal does not flag it. With the default strap
such a search leaves a held code of 0 or 57 on code[5:0], which a production
test can read once done is high.

Expected ranges
---------------

These ranges span the four locked corners. Unless a line says otherwise they
come from the clean-clone CI run of commit c2782ac (``signoff run`` on every
configuration), with the drawn core simulated from its extraction and mt_bias,
mt_slicer and the input network as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - Worst corner
     - Bench
   * - Slicer-input swing at -25 dBm
     - 336 to 433 mV
     - slow_hot
     - swing
   * - Bandwidth, detector envelope to slicer input
     - 733 to 955 MHz
     - slow_cold
     - bandwidth
   * - Slicer-input noise, 1 to 622 MHz, estimated from .noise
     - 2.26 to 3.14 mV rms
     - slow_hot
     - noise
   * - Supply power while receiving (tt, 1.2 V, 27 C)
     - 2.39 mW
     -
     - link
   * - DAC span at the slicer input, smaller side
     - 364 to 427 mV
     - slow_cold
     - dac
   * - DAC LSB near mid code
     - 13.0 mV (slow_cold) to 14.8 mV (fast_cold)
     - fast_cold
     - dac
   * - Offset before trim, 40 samples
     - -159 to 115 mV
     - slow_hot
     - trim (rerun on the 8-finger feed arrays)
   * - Residual offset after trim, 40 samples
     - at most 2.63 mV
     - slow_cold
     - trim (rerun on the 8-finger feed arrays)
   * - done after reset release
     - 776 to 836 ns
     - slow_cold
     - calibrate
   * - Eye opening at the slicer input, -25 dBm (tt and slow_hot only)
     - 267 mV (slow_hot) to 449 mV (tt, before the DAC reference's mirrors
       changed)
     - slow_hot
     - link (slow_hot in the figure below, tt from ``make demo``)
   * - Lowest error-free input power, model, level 3 (error-free from there
       to -15 dBm)
     - -33 to -31 dBm
     - slow_hot
     - model sweep (sensitivity figure below)
   * - Detector envelope at -25 dBm, 50 uA a junction (tt and slow_hot
       only)
     - 34.0 mV (slow_hot) to 40.5 mV (tt)
     - slow_hot
     - detector_bias (figure below)

The DAC's span stays within the design's 300 to 450 mV window at every
corner. Its step beside mid code is 14.8 mV at fast_cold, a little more than
the 13.5 mV that its 427 mV span gives on average, because stage 2 compresses
the ends of the range. A trim made at one end of 0 to 85 C holds 12 mV at the
other end in 40 of 40 samples at both slow corners (worst 11.09 mV at slow_cold and 9.06 mV at slow_hot), against the 39 of 40 that trim_other_end asks for. The DAC units keep less than the 0.22 V that the
design asks for in the worst mismatch samples at slow_cold (199.1 mV), which
stands on the project's pending list with the reason.

Figures of every row
--------------------

The tables below list every row of the specification and every row of the
project, with its value at each corner, where it came from and the bench that
made it. Source "extracted mt_core; schematic mt_bias, mt_slicer" means the
whole circuit with the drawn core from its extraction. They are generated by
``make datasheet-table SIGNOFF_RUN=build/signoff`` from the report.json and
spec/values.csv of each configuration's signoff run, and their first line
names that run. The tables in this revision come from the clean-clone CI
run of commit c2782ac, in which the feed arrays were still single fingered
devices. Its trim_other_end (38 of 40 at slow_cold) and its trim, DAC
mismatch and start-up figures were run again on the 8-finger arrays, and
those runs are given in the README's results.

.. include:: datasheet_figures.rst

Plots
-----

Every plot is drawn by ``make plots``, which installs matplotlib into
build/venv and runs the script in tools/plots/ on the output of the run named
in the caption.

.. figure:: eye_slow_hot.png

   Eye at the slicer input (in_p - in_n) at slow_hot, -25 dBm, 622 Mb/s, over
   the 30 inner bits of the PRBS7 pattern after calibration, ones in blue and
   zeros in red, centred on the mean crossing. The opening is 267 mV at the
   centre, and the run received all 32 bits without error. Link bench,
   extracted core,
   ``signoff sim signoff/mirrortrim.toml link --corner slow_hot --at
   pin_dbm=-25 --at rate_mbps=622``, drawn by tools/plots/eye.py.

.. figure:: bandwidth.png

   Gain from the pumped junction's emitter to the slicer input at mid code at
   the four corners, with the 600 MHz limit dashed. Bandwidth bench, extracted
   core, ``signoff sim signoff/mirrortrim.toml bandwidth --corner
   tt,slow_cold,slow_hot,fast_cold``, drawn by tools/plots/bandwidth.py.

.. figure:: detector_bias.png

   Envelope at -25 dBm (solid) and bb pole (dashed) against the bias current
   of each junction, at tt and slow_hot. More current raises the pole, which
   must stay at or above 2.0 GHz (dotted) with stage 1's input as its load,
   and lowers the envelope. At slow_hot the pole reaches 2.0 GHz at 41 uA,
   so 50 uA (vertical line) keeps 18% of margin on the pole for 3% of
   envelope. The feed's PMOS keeps 312 mV across it at 50 uA and 215 mV at
   150 uA (slow_hot). detector_bias bench, schematic mt_detector and input
   network fed from a kit PMOS mirror, ``signoff sim signoff/mirrortrim.toml
   detector_bias --corner tt,slow_hot``, drawn by tools/plots/detector_bias.py.

.. figure:: sensitivity.png

   Slicer-input swing (left) and bit errors in 32 PRBS7 bits (right) against
   input power at the default threshold (level 3), from the real-number model
   with its parameters fitted at each corner. The model receives without error
   from -33 dBm (tt and fast_cold), -31 dBm (slow_cold) and -30 dBm
   (slow_hot) up to -15 dBm. doc/sensitivity.csv, written by ``make
   sensitivity`` (``python3 -m mtmeas.model_sweep sensitivity``) with the
   parameters of commit 9a4732f, drawn by tools/plots/sensitivity.py.

.. figure:: calibration.png

   Residual offset at the slicer input after both searches at level 0 against
   the amplifier's offset at stage 1's output, from the model: trimmed at one
   end of 0 to 85 C (circles) and held with both codes at the other
   (triangles), over 13 amplifier and 13 junction offsets within both
   searches' reach. The dashed lines are the 12 mV limit. Where trimmed the
   residual stays within 3.2 mV. Held at the other end it grows with the
   amplifier offset, because the DAC step is 2% larger hot, and one point of
   173 misses, -12.90 mV with 96.6 mV of amplifier offset and a junction
   offset near the end of the ratio's reach. doc/calibration.csv, written by
   ``make calibration`` (``python3 -m mtmeas.model_sweep calibration``) with
   the parameters of commit 9a4732f, drawn by tools/plots/calibration.py.

.. figure:: mt_core.png

   The drawn core: the junction pair, both amplifier stages and the DAC array
   (6,975 um2, zero DRC errors and an LVS match in the clean-clone CI run of commit c2782ac). Drawn
   from build/mt_core.gds by tools/layout_png.py (``make layout-png``).
