Design notes
============

These notes keep the first block runs that set the design, and every design
failure met on the way with its cause and fix. Every figure names its bench and
corner; the command is ``signoff sim signoff/mirrortrim.toml BENCH --corner
CORNER`` unless a line says otherwise. Figures taken before the core was drawn
are from the schematic with estimated wire loads. Since the core was drawn, the
whole-chain benches simulate its extraction, and the notes say so.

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
The passives-against-transistors crossings now have a configuration of their
own, signoff/crossings.toml, whose rows are the start-up and calibration
benches (see the bias section below). Each block's shortest bench was also run
once at those five corners, with the core's blocks from their schematics
(``signoff sim`` on a copy of that configuration's corners with the detector,
amp_ac, dacblock and slicer benches). Every block works at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - env_mv (detector)
     - bw_mhz (amp_ac)
     - span_mv, headroom_mv (dacblock)
     - tail2_min_mv (dacblock)
     - resolve_ns (slicer)
   * - tt, 1.08 V, 0 C, wcs
     - 40.5
     - 864
     - 402.7, 239.1
     - 228.0
     - 1.75
   * - tt, 1.08 V, 0 C, bcs
     - 33.6
     - 1030
     - 421.6, 276.2
     - 172.6
     - 2.22
   * - ss, 1.08 V, 0 C, bcs
     - 33.6
     - 998
     - 417.7, 263.2
     - 141.8
     - 3.43
   * - ff, 1.32 V, 0 C, wcs
     - 40.7
     - 915
     - 466.1, 259.2
     - 458.6
     - 1.20
   * - ff, 1.08 V, 85 C, bcs
     - 28.7
     - 1015
     - 420.4, 365.9
     - 163.1
     - 1.88

Stage 2's tail keeps only 142 mV at slow transistors with bcs resistors, a
little under the 0.15 V that the plan budgets, because low resistors give the
beta multiplier more current while the NMOS thresholds stay high. The
amplifier still has its gain and bandwidth there, so it is only watched.

Drawn core
~~~~~~~~~~

layout/mt_core.tcl draws the core by hand over layout/draw.tcl, which holds
only drawing primitives (rectangles, wires, via stacks, a kit cell placed
with its size from build/, taps and poly dummies). Every wire is drawn with
its own coordinates, and nothing in the script picks tracks. The amplifier
is four columns mirrored about x = 0, the P halves outside and the N halves
inside. A column stacks a stage 1 half, a stage 2 half beside its R1 bar and
the R2 bar above, so each trim net stays in its own column and joins its
twin on a short strap. Both stages are ABBA with dummies and the loads are
interdigitated. The neutralisation caps sit as mirrored pairs over the
amplifier, the tie switches as a mirror image directly under stage 1's pair,
and the junction pair below them, side by side in the same orientation. The
trim_p switches stand in one row under the trim_n switches, each bit's pair
on the same x, and the switch sizes are unchanged, so the on switch stays in
triode. The 64 units with the four reference and four pedestal-mirror
devices keep their 8 by 10 common-centroid grid in a ring of dummies, and
each bit takes whole columns where it can (unit5 the outer four, unit4 the
next two), so its drains meet on straight Metal4 lanes. The fast-path
devices (both stages, the switches, the pedestal sinks and the units) are
drawn with 30% of the kit cell's diffusion contacts, which cut stage 1's
drain coupling from 1.85 to 0.58 fF on one half. The extraction is of
capacitance only, so the contacts' added resistance (about 1 ohm at stage
1's sources, an estimate that was not simulated) is not in any figure.
Magic writes rppd without EXTBlock, so tools/extblock.py adds it to each
rppd cell in the GDS.

The core is 75.1 by 92.9 um (6,975 um2, against 20,264 um2 for the row
placer). The wiring capacitance of each net below is the sum of every Cw
element that touches it in the extracted netlist, coupling included
(``signoff extract signoff/mt_core.toml mt_core``, then ``awk '/^Cw/'`` over
the netlist, at commit 108b134). The core's own bandwidth deck gives 876.1,
725.7, 839.9 and 946.3 MHz at tt, slow_cold, slow_hot and fast_cold
(``signoff sim signoff/mt_core.toml bandwidth --corner CORNER``), where the
row placer gave 770.7, 635.9, 736.3 and 839.0 MHz.

.. list-table::
   :header-rows: 1

   * - Net
     - Row placer (fF)
     - Drawn by hand (fF)
   * - trim_p, trim_n
     - 26.48, 30.52
     - 16.20, 16.31
   * - out_p, out_n
     - 9.17, 9.31
     - 4.65, 5.99
   * - bb_p, bb_n
     - 7.40, 15.48
     - 4.79, 4.88
   * - gate_p, gate_n
     - 13.02, 10.49
     - 8.90, 8.83
   * - unit0, unit1, unit2
     - 9.26, 11.06, 12.79
     - 6.10, 6.53, 11.18
   * - unit3, unit4, unit5
     - 18.27, 22.56, 33.57
     - 14.51, 14.64, 19.32
   * - unit_round
     - 9.14
     - 4.72

The plan allows 10 fF on each trim net, and three attempts after the first
hand-drawn cut (16.73 and 16.74 fF, 722.0 MHz at slow_cold) left it at
16.2 fF:

1. The eight Metal4 lanes of the array's two middle columns were 0.6 um
   apart and coupled unit2 to unit3 by 10.3 fF and to unit1 by 8.5 fF. They
   are now 1.3 um apart with the long unit3 lanes outermost, the Metal5 links
   1 um apart, and the trim strips run over the switch rows, so the drain
   risers are 0.6 um long. unit1 fell from 18.60 to 6.53 fF and unit2 from
   22.16 to 11.18 fF, trim_p and trim_n stayed at 16.74 and 16.45 fF, and
   slow_cold gave 724.0 MHz.
2. trim_n's Metal5 run moved 0.8 um above the straps, clear of trim_p's
   strap (16.66 and 16.32 fF, 724.5 MHz).
3. trim_p's Metal4 link joins only the P columns' inner drains, and trim_p
   leaves for the DAC on the right column's strap (16.20 and 16.31 fF,
   725.7 MHz).

In a scratch extraction with the wire to the switch rows cut (LVS fails
there, so these are the extractor's sums on each side), the amplifier alone
carries 10.3 fF on trim_p and 9.9 fF on trim_n, of which about 1 fF a
column is tail_1's coupling inside stage 1 and 2.0 fF the bottom plate of
one neutralisation cap. The switch drains add 4.3 fF, mostly their own
coupling to the unit nets. So the switches cannot bring trim below about
14.5 fF wherever they stand, and the rest must come from inside the
amplifier (stage 1's drain columns, the caps' plates or the ABBA
cross-link). The row stays in signoff/pending.

With the row placer the extraction cost about 23% of the schematic's bandwidth at every corner
(``signoff run signoff/mt_core.toml`` against ``signoff sim
signoff/mt_core.toml bandwidth --schematic``, same netlists, schematic without
wire loads): 764 against 998 MHz at tt and 604 against 782 MHz at slow_cold.
The unit nodes of the DAC carry the largest part. At mid code the on switches
sit in triode (0.11 V across MSP5 at slow_cold), so each unit node's wiring
hangs on a trim node. Removing the extracted capacitance net by net at
slow_cold gave 648 MHz for the unit nodes, 665 MHz for the trim nodes,
629 MHz for the out nodes, 622 MHz for bb and 768 MHz for all wiring.

Bias start-up and the Vbe/R loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bias_ok is the AND of two checks. A lag comparator weighs MK1, a PMOS on a
lagged copy (pl, through RL of about 130 kohm and CL) of the pb line, against
0.8 of a present copy of the same line (MKP, MKD into MK2). A headroom check
holds ok_x low through MK4 while the PMOS feeds of the junctions (MPP, MPN)
have less than about 0.12 to 0.2 V across them, sensed by the probes MT and
MTN from ibias_p and ibias_n. The Vbe/R loop has a zero (RZ, about 1 kohm in
series with CC) and a second stage of half the old size (MG 2/2 um).

The bias_loop bench breaks the loop at MG's gate with Middlebrook's double
injection, so the operating point does not move, and then steps 0.2 uA into
vc. All figures are on the extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Phase margin (deg)
     - 62.6
     - 71.0
     - 70.0
     - 54.9
   * - Crossover (MHz), loop gain (dB)
     - 128.7, 54.9
     - 98.4, 51.4
     - 80.5, 46.5
     - 184.5, 59.1
   * - Step overshoot (%), settling (ns)
     - 18.6, 3.75
     - 3.9, 1.75
     - 2.6, 2.25
     - 34.2, 5.25
   * - startup settle_ns, 10 ns ramp
     - 54.2
     - 78.6
     - 72.8
     - 97.1
   * - Worst output when bias_ok rises, 10 ns / 10 us ramp (%)
     - 1.00 / 20.0
     - 1.76 / 16.0
     - 1.74 / 14.3
     - 0.48 / 23.4

The step runs at 0.5 ns steps, so its settling times are good to about
0.5 ns. Before the loop was compensated, the same bench gave 26.0 degrees at
147 MHz at tt, with 70.6% overshoot and 13.75 ns of settling.

Offset drift by mismatch group
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make drift`` (mtmeas/drift.py) gives each mismatch group alone a one-sigma
difference of the kit's own size, holds code 32 and takes the decision offset
(as the trim bench defines it) at 0 and 85 C at ss, 1.08 V and wcs passives,
on the schematics. The sigmas come from the kit's mismatch constants: MOS
threshold 3.9 mV um (NMOS) and 2.2 mV um (PMOS), current factor 0.5% and
0.33%, rppd from its r3_cmc terms, and 10% of emitter area for each npn13G2
instance whatever its Nx. A group's row is the root sum of squares over its
parameters after the nominal offset is taken off; the sweep resolves about
0.17 mV. The table is from the amplifier and DAC sizes before the trim work
below.

.. list-table::
   :header-rows: 1

   * - Group
     - Sigma of each device
     - Offset at 0 C (mV)
     - Offset at 85 C (mV)
     - Drift (mV)
   * - Detector junctions
     - area 10%
     - 27.39
     - 39.28
     - 11.89
   * - Pedestal sinks
     - Vt 3.72 mV, beta 0.48%
     - 17.69
     - 14.93
     - 2.93
   * - Stage 1 loads
     - sheet 0.73%, w 4.9 nm, l 10 nm
     - 8.07
     - 10.35
     - 2.30
   * - Stage 1 pair
     - Vt 1.65 mV, beta 0.21%
     - 21.70
     - 22.33
     - 1.83
   * - Stage 2 pair
     - Vt 2.52 mV
     - 13.14
     - 13.91
     - 0.84
   * - Stage 2 loads
     - sheet 0.50%
     - 1.52
     - 1.95
     - 0.44
   * - Detector feed mirrors
     - Vt 1.39 mV
     - 2.22
     - 2.46
     - 0.36
   * - Slicer pair
     - Vt 3.90 mV
     - 5.59
     - 5.56
     - 0.22
   * - DAC units
     - Vt 0.90 mV
     - 0.29
     - 0.36
     - 0.21
   * - Slicer loads, detector feed resistors, pedestal reference
     -
     - 0.32 or less
     - 0.42 or less
     - 0.15 or less

The junction pair carries 11.9 of the 12.6 mV of drift per sigma. Its offset
is a Vbe difference, which grows with absolute temperature (31% from 0 to
85 C), times a chain gain that rises about 8%, while the DAC's volts are held
flat. Samples with little offset still drift, because groups with opposite
temperature coefficients cancel at 0 C and separate at 85 C. The kit gives
every npn13G2 instance its own 10% area sigma whatever its Nx, so only more
instances a side shrink it.

After the sizes of the trim work (pedestal sinks at L = 1 um, wider stage 1
loads, a 400 uA stage 2 tail), the same target gives 12.81 mV of drift for the
junctions, 2.09 for the stage 1 pair, 1.21 for the stage 1 loads, 1.18 for the
pedestal sinks, 0.60 for the stage 2 loads and 0.45 for the stage 2 pair.

Threshold settings at -15 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A lower decision level makes the late falling edge after a strong one worse,
so the link at -15 dBm was run once at each threshold setting on the extracted
core (``link --corner tt,slow_hot --at pin_dbm=-15 --at rate_mbps=622 --at
level_strap=0,1,2``; level 3 is the default and is the strong_signal row).

.. list-table::
   :header-rows: 1

   * - Threshold (level_strap)
     - Bit errors at tt
     - Bit errors at slow_hot
   * - 0 LSB (0)
     - 19
     - 19
   * - 2 LSB (1)
     - 5
     - 5
   * - 4 LSB (2)
     - 0
     - 0
   * - 6 LSB (3, default)
     - 0
     - 0

At 0 LSB the decision sits on the no-carrier level itself, so the zeros are
decided by the trim residual alone, and the link loses 19 bits at -25 dBm too
(tt, level_strap=0). At 2 LSB -25 dBm is error-free (tt) but -15 dBm still
loses the lone zeros. Levels 2 and 3 are error-free at both ends of the sweep.

slow_cold is the corner where the drawn core keeps the least bandwidth, so the
falling edge after a run of ones comes latest there. With the poly dummies in
the core, level 2 loses 5 bits at -15 dBm at slow_cold (``link --corner
slow_cold --at pin_dbm=-15``, with the deck's strap set to 2 in a copy),
against the 1 bit that level 3 loses there (strong_signal row, ``link
--corner slow_cold --at pin_dbm=-15 --at rate_mbps=622`` on the same core). No level is error-free at -15 dBm at every corner, so the default
stays at level 3, the lowest level with the fewest errors, and strong_signal
stays open.

On the hand-drawn core, which keeps 732.9 MHz at slow_cold, the link at
-15 dBm still loses 2 bits there and none at tt, slow_hot and fast_cold
(clean-clone CI run of commit c2782ac). Read from that run's link_data.txt,
the slicer input swings to about +610 mV for a one but settles only 50 to
110 mV below the decision level for a zero, and the two lost zeros are the
first after a run of seven ones and the first after three ones. More
bandwidth in the core did not help, so
the cause is the slow return of the zero level after an overload, not the
core's pole; the recovery of the detector's output after a strong carrier is
the next place to look.

Bias reference, bias_ok and the replica feed's ratio trim
---------------------------------------------------------

Reference that followed the supply
   The bias_supply bench sweeps the supply from 1.08 to 1.32 V with the whole
   chain as load and gives each output's span over the sweep in percent of
   its value at 1.2 V. The old block gave 14.5, 11.8 and 3.0% for ibias_p,
   ibias_1 and ibias_dac at tt, and 16.7, 13.7 and 3.2% at slow_cold
   (``signoff sim signoff/mirrortrim.toml bias_supply --corner
   tt,slow_cold,slow_hot,fast_cold``). A 0 V probe in MP4 put 9.7% of it in
   the core itself. An ideal cascode on MN2 left 3.6% in the core, and an
   ideal copy in place of MP3 0.6%.

   The core now has a PMOS cascode on MP3 and on the diode MP4 (MQ3, MQ4 on
   vcp) and an NMOS cascode on MN2 (MC2 on vcn). vcp is a diode unit and
   RCP below vdd, so MP4 sits near 0.3 V, and vcn is a diode unit and RCN
   above vss. The copies to the diode loads (ibias_1, ibias_2, ibias_s)
   carry the same PMOS cascode, so each sits at MP4's Vsd. The cascode lines
   first put MP4 near 0.16 V at tt and MQ4 short of headroom at fast_low_hot
   (4.9%), and RCP and RCN went to 62 and 46 um.

   The junction feeds have no room for a cascode, so their line pf is set by
   a replica of the pumped feed. 33 feed units (MPFD) carry a 20 uA
   reference from the nb line, and a pair (MA1, MA2) steers current into the
   line's diode MPD until their drain fq stands at the pumped feed's drain
   ibias_p. MPFD and MPP then see the same Vsd at any supply. A first cut had
   MA2's drain on vdd, and its channel-length modulation moved fq 22 mV
   against ibias_p over the sweep, so MA2 got a twin diode (MPE). With a
   20 uA tail the loop gain was near 20 and the feeds still sat 1.3% above
   the other outputs (fast_cold). The tail is now 40 uA with 8/1 um devices
   and the floor current in MPD 2.5 uA, so the pair runs near balance and
   fq stays within 13 mV of ibias_p. A try with the larger pair and a 10 uA
   floor left the pair 60 mV out of balance.

   Worst change now (bias_supply, extracted core): 1.26, 1.51, 1.86 and 1.21%
   at tt, slow_cold, slow_hot and fast_cold, and 1.30, 1.38, 1.61, 1.12 and
   2.69% at tt_wcs_low_cold, tt_bcs_low_cold, slow_bcs_low_cold,
   fast_wcs_high_cold and fast_low_hot (``signoff sim signoff/crossings.toml
   bias_supply --corner ...``). ibias_dac stays within 0.8%.

Bandwidth lost to the feed units
   The first feed array (units of 1/0.5 um, each with its own drain) with
   the pair's gate directly on ibias_p cut the bandwidth at slow_cold from
   613.2 to 512.7 MHz (a scratch copy of the bandwidth bench, old and new
   block). The feed's drain capacitance hangs on bb_p through the
   detector's rppd, and the reference also gave 7% less current at
   slow_cold, so the junction's 1/gm rose. Units of 0.5/0.5 um gave
   560.5 MHz, the pair's gate behind RFT (about 50 kohm) 569.2 MHz, and a
   0.6 pF decoupling capacitor on pf 574.0 MHz, which was not kept. The feed
   units are modelled as one array of fingers with shared drains (half a
   drain diffusion a unit, no drain perimeter along the gate), which gave
   582.0 MHz. RS at 15.6 um and 33 replica units on fq bring the currents at
   slow_cold back to the old block's (ibias_p 39.3 uA, ibias_1 15.8 uA), and
   the bandwidth bench gives 623.3 MHz at slow_cold. Note that ibias_p is
   now 52.8 uA at tt and 58.4 uA at slow_hot (49.2 and 52.9 uA before).

Slow start with the cascodes
   The cascode lines come from the core's own current, so at start-up vcp
   stayed high and starved the core, and bias_ok rose 334 ns into the 10 ns
   ramp at slow_cold (a short transient of the startup deck). MSP pulls vcp
   to vss and MSN lifts vcn while su is high. A trial of MS1 at 0.5/8 um let
   su fall too early, so it is back at 0.5/2 um.

bias_ok on a slow ramp
   With the outputs flat over the supply range, the old probes on the
   junction feeds nearly close bias_ok_settled, but at slow_hot bias_ok rose
   at 0.95 V with ibias_p 5.45% low, because the cascoded core drops out
   below about 1 V. MTQ1, MTQ2 and MTQS conduct into tr_x once the copies'
   cascodes leave saturation (gate on vcp, source and well on the output).
   At 1/0.5 um they drew 1.5% of ibias_1 at fast_low_hot and 1.08 V, so
   they are 0.5/2 um.

   On the 10 us ramp bias_ok now rises with the worst output 3.26, 3.70,
   4.09 and 3.27% off at tt, slow_cold, slow_hot and fast_cold (startup,
   extracted core), where the old block gave 20.0, 16.0, 14.3 and 23.4%. The
   10 ns ramp stays under 1.5%, and settle_ns is 80.5, 120.3, 121.2 and
   56.6 ns.
   At the crossings it is 2.84, 3.51 and 3.18% at tt_wcs_low_cold,
   slow_bcs_low_cold and fast_wcs_high_cold (13.6, 15.7 and 23.7% before);
   tt_bcs_low_cold was not run on the last netlist. At
   fast_low_hot the 10 ns ramp from zero stopped with "timestep too small"
   in the detector junction at 41 ns, after the two other cases had run
   (78.7 ns settle on the 10 ns ramp).

   bias_ok rises 163.4, 121.4 and 102.3 ns after reset release at slow_cold,
   tt and fast_cold, and done at 796.1, 756.1 and 736.0 ns (calibrate). The
   Vbe/R loop keeps 62.2 and 49.1 degrees at slow_hot and fast_cold
   (bias_loop). The DAC spans 364.4 and 388.2 mV at slow_cold and slow_hot
   with 235.7 mV of unit headroom at slow_cold (dac, ``--samples 0``), and
   the idle power at tt is 2.25 mW (calibrate).

bias_ok under mismatch
   ok_x was the meeting point of two saturated devices (MK1 against MK2), so
   their output conductance set its level, 0.88 V at 1.32 V at
   fast_wcs_high_cold nominally. Cascodes on both (MQK1 on vcp, MQK2 on vcn)
   lift it to where MQK1 leaves saturation. The bias_ok bench (operating
   point with the chain as load) gives ok_x from 1.184 to 1.221 V over 20
   samples at fast_wcs_high_cold and from 1.171 to 1.205 V at fast_cold,
   against an inverter threshold near 0.66 V, and bias_ok at the supply in
   every sample (``bias_ok --corner fast_cold --samples 20``, and the same
   through signoff/crossings.toml).

Replica feed ratio trim
   The pumped feed MPP is 73 units of 0.5/0.5 um on pf. The replica feed is
   47 fixed units, a fixed half unit (two units in series), a switched half
   unit and binary groups of 32, 16, 8, 4, 2 and 1 units on ratio5 to
   ratio0. The steps are linear in current, one unit (1/73 of the pumped
   current) a code, so the replica carries (48 + code)/73 of the pumped
   current with ratio_round low, and half a unit less with it high. Code 0
   gives 0.658, code 63 gives 1.521, and the neutral code is 25 (ratio
   1.000), now the default of mt_static_code. A switched group's gates go to
   pf through a PMOS switch or to vdd through another, so the feed loses no
   headroom.

   With the kit's PMOS threshold constant of 2.2 mV um a unit of 0.25 um2
   has a threshold sigma of 4.4 mV, about 5% of its current, so the MSB
   carry (32 against 31 units) has a sigma of about 0.4 of a step and goes
   backwards in well under 1% of samples.

   Operating points with the chain at mid code (a scratch copy of the
   bias_ok bench with the static code's ratio set, ``--at
   ratio_code=0,24,25,26,63``) give the slicer-input differential below. A
   higher ratio code raises in_p - in_n. ibias_p stays the same at every
   code (52.751 uA at tt).

   .. list-table::
      :header-rows: 1

      * - Corner
        - code 0 (mV)
        - code 25 (mV)
        - code 63 (mV)
        - step 24 to 26 (mV)
        - Ir/Ip at 0, 63
      * - tt
        - -116.6
        - 7.05
        - 132.8
        - 4.09
        - 0.660, 1.509
      * - slow_cold
        - -90.6
        - 6.45
        - 104.8
        - 3.21
        - 0.662, 1.503
      * - slow_hot
        - -133.2
        - 6.60
        - 147.7
        - 4.62
        - 0.662, 1.501

   At slow_cold and code 63 the replica feed keeps 0.207 V across it
   (0.238 V at code 25). Scratch copies of the swing and bandwidth benches
   with the ratio set give 347.7 and 310.3 mV of swing at -25 dBm and
   630.2 and 626.0 MHz at codes 0 and 63 at slow_cold (623.3 MHz at mid
   code in the bandwidth bench itself).

Input tie
---------

The tie is drawn in the plan's form. A PMOS series switch (MTS, 6u x 0.13u)
runs from bb_p to stage 1's gate node gate_p, and a minimum PMOS (MTH) runs
from gate_p to bb_n. Both are PMOS because bb sits at 0.7 to 0.8 V, where an
NMOS with its gate at 1.08 V barely conducts. tie drives MTS directly and MTH
through an inverter inside mt_amp (MTIP, MTIN). On the gate_n side an always-on
copy of MTS (MTSD, gate at vss) and an always-off copy of MTH (MTHD, gate at
vdd, to bb_p) give gate_n the same loads, so the pair stays balanced. In the
core the four switches sit in one PMOS row over stage 1 in the order MTHD, MTS,
MTSD, MTH, a mirror image with bb_p and bb_n swapped, with the inverter's PMOS
at the row's end and its NMOS at the end of stage 1's row. tie is a port of the
core, and gate_p, gate_n and tie_inv are nets of it.

Stage 1's neutralisation caps CN1 moved to the gate nodes and grew from
2.9u to 4.2u. The series switch alone would have cost the envelope path about
60 MHz, as the next notes show, and the larger CN1 cancels part of the gate's
capacitance behind the switch as well as M1's Miller load.

.. list-table:: Tie figures at slow_cold unless stated
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Core bandwidth, before the tie
     - 613.2 MHz
     - ``signoff sim signoff/mt_core.toml bandwidth --corner slow_cold``, and the
       same from ``signoff/mirrortrim.toml bandwidth``
   * - Core bandwidth with the tie
     - 614.65 MHz (tt 776.41, slow_hot 674.60, fast_cold 889.25)
     - the same two commands, each corner
   * - Peaking and step overshoot
     - 0 dB at every corner, overshoot at most 0.5% (slow_hot)
     - the core bandwidth deck, and the same deck with a 1 mV step on em_p
   * - MTS on resistance and its load on gate_p
     - 1.03 kohm and 4.9 fF
     - one device at 0.8 V, gate at 0 V, ss at 0 C, .ac at 1 GHz
   * - MTH leakage when off, 85 C
     - 2.9 pA at ff and 1.2 pA at ss, at most, from 100 mV below to 100 mV
       above bb_n
     - one device in an operating point, bb_n at 0.7 V, gate at vdd
   * - Differential at the gates with tie high and a 9.9 mV junction offset
     - 28 nV
     - the bandwidth deck in operating points, em_p raised by 10 mV
   * - Slicer-input noise
     - 2.82 mV at slow_hot (before at most 1.66 mV)
     - ``signoff sim signoff/mirrortrim.toml noise --corner slow_hot``

The other rows run once on the tied core held their figures. The link at
-15 dBm still loses 1 bit at slow_cold, as before (``signoff sim
signoff/mirrortrim.toml link --corner slow_cold --at pin_dbm=-15 --at
rate_mbps=622``), the swing at slow_hot is 277.98 mV and done at slow_cold
comes at 796.08 ns.

In the mt_amp bench (amp_ac) the measured bb pole fell from 2090 to 1673 MHz at
slow_cold and from 1672 to 1357 MHz at slow_hot, while the amplifier's own
bandwidth rose from 819 to 883 MHz and from 817 to 872 MHz. The bench's bb
network is a bench model, and the bb pole budget of 2.0 GHz was not met there
before the tie either. The bench now also reports the pole at the gate nodes
(1676 and 1375 MHz).

Series tie switch in the envelope path
   The first trials put the tie's devices by hand into the extracted netlist of
   the core before the tie (stage 1's gates renamed to gate_p and gate_n, no
   wiring), run in the bandwidth deck of ``signoff sim signoff/mt_core.toml
   bandwidth --corner slow_cold``. With CN1 at 2.9u the series switch left
   387, 514, 550, 554 and 537 MHz at 1.5, 4, 8, 12 and 24 um, because its on
   resistance sits in series with stage 1's gate capacitance, about 70 fF with
   Miller. A wider switch only adds capacitance on both sides. The plan's form
   could not keep the 600 MHz row there.

Single switch between bb_p and bb_n
   The fallback of one PMOS between bb_p and bb_n, closed while tie is high,
   costs only its off-state load. In the same trial it left 609.6, 604.2, 595.3
   and 577.8 MHz at 4, 10, 20 and 40 um, and drawn at 8 um the core gave
   600.23 MHz (both bandwidth benches at slow_cold). While tie is high this
   switch carries the junction pair's offset current, and the gates keep the
   share Rsw / (Rsw + about 1 kohm of the two junctions). With the pumped
   emitter raised by 10 mV (9.90 mV at bb open) the gates kept 5.05, 2.90,
   1.70 and 0.93 mV at 4, 10, 20 and 40 um, so 51% to 9% of the junction
   offset would go into the flat DAC code and come back 31% larger or smaller
   at the other end of 0 to 85 C. That defeats the tie, so this form was not
   kept.

Series switch on the replica side
   A series switch from bb_n to M1N's gate, with the tie to bb_p, keeps every
   series element out of the pumped path and carries no offset current. It
   still left 548 to 591 MHz (1 to 4 um, no wiring), since M1N's gate then
   follows the tail through its Cgs at high frequency, and a 300 fF MIM from
   that gate to vss brought it only to 588 MHz.

Fix, CN1 on the gate nodes
   With CN1 between each gate node and the opposite load node, the same
   trial gave 582, 608, 628 and 650 MHz at 3.5u, 3.8u, 4.0u and 4.2u for a 6 um
   switch. Drawn, gate_p carries 12.4 fF of wiring behind the switch that the
   trial did not have, and the core gave 593.45 MHz at 4.0u, 614.65 MHz at
   4.2u and 628.69 MHz at 4.4u (and 615.77 MHz at 4.2u with an 8 um switch).
   4.2u and a 6 um switch are kept, with no peaking and a clean step at every
   corner. The response near 600 MHz falls only about 0.1 dB for each 10 MHz, so
   the figure moves a lot for small changes in loading.

Trim with two searches
   The trim bench hands the ratio code, its half step and the tie to bench
   sources through the same ideal selectors as the DAC's code, reads all 15
   lines back in every sweep, and fails unless they spell the held codes (or
   DAC code 32 and the neutral ratio of the static code block) with tie and
   both half steps low. ``signoff sim signoff/mirrortrim.toml trim --corner
   slow_cold --samples 2`` ran clean in 32 s a sample. It gave offsets before
   trim of 8.70 and 20.51 mV, held codes 31 and 30, ratio 32, residuals of
   4.35 and 0.79 mV and 2.44 and 0.84 mV at 85 C. On this branch the logic
   still holds tie low and the ratio at 100000, and the bias block does not
   yet use the ratio, so the DAC search trims the junction offset too and
   these residuals do not yet show the two searches. The same run at slow_hot
   gave 15.21 and 17.90 mV before trim, the same codes, residuals of 2.44 and
   0.84 mV and 4.35 and 0.79 mV at 0 C.

   A copy of the bench that held tie high through the sweeps stopped with
   "the lines held tie high" (``trim --corner slow_hot``). It first tried every
   sweep grid, because the retry on a finer grid caught every error, so a
   wrong held line now fails at once.

Calibration logic with two searches
-----------------------------------

A bit in two cycles leaves no room for a separate second synchroniser flop on
the slicer. The code changes at one edge, the first flop samples the slicer at
the next, and the edge after that must already take the decision. The code and
ratio registers therefore act as the second flop, and the slicer has a single
flop of its own. A mutant that reads the slicer itself instead of that flop is
a listed miss, because the bench models no metastability.

With bias_ok at 200 ns after reset release, the RTL test
(``make rtl-test``) sees done 885 ns after release. The sequence from bias_ok
to done is 34 cycles, and the logic bench holds every calibration to that
bound, so a mutant that adds settle cycles is caught even when bias_ok comes
early.

The ratio search keeps a trial bit unless the slicer is high, as the amplifier
search does, because a higher ratio code raises in_p - in_n. The ratio's
rounding unit takes half a step toward a lower code. That is the right side
for this rule whatever the ratio's sign, since the search ends at the highest
code whose rounded trial is not past the trip. The sign sits in one localparam
(``RATIO_TOO_HIGH``).

Failures met on the way:

- The RTL test's slicer was an ``always @*`` block that called a function, and
  Icarus did not wake it when the offsets or tie changed, since it does not see
  what a function reads. After a reset in the middle of a search the slicer kept
  a stale level and the search ended at code 32. The expression is now written
  out in the block.
- Verilator 5.046 wrote C++ that did not compile (``__Vfork_31__sync`` not
  declared) for the fork in the bench's calibrate task once the initial block
  grew large. The reference sweeps now run in an always process that a flag
  starts, and calibrate waits for the flag to clear.
- The first mutant run missed settle_skipped. The bench's lower bound on the
  first code change left out the cycle in which the sequencer leaves the wait
  for bias_ok, so a settle one cycle short still passed. The bound now counts
  it (7 cycles from bias_ok, 9 from reset release).
- The same run hung on tie_kept_after_done, because the case that resets in
  the tie settle waited for tie to fall with no limit. Each reset step now
  waits at most 100 cycles and fails if the step is never reached.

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

DAC too slow for a two-cycle bit
   With a bit in two cycles the slicer is sampled 20 ns after each code
   change, and the first 16-sample trim run of both searches held 2 of 16
   samples outside 12 mV at the other end of the range (worst 38.4 mV,
   ``signoff sim signoff/mirrortrim.toml trim --corner slow_cold --samples
   16``). In the worst sample the amplifier search held code 40, where a
   sweep with the inputs tied gave 60.9 mV, so the ratio search had taken
   the amplifier's offset and it drifted with temperature. Each code change
   dumps the switch gates' charge, with 90 to 160 fF of wiring a gate net,
   into gate_on through the inverters, and gate_on rose from 0.216 to
   0.335 V and took about 40 ns to come back, while the trim nodes swung by
   15 mV either way for the first 20 ns (a transient of that sample's deck).
   MPG and MNG now have eight fingers each at the same density, 128 uA in
   all, and the same deck settles within 10 ns. The 16-sample runs then gave
   16 of 16 at the other end at slow_cold and slow_hot (worst 5.8 and 7.8
   mV).

Calibrate deck stalled at a crossing
   In the CI run of commit ef6c909 the calibrate deck stopped at 334 ns with
   "timestep too small" in the reference's HBT at tt_wcs_low_cold, with its
   step allowed to grow to 1 ns between clock edges. At 500 ps, as the trim's
   calibration already runs, it gives bias_ok at 152.0 ns and done at
   816.1 ns there (``signoff sim signoff/crossings.toml calibrate --corner
   tt_wcs_low_cold``). The same run found the new bias_supply and bias_ok
   decks still placing mt_core without its tie pin.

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

Lost zero at -15 dBm
   At the top of the sensitivity sweep the link lost one bit at tt (``link
   --corner tt --at pin_dbm=-15``), the zero of 1 0 1. The overload bench
   follows the slicer input and data through 1 1 1 1 1 0 1 0 0 0 1 0 1 at a
   fixed code 6 LSB below the null. The chain itself is late on falling
   edges: bb_p recovers by slewing its 50 uA feed into about 106 fF
   (0.47 mV/ps from 220 mV), and both stages then settle from deep
   saturation, so the slicer input crosses the decision level 0.67 UI after
   the bit boundary on a falling edge and 0.05 UI after it on a rising one
   (overload, tt and slow_hot at -15 dBm, extracted core; 0.29 and 0.10 UI at
   -25 dBm). That leaves a lone zero about 0.4 UI wide at the slicer input.
   The old slicer (20 uA tails, 25 kohm loads, 0.5 um mirrors) took more than
   a bit to answer 40 to 65 mV after a 650 mV overload, so in the same
   transient, run before the bench was kept, the zero never reached data. With
   four times the tail current, 6.2 kohm loads and 0.2 um mirrors the slicer's
   delay is 0.44 to 0.67 ns at 25 mV (slicer, fast_cold to slow_hot), it still
   resolves 2 mV in 1.3 to 2.6 ns, and the lone zero reaches data 0.28 UI wide
   at -15 dBm and 0.74 to 0.80 UI wide at -25 dBm (overload, tt and slow_hot).
   The link is then error-free at -25 and -15 dBm at all four corners
   (``link --corner tt,slow_cold,slow_hot,fast_cold --at pin_dbm=-25,-15 --at
   rate_mbps=622``, schematic core), and the strong_signal row holds it. A
   detector bias of 100 uA, tried in the same transient, moved the falling
   crossing 0.1 UI earlier but cost 13% of the -25 dBm envelope, so it was not
   taken. The slicer draws about 0.25 mW more. On the drawn core, which
   keeps only 77% of the schematic's bandwidth, the row is met at tt, slow_hot
   and fast_cold but loses 1 bit at slow_cold (link in the CI run of commit
   4d5adc2), so it is listed; driving the DAC switches in saturation, so that
   the unit nodes' wiring stops loading the trim nodes, is the next step.
   With the DAC reference's mirrors (Span spread from the reference mirrors,
   below) the DAC carries less current, and the bandwidth at slow_cold rose
   to 613.2 MHz, but the link still loses 1 bit there (link in the CI run of
   commit cc5c2d0). The DAC's switches must stay in triode, because unit and
   switch share only 0.22 V at slow_cold, so a redraw of the fast nets and
   the DAC's unit nets is the next step.

bias_ok stuck low at fast transistors with high resistors
   At ff, 1.32 V and 0 C with wcs passives, ok_x settled at 0.64 V and the
   chip never left mute (startup, fast_wcs_high_cold in
   signoff/crossings.toml: ibias_p 42.3 uA, bias_ok never rose). The
   comparator weighed 0.5 of the pb branch against 0.45 of the nb branch, and
   the nb branch carries 4 to 6% more because MP3's drain sits about 0.5 V
   further from its gate than MP4's, which ate the 10% margin. Both sides now
   come from the pb line with a 20% margin, and bias_ok rises at 151.7 ns
   there.

bias_ok on a slow ramp
   The lag comparator weighs ratios, which hold at any current, so on a
   10 us ramp it passed at about 0.6 V of supply with the reference near
   zero. Headroom probes on the junction feeds now hold bias_ok until MPP
   and MPN are in saturation, which took the worst output at that moment
   from about 99.9% to 14 to 24% (startup, 10 us ramp, extracted core). The
   rest comes from the reference itself: every output follows the supply at
   about 55%/V (ibias_1 is 7.4% low at 1.047 V against 1.185 V at tt, DC sweeps
   of vdd), because MN2's Vds follows vdd, MP3's channel-length modulation
   adds to it and the beta multiplier roughly doubles both. So no level check
   can rise at 1.05 V at the slow corners and still wait for 1.32 V at
   fast_cold. Two more attempts did not close it: an NMOS cascode on MN2
   brought the core to 20%/V but moved the slow_hot currents by 8%, and the
   same cascode biased higher kept the currents within 2% but gained
   nothing. A lag on the supply would need a comparator good to about 1 mV,
   so it was not tried. bias_ok_settled stays open on the 10 us ramp; a
   cascoded core with longer output devices is the next step.

Slow tail on ibias_dac
   MDAC's drain rides the DAC gate line, which slews for some 300 ns, and at
   L = 2 um its current moved about 5% over that swing. MSUM and MDAC are now
   8/4 um (same ratio, currents within 1.1% of before), and the lag is longer,
   so bias_ok waits for the tail. A cascode on MDAC removed the tail but cut
   ibias_dac by 12% at tt and moved its temperature slope by 6%, so it was not
   taken.

Vbe/R loop at 26 degrees
   The first loop-gain run gave 26.0 degrees at 147 MHz with 70.6% overshoot
   in the step (bias_loop, tt). A zero (RZ in series with CC) and a smaller
   MG (2/2 um) fixed it; MG at 3 or 4 um left fast_cold under 45 degrees.
   The smaller MG settles vc higher, at 0.72 V, so MPRE is now 8 um wide to
   pre-charge vc in time.

HBT stalls in the startup bench
   The zero start on the fast ramp stopped with "timestep too small" in an
   npn13G2 at tt, slow_hot and tt_wcs_low_cold. A 1 Tohm shunt to ground in
   the bench cured it. With the shunt the 10 us ramp stalled at 1 ns steps at
   fast_wcs_high_cold, so both ramps now run at 0.5 ns steps, and the 10 us
   ramp runs once, since its zero start equals its operating point at zero
   supply.

Resistors missing in LVS
   Magic writes rppd without EXTBlock, so LVS saw no resistor in the drawn
   core. The build adds 111/0 over each rppd cell's pSD (tools/extblock.py).

Small MIMs drawn too large
   Magic's cap_cmim generator clamps a side to 2 um, so the 1.8 um
   neutralisation capacitors came out 2 um. The script passes wmin and lmin
   of 1.14 um.

Core layout at 322 MHz
   The first whole layout gave 322 MHz at slow_cold (core bandwidth bench),
   because trim_p and trim_n ran 150 um side by side in one channel (35 fF
   between them). Fast trunks over the amplifier, spaced fast tracks and
   labels at the nearer edge brought 566 MHz. Drawing the MIMs over the rows
   that carry both their nets instead of in a row of their own took it from
   482 to 536 MHz, drains rising from their column's far end and sources
   dropping from the near end gave 6.5 MHz more, and array drains cut at the
   column middle with the units 0.8 um apart 11 MHz more.

Latch-up spacing in the DAC array
   When the units grew, the middle of the array was more than 20 um from a
   well tie, which KLayout's deck flags. The array has ties along its sides
   too.

Trim held across temperature, second round
   With the drift separated (make drift, above), the pedestal sinks went to
   L = 1 um and the stage 1 loads to 2 um by 8.7 um, which cut their drift
   from 2.93 to 1.18 mV and from 2.30 to 1.21 mV per sigma. The larger
   stage 2 gain that the span needed raised every offset ahead of the DAC by
   about 8%, so trim_other_end went to 28 of 40 at slow_cold and 30 of 40 at
   slow_hot, worst 33.7 mV (trim, schematic core), against 30 and 33 of 40
   before. trim_yield held (40 of 40 at both, worst 7.41 and 5.99 mV). Two
   more attempts were run on private netlists and not taken. Four junctions
   a side cut the junction drift to 5.51 mV per sigma, but without retuning
   the 60 GHz network the envelope at slow_hot fell from 28.4 to 2.0 mV.
   Feeding stage 1's tail from the flat-I R reference makes the gain ahead of
   the DAC fall with temperature against the junctions' rise: the junction
   drift fell to 5.04 mV, the stage 1 pair rose to 3.06 mV and the loads fell
   to 0.13 mV, about 6.1 mV per sigma in all, and the trim at slow_cold held
   37 of 40 at the other end (worst 18.5 mV, residual 7.44 mV); slow_hot was
   not run. The row stays open, with that change plus more junction
   instances and a retuned input network as the next step.

DAC span under mismatch
   The span was judged only at nominal. Over 40 samples at slow_cold its
   worst fell from 309.4 to 247 mV, because mismatch offsets of up to 137 mV
   pushed stage 2 toward its limit and the pedestal reference (0.5/0.2 um,
   12.3 mV sigma) moved both trim nodes and starved the units. The pedestal
   sinks and their reference went to L = 1 um, the units and their reference
   to 3.4 by 1.8 um (same area, W/L near 2), and stage 2 to a 400 uA tail
   with 2.0 kohm loads. The worst sample now spans 322.4 mV at slow_cold and
   365.6 mV at slow_hot (dac, 40 samples, extracted core), and the
   dac_span_mismatch row holds it. The units' headroom in the worst sample
   at slow_cold is 192.6 mV, under the 0.22 V that the plan asks for, and the
   span at fast_cold (546 mV) is over the plan's 450 mV; both are listed.

Span spread from the reference mirrors
   The DAC span ran from 371.6 mV at slow_cold to 545.9 mV at fast_cold
   (dac, extracted core), over the plan's 450 mV at tt and fast_cold. 0 V
   sense sources in a private copy of mt_bias showed that the two shares of
   ibias_dac, weighted 5 to 11, keep their I R within 1.7% over the
   corners. The mirrors did the damage: the 0.5/0.5 um share mirrors
   carried 1.11 to 1.31 times their share of a 5/0.5 um diode unit from
   slow_cold to fast_cold, and MDAC, whose drain sits 0.15 to 0.48 V above
   MSUM's, gave 0.52 to 0.555 of the sum. The shares are now stacks of the
   diodes' own units (two stacks of four from pb, one unit and a stack of
   four from vd), and a cascode (MCAS, biased by MCD) holds MDAC at MSUM's
   Vds. A first cut with five stacks on vd loaded the Vbe/R loop and left
   38.9 degrees at fast_cold (bias_loop), so vd drives five units. The span
   is now 394.0, 340.9, 359.8 and 433.3 mV at tt, slow_cold, slow_hot and
   fast_cold (``signoff sim signoff/mirrortrim.toml dac --corner
   tt,slow_cold,slow_hot,fast_cold --samples 0``), and the smallest of 40
   samples spans 316.1 mV at slow_cold (``dac --corner slow_cold``). Note
   that the step beside mid code is 15.0 mV at fast_cold, more than the
   14.3 mV that a 450 mV span gives on average, because stage 2 compresses
   the ends of the range. The trim rows are judged at the slow corners,
   where that step is 12.1 and 12.3 mV. The loop keeps 66.6 and 49.9 degrees
   at slow_cold and fast_cold (bias_loop), and calibrate finishes at 796.2
   and 736.1 ns there.

Unit headroom at slow_cold
   The DAC units keep 221.4 mV at codes 0 and 63 at slow_cold nominally,
   but only 194.1 mV in the worst of 40 samples (dac, ``--corner
   slow_cold``, with the mirrors above). The spread (sigma about 12 mV) is
   there at mid code already. Three attempts, none taken:

   * Half of ibias_1 from the Vbe loop (MP1V), so stage 1's drop grows at
     cold: 260.7 mV nominally and 236.5 mV in the worst sample, but the
     smallest span of 40 samples fell to 303.4 mV at slow_cold.
   * MD1 as four fingers with ibias_1 at 80 uA, since the tail mirror's
     diode was the smallest device in the trim nodes' common mode: the room
     spread only fell from 12 to 11 mV, worst 203.0 mV.
   * Both together: 260.7 mV nominally and 241.8 mV in the worst sample at
     slow_cold (259.4 mV at slow_hot), but the smallest span was 300.2 mV.

   Each change that lowers the trim nodes at slow_cold lowers stage 2's
   input and its tail with them, and stage 2 then compresses the span. At
   1.08 V the room and the span's worst sample trade almost one for one, so
   dac_unit_headroom stays open. More room at stage 2's input (a level shift
   or a PMOS second stage) is the next step. The span row holds every
   sample, so the units that lose room still steer enough current.

Flow bench inside a parallel make
   Once the crossings ran beside the receive chain under ``make -j2``, the
   flow bench failed in the clean-clone CI run of commit 43cb71d: the
   OpenROAD flow's own make inherited MAKEFLAGS, joined the job server and
   ran its steps out of order ("No rule to make target
   2_1_floorplan.sdc"). The Makefile now starts every signoff run with
   MAKEFLAGS, MFLAGS and MAKELEVEL removed, and the flow bench passes under
   ``make -j2`` (route violations 0, setup 14.38 ns, hold 0.094 ns).

Bracketed instance names
   ngspice's alter cannot address XMU5[31], so the drift script writes
   copies of the netlists with plain names.

Input match after the core was drawn
   Since the drawn core is simulated from its extraction, the block decks
   include the bare schematics without the wire-load estimates that the
   match was tuned with. detector_match now gives S11 at 60 GHz of -4.0,
   -9.4, -9.8 and -1.4 dB at tt, slow_cold, slow_hot and fast_cold, with the
   best match between 62.6 and 69.4 GHz, against -11.9 to -13.0 dB at the
   typical and slow corners before. The detector_bias bench gives 34.0 mV of
   envelope at slow_hot and 50 uA, against the 28.4 mV that the detector
   bench gave with the wire loads, and the whole chain on the extracted core meets
   its swing and bit-error rows at every corner, so nothing was retuned. The
   match of the extracted core itself has no bench yet; a deck that feeds the
   input network into the extracted core through the whole chain is the next
   step, and the datasheet quotes no S11 until then.

CI time
   The whole CI run (.ci/run on a clean clone, empty HOME, eight cores) took
   59.5 minutes and 381 CPU minutes at commit f0480d0, against 40 minutes
   allowed. The trim samples, the link runs and the crossings carry most of
   it, and ngspice spends about 90% of each whole-chain run evaluating
   devices (calibrate at tt: 110 of 124 s is matrix load). Three attempts:
   the trim's sweeps were narrowed (held code over ±30 uA, mid code at twice
   the step); the trim's calibration transient runs at reltol 1e-3, which
   takes 40% fewer steps and held the same codes in the samples compared at
   slow_cold and slow_hot, while the sweeps stay at 1e-4; and the MOS dummies
   became poly (Drawn core, above), a quarter of every whole-chain step. At
   commit 5ce42db the run took 46.6 minutes and 286 CPU minutes, with the
   model, logic and flow benches and the model's fault added. The spec check
   took 37.1 minutes for 249 CPU minutes of runs: the four link runs at
   -15 dBm start last, at about 26 minutes, and the fast_cold one alone takes
   10.5 minutes, so the last 10 minutes run on four cores or fewer. The
   planted faults take 5.7 minutes more, most of it the swing fault's four
   runs. Starting the -15 dBm links first is the next step.

   A fourth attempt took the run from 46.6 to 40.8 minutes. signoff starts
   runs in the order of the rows and of each row's corners, the locked rows
   first, so strong_signal moved into signoff/benches/link.toml, which is
   included ahead of the other benches' rows, with fast_cold listed first.
   The crossings run beside the receive chain (``make -j2``). The trim's
   sweeps cover ±16 uA at the held code and ±40 uA at mid code on the same
   grid, and gave the same codes and residuals in the samples compared
   (``trim --corner slow_cold --samples 2``). The swing bench keeps 1.5 ns of
   carrier-on window after its 2 ns of settling and gave the same swing
   within 0.02 mV at every corner. The calibrate bench runs at reltol 1e-3
   with a third fewer iterations and the same done and bias_ok times within
   0.05 ns at the locked corners and the five crossings. The model's carrier
   record comes from two decks side by side (the chain model results give
   the comparison). A fault reruns its row two
   corners at a time, so the planted faults now take 3.1 minutes instead of
   4.3. In the clean-clone CI run of commit cc5c2d0 (``.ci/run``, empty
   HOME, eight cores) the whole run took 40.8 minutes and 295 CPU minutes,
   and the spec check of the receive chain 37.1 minutes. The locked rows
   still start all 80 trim samples before the -30 dBm links, so the nine
   links at -30 and -15 dBm and at 1.244 Gb/s started about 24 minutes in,
   and the fast_cold one at -15 dBm (10.8 minutes) ends the spec check. Two
   trials did not help and were not kept: a trim that starts from its
   operating point at full supply held the same codes but its calibration
   took longer, because the operating point needs gmin stepping and the
   search itself takes 680 ns, and a sinusoidal bench clock took 15% fewer
   time points but the same CPU time in the calibrate bench. ci_time stays
   open. A cheaper trim calibration, whose 80 runs take a third of the CPU
   time, is the next step.

   A fifth attempt took the run under 40 minutes, in two steps. First, the
   trim bench had handed the code from the logic to its bench sources
   through seven kit muxes and seven kit buffers, a fifth of its devices;
   they are now ideal selectors in the bench, and the trim's 80 runs took 84
   minutes instead of 106 (CI runs of commits 67dc79c and cc5c2d0, on a
   slower day for the first). A trim sample then still spent 39 of its 56 s
   in the calibration transient, whose 3,700 time points came 74 to each
   20 ns clock cycle even while no code moved: every edge of the bench's
   analog clock, and of the kit buffer behind it, cut the step of the whole
   chain. So, second, the logic harness takes its 50 MHz clock from a
   digital source (d_osc) straight into the logic, first rising edge at
   5.05 ns as before; the clock comes from outside the IP and only the logic
   takes it. That alone took a sample's calibration from 38 s to 20 s
   (``trim --corner slow_hot``, nominal, both with the selectors) with the
   same code and residuals. The calibrate bench, whose
   step had been held at 200 ps, now steps up to 1 ns between the clock
   events: against 200 ps with the digital clock, done stayed within
   0.01 ns and bias_ok within 0.5 ns at tt and slow_cold, with the same
   codes. Against the run of commit cc5c2d0 done moved by about 0.1 ns
   (756.1, 796.2, 776.2 and 736.1 ns then at tt, slow_cold, slow_hot and
   fast_cold, 756.1, 796.1, 776.1 and 736.0 ns now). The trim's calibration was
   tried at 1 ns too, and in the CI run of commit 81d960a 3 of 40 samples at
   slow_cold (5, 12 and 27) stopped with "timestep too small" in the
   reference's HBT, so it keeps 500 ps, at which all of the first 27
   converge (``trim --corner slow_cold --samples 27``); nine of them that
   converged at both steps (1 to 4, 6, 10, 11, 13 and 26) gave the same
   codes and residuals at both. In the clean-clone CI run of
   commit bb87a88 (``.ci/run``, empty HOME, eight cores) the whole run took
   36.1 minutes and 253 CPU minutes, the trim's 80 runs 56 minutes against
   84 in the run of commit 67dc79c on the same machine, and the cores stayed
   busy until the last two links. ci_time is met.

   The kit muxes had mismatch draws of their own, so the 40 draws of each
   trim sample's circuit changed with them. trim_yield holds at 40 of 40 at
   both slow corners (worst 7.48 and 6.00 mV), and trim_other_end went from
   30 and 27 of 40 to 25 and 24 of 40 (worst 35.0 and 37.3 mV) on the new
   draws, with the same circuit; that row was open before and stays open.

   The two searches and the cascoded reference undid this. In the
   clean-clone CI run of commit d6c331c a trim sample took 3.4 CPU minutes
   (about 140 s of calibration and 90 s of sweeps), and with the crossings on
   eight cores beside the receive chain 16 runs shared the eight cores, so
   the four links at -25 dBm were stopped at their 20-minute time-out. A
   sixth attempt: the crossings run on two cores, the held sweeps cover
   ±8 uA and the mid-code sweep ±32 uA (largest trips seen 1.6 and 22.3 uA),
   the start-up transients end 600 ns after their ramp and calibrate at
   1.1 us, and every run prints its own CPU time. A trim sample then took
   2.5 CPU minutes (80 samples, 202.7 CPU minutes) in the clean-clone run of
   commit 108b134 (no sample was compared at both sweep widths). But there
   the links at -25 dBm were stopped at their 40-minute time-out too. The
   one link that ended (1.244 Gb/s at tt) took 19.7 CPU minutes for 31,654
   time points, 37 ms a point against about 11 ms in the run of commit
   bb87a88, so a 622 Mb/s link needs about 39 CPU minutes. The ngspice
   runs still going at 96 minutes were stopped from outside the run, which
   then ended at 111.5 minutes with SIGNOFF FAIL for the receive chain.
   The link's time-out is now 60 minutes. Two trials were not kept: the
   feed units as fingered devices (below), and the swing bench at
   trtol 0.4 with steps up to 500 ps outside the carrier, which took 698
   against 436 CPU seconds at tt and moved the swing from 433.0 to 427.5 mV.
   ci_time stays open, and a cheaper whole-chain time point (fewer devices in
   mt_bias) is the next step.

   A seventh attempt made the feed arrays fingered devices (below). The
   clean-clone CI run of commit c2782ac then took 96.3 minutes and 612 CPU
   minutes, with every link ended: 18 to 29 CPU minutes for each link at
   622 Mb/s (293 for the 13), 151 for the 80 trim samples. The spec check
   took 85.6 minutes and the planted faults 10.0 after it. The links at -30
   and -15 dBm started 43 to 61 minutes in, after the locked trim samples,
   and the last of them ended the spec check. ci_time stays open. The
   logic harness's 17 output drivers (kit buffers, 68 devices on lines that
   stay still once the code is held) are the largest group left after the
   reference.

Hand-drawn core, first builds
   Reused Tcl variables in one long script (x_gate, y_top, y_out) silently
   moved later wires and labels, and one vdd Metal5 line ran out to the last
   switch gate and shorted sink_ref to vdd; each section now has its own
   names. A Tcl expr ternary returned the key "00" as the number 0 and broke
   an array lookup in the gate-driver loop, so the keys are chosen with
   lassign and if. LVS caught a vss Metal1 vertical over XR2's contact heads,
   which joined bb_n to ibias_n, MIM bottom-plate tabs drawn beside the plates
   instead of on them, a tail tap strip that stopped short of the vss rail,
   and, in the first attempt on the unit lanes, unit1's lane running beside
   unit_round's riser (the two links swapped places). DRC asked for wire ends
   0.05 um past every via, pads where a via alone fell under the minimum
   metal area, more room between the stage 2 dummies and the R1 bars, and a
   substrate tap strip under stage 1.

Input swap fault against the hand-drawn script
   The planted fault stage1_inputs_swapped patches mt_amp's schematic and
   the layout script alike, and its layout hunk was written against the row
   placer's stage 1 row, so it no longer applied (faults check of the
   clean-clone run of commit 108b134). A first redraw on a copy sent the P
   columns' gates down on Metal3 and the N columns' on Metal4, but the N
   columns' Metal4 risers met the Metal4 pad of XCN1N's top plate (gate_n),
   and LVS found the two gates merged, with a Metal4 end-cap DRC error
   besides. The patch now taps each N column's gate one drain column further
   in, 0.89 um clear of that pad, and runs the Metal3 gate_n line out to the
   P columns. On a patched copy ``signoff run signoff/mt_core.toml -j 2``
   gives DRC and LVS clean, and ``signoff sim signoff/mirrortrim.toml swing
   --corner tt`` gives -429.83 mV, so the swing row fails as it must. The
   patched core's bandwidth falls to 290 to 440 MHz, because the
   neutralisation caps then join each stage 1 gate to its own drain and act
   as Miller capacitors.

Feed units as fingered devices
   mt_bias had 421 devices, 282 of them the 0.5/0.5 um feed units, and each
   was evaluated at every step. A short link with the carrier on for most
   of its time (tt, -25 dBm, 36 bits at 4.976 Gb/s, ``link --corner tt --at
   rate_mbps=4976``, 12,320 time points) and ``rusage all`` put 91% of its
   time in device loads, about 4 Newton iterations an accepted point and one
   rejected point in four. A larger trtol gave fewer points and more
   iterations for the same CPU time, and KLU saved 6%, so fewer devices was
   the way.

   Each feed array first became one device of as many unit fingers (MPP 73,
   MPN 47, MR5 to MR1 32 to 2, MPFD, MPE and MPD 33 each), with the units'
   own diffusion areas and perimeters summed, leaving mt_bias 150 devices.
   The short link took 258 against 425 CPU seconds. The kit scales the
   threshold and mobility draws with the square root of a device's whole
   area, but it draws the channel length once per device (sigma 2 nm,
   0.4% of a unit's current) whatever its fingers, where 73 units average it
   to 0.05%. In the clean-clone CI run of commit c2782ac the feed arrays'
   current spread therefore came out wider than the units', the offsets
   before trim spread to -171.4 to 141.5 mV, and trim_other_end missed at
   slow_cold (38 of 40; samples 37 and 39, ratio codes 12 and 11, 14.49 and
   12.39 mV at the other end). The pumped and replica feeds and the ratio
   groups are now devices of 8 unit fingers (MPP eight of them and MPP8 of
   9, MPN five and MPN5 of 7, MR5 four, MR4 two), which brings the length
   term to about 5% of the array's sigma. MPFD, MPE and MPD stay whole,
   since they set pf for both sides alike. mt_bias has 167 devices.

   A first trial of the whole array set stopped the startup bench's start
   from zero supply at 35 ns at tt ("timestep too small" in the Vbe/R loop's
   junction), and a trial that kept MPFD, MPE and MPD as units stopped on
   the 10 ns ramp at slow_hot (at 19 ns, in the detector's junction). A
   later trial of the whole array set, on the present benches, converged in
   every case. The runs of the whole arrays, all on the schematic block
   (``signoff sim signoff/mirrortrim.toml BENCH --corner ...`` and the same
   on signoff/crossings.toml):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Start-up settle (ns)
        - bias_ok_settled (%)
        - done (ns)
        - Supply change (%)
      * - tt
        - 77.55
        - 3.25
        - 796.06
        - 1.26
      * - slow_cold
        - 120.08
        - 3.70
        - 836.08
        - 1.51
      * - slow_hot
        - 121.42
        - 4.07
        - 816.08
        - 1.86
      * - fast_cold
        - 82.39
        - 3.26
        - 776.05
        - 1.21
      * - tt_wcs_low_cold
        - 98.02
        - 2.83
        -
        -
      * - tt_bcs_low_cold
        - 82.77
        - 2.63
        -
        -
      * - slow_bcs_low_cold
        - 108.66
        - 3.50
        -
        -
      * - fast_wcs_high_cold
        - 100.36
        - 3.18
        -
        -
      * - fast_low_hot
        - 78.54
        - 1.80
        -
        -

   bias_ok rose in 20 of 20 mismatch samples at fast_cold and at
   fast_wcs_high_cold (ok_x 1.14 to 1.22 V), and the bias loop's phase
   margin is 55.6, 64.2, 62.2 and 49.1 degrees at the four corners, the
   same figures as the unit arrays gave.

   With the arrays split into 8-finger devices, the startup bench gives the
   same settle times within 0.2 ns and the same bias_ok_settled within
   0.01% at the nine corners, and bias_ok rose in 20 of 20 mismatch samples
   at fast_cold and at fast_wcs_high_cold (ok_x 1.16 to 1.22 V). In the
   trim bench 2 of 80 samples (slow_cold 22, slow_hot 4) then stopped on
   the supply ramp with "timestep too small" in the reference's junction
   XQ1. A teraohm from every node to ground (rshunt, as in the startup
   deck) or 1 aF on every node (cshunt) let both run through their
   calibration on copies of their decks (reltol 1e-4 was slower and was
   stopped before it ended), so the trim deck carries the rshunt, and all
   80 samples were run again (``signoff sim signoff/mirrortrim.toml trim
   --corner slow_cold --samples 40`` and the same at slow_hot). Of the 78
   samples that ran both without and with it, every one kept its codes and
   its residual at the other end, and five moved their own residual by at
   most 0.02 mV. trim_yield and trim_other_end
   then hold 40 of 40 at both corners, with the worst residual 2.63 and
   2.43 mV where trimmed and 11.09 and 9.06 mV at the other end, and the
   offsets before trim span -141.8 to 94.9 and -159.1 to 115.5 mV. The
   samples that missed with the whole arrays, 37 and 39, hold 11.09 and
   9.10 mV at slow_cold (ratio codes 14 and 12), and the two that had
   stalled, slow_cold 22 and slow_hot 4, ended with the rest.

   The split arrays' other runs, outside a whole CI run: calibrate,
   bias_supply, bias_loop, bandwidth and noise at the four corners give the
   same done times within 0.1 ns, the same supply changes and loop margins,
   and 883.9, 732.1, 846.3 and 954.1 MHz (0.8 to 0.9 MHz below the whole
   arrays); calibrate and bias_supply at the five crossings give done 776.1
   to 836.0 ns and changes of 1.12 to 2.69%. As a check of convergence
   only, links of 36 bits at 4.976 Gb/s, far past the chain's bandwidth, ran
   to their end at the four corners and at -30, -25 and -15 dBm (``link
   --corner CORNER --at rate_mbps=4976``). The link at -25 dBm and 622 Mb/s
   is error-free at the four corners (2.39 mW at tt), and the swing is
   433.0, 372.7, 336.5 and 387.6 mV, within 0.05 mV of the whole arrays'.
   The links at -30 and -15 dBm and at 1.244 Gb/s and the model bench have
   not been run on the split arrays outside a whole CI run.

   The drift script's feed mirror group names the new devices. ``make
   drift`` has not been run on the fingered block, and its w and l cases
   now move each device's whole width rather than each unit's.

Trim sweeps read their code back
   With ideal selectors handing the code to the DAC, nothing showed which
   code the DAC actually held during a sweep: a deck that left the selectors
   on the logic's side (tried on a copy, ``trim --corner slow_hot
   --samples 2``) swept code 0 and would have reported its offset as the
   residual. Each sweep now writes the DAC's own code and rounding lines,
   and the trim bench fails unless every line sits within 10% of a rail
   throughout and they spell the held code (or mid code) with the rounding
   unit off. That copy now stops with "the DAC saw code 0 ... not code 29";
   the real deck gives the same codes and residuals as before at slow_hot
   (samples 1 and 2).
