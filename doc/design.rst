=================
Lemqa design note
=================

1. Devices at the corners
=========================

The headroom of every stack rests on the npn13G2 base-emitter voltage and on
the thresholds of the two MOS families. They were measured on single devices
with ``signoff sim bench/blocks/devices.toml devices --corner CORNER``
(schematic, kit models at each corner of the locked limits). The HBT is one
npn13G2 of Nx = 1, fed its emitter current with the collector at VCC. The
thresholds are constant-current values at 100 nA x W/L and 0.6 V drain
voltage (sg13_hv_nmos 10/0.45 um, sg13_lv_nmos 10/0.13 um).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vbe at 0.25 mA (V)
     - Vbe at 0.5 mA (V)
     - Vbe at 1 mA (V)
     - hv nMOS Vth (V)
     - lv nMOS Vth (V)
   * - tt, 27 C
     - 0.843
     - 0.856
     - 0.870
     - 0.604
     - 0.360
   * - ss_cold, -40 C
     - 0.910
     - 0.922
     - 0.934
     - 0.720
     - 0.468
   * - ss_hot, 85 C
     - 0.783
     - 0.804
     - 0.838
     - 0.627
     - 0.375
   * - ff_cold, -40 C
     - 0.916
     - 0.925
     - 0.939
     - 0.579
     - 0.355

The plan assumed a Vbe near 0.95 V and an hv threshold near 0.7 V at ss_cold.
The measured Vbe is 20 to 40 mV lower at the current densities used, and the
hv threshold is 20 mV higher.

2. Headroom
===========

The stacks are recomputed below at ss_cold (VCC = 1.42 V, -40 C), the corner
with the least headroom, with the values of section 1.

.. list-table::
   :header-rows: 1

   * - Stack
     - Levels at ss_cold
     - Consequence
   * - Pair over the tail DAC
     - Bases at VCC - 0.2 V = 1.22 V, Vbe about 0.92 V, so the emitters sit
       near 0.30 V. About 0.27 V remains under the degeneration for the
       steering switch and a DAC unit.
     - DAC units run at a small overdrive in long devices; the switch gate
       swings to the VCC rail, which leaves the switch 0.7 V of overdrive
       over its 0.72 V threshold.
   * - Injection cascode
     - The lv nMOS common gates at VCC = 1.42 V carry about 1 mA each, and
       with their bulk at VSS the body effect puts their sources, the
       npn13G2 collectors, at 0.57 V (0.67 V at tt). A source at 0.75 V
       would leave only 8 uA/um.
     - The npn13G2 base-collector junction is forward-biased by about 0.41 V
       at ss_cold. Its diode current is negligible at -40 C, and its cost in
       transit frequency is inside the measured seed of 4.5 dB.
   * - Limiter
     - Bases near 1.27 V, emitters near 0.35 V.
     - rppd tails, which need no drain voltage.
   * - Output buffer
     - Tank at VCC, emitters near 1.42 - 0.92 = 0.50 V; at 250 mV of swing
       the outputs go down to about 0.38 V.
     - The npn sinks keep their emitters only 50 to 90 mV above VSS and
       their collectors near saturation at the slow corners, which is where
       the buffer compresses (failures 10.7); the detector is AC-coupled
       with its own bias.

3. Blocks as built
==================

Every block is a hand-written SPICE subcircuit in ``spice/``, one block a
file, with its wire loads kept apart at the end of the file. The pair, the
balun and the DAC carry the wiring of the drawn core's extraction at tt,
couplings between signal nets included, so the receiver benches see the
drawn wiring (failures 9.10). The table below gives the function of each
block, its main devices and the bench that was run on it alone. Figures are
from the schematic at tt unless a corner is named; the block benches were
run during the design of each block and were not repeated on the final
commit unless the table says so.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - As built
     - Block bench and result
   * - sro_pair
     - Two npn13G2 (Nx = 1) per side, each with a 10.6 ohm emitter
       resistor drawn as two 32 um rppd halves in series; 5.4 x 5.4 um
       cap_cmim feedback capacitors, sized for P1dB at the calibrated gain;
       bases at 0.865 VCC; a 5.75 um cap_cmim across the tank, sized with
       the extracted wiring. Damper: one
       6/0.13 um sg13_lv nMOS coupled to TP and TN through two 0.3 pF
       cap_cmim, its channel held at 0.233 VCC through 10 kohm, its gate on
       DMP.
     - ``bench/blocks/core_tb.sp`` with bench-driven gates, rerun at the
       four corners on commit a0e5a33: quenched time constant 31 to 42 ps,
       tail fall at code 31 55 to 65 ps, collector-emitter voltage at most
       1.43 V, P1dB at the code nearest 30 dB -35.8, -37.1, -34.4 and
       -34.9 dBm at tt, ss_cold, ss_hot and ff_cold. With four devices a side the current for 30 dB spread 5.4 to
       1 over the corners, because the devices ran far below peak fT; two
       bring it to 4.3 to 1.
   * - injection_balun
     - A common-base npn13G2 into TN (0.45 mA) whose emitter terminates
       RFIN, and a common-emitter npn13G2 into TP (1.4 mA, emitter resistor
       bypassed by 0.4 pF), under equal 16 um sg13_lv common gates with
       their gates at VCC, biased from one 0.2 mA replica: 12.4 mS at 60 GHz.
     - Same bench on commit a0e5a33: seed 5.5 dB at tt, 4.0 dB at ss_cold,
       0.2 dB at ss_hot and 4.0 dB at ff_cold; the extracted wiring costs
       about 4 dB against the first estimates. S11 -10.7 dB and reverse
       isolation 67.1 dB at tt (devices bench, before the wire loads of the
       extraction).
   * - tail_dac
     - IREF (100 uA PTAT) mirrored eight times into a 408/0.5 um sg13_hv
       reference diode, plus a hot boost: IREF across an rppd gives a PTAT
       level that meets an npn13G2 Vbe near 40 C at tt, and the excess over
       Vbe is mirrored 8.5 times into the diode, for more current at
       ss_hot and none at tt or the cold corners. Units are
       10/0.5 um (about 17.9 uA at tt), each a separate instance. A base of
       70 units, bits 0 to 3 of 1, 2, 4 and 8 units, and bit 4 a 44-unit
       segment that also turns on a source switch (XMSB) under a second unit
       group behind each of bits 0 to 3, so the upper 16 codes step 3.2
       times coarser. Bit 4's switches are driven by two thick-oxide
       inverters on VCC, and a 7 um cap_cmim from CODE4 to NG returns the
       charge of its edge. The 320 um steering pair has 35 ohm gate
       resistors and dumps into a replica of the pair's emitter node (two
       npn13G2 Nx = 2).
     - Core bench on commit a0e5a33: code 0 gives 28.1, 16.7, 12.4 and
       14.5 dB and code 31 52.5, 31.1, 33.4 and 56.0 dB at tt, ss_cold,
       ss_hot and ff_cold; the code nearest 30 dB is 2, 29, 22 and 5, with
       a step of 0.47 to 1.91 dB there. The step from code 15 to 16 settles
       in 1.68 to 2.20 ns, slower than the 1.45 to 1.68 ns with the first
       estimates, because ND and NG carry 440 to 480 fF of wiring.
   * - tank
     - 30.3 pH per half with 0.7615 ohm in series, Q = 15 at 60 GHz.
     - Resonance 57 to 64 GHz over the corners with the pair's capacitance.
   * - quench_limiter
     - AC-coupled input and two npn13G2 CML stages with rppd tails, each
       polarity AC-coupled into a self-biased thin-oxide inverter chain on
       VDD and a thick-oxide pull-up on VCC for each switch gate. Each
       pull-down is a 200 um thick-oxide cascode with its gate at VCC over a
       48 um thin-oxide nMOS that turns off at the growth start and a 64 um
       one that follows it through 1.6 kohm and 64 um2 of cap_cmim from the
       other gate. SMPB is sensed from SWG through a 4-square rppd, SMP is
       its inverse, QCK comes
       from SMP's driver through a 0.5-square rppd, STB is SMP inverted, DMP
       the NOR of the early on-phase and SMP. While SWG rests low a
       0.5 um thick-oxide pMOS feeds 1.5 to 7 uA into the SWGB chain's
       input, so that at tt and ff SWGB rests on when the clock stops and
       the DAC current keeps its path to the replica; its gate follows
       SWG through 5 ns, so it is off while the clock runs. 31 MOS.
     - ``bench/blocks/quench_tb.sp``, rerun at the four corners on commit
       11ac6e4: tail duty 43.8 to 50.5 %, tail fall 70 to 112 ps, SMP 14 to
       61 ps after the tail's 50 % fall, DMP up 2 ps before to 53 ps after
       the fall at tt, ss_hot and ff_cold but not through half of VDD
       within the period at ss_cold (dmp_after_fall_ps 1028 ps, the next
       period), toggles at 2 GHz at tt and ff_cold only, 3.44 mA from VCC
       and 2.32 mA from VDD at tt.
   * - output_buffer
     - npn13G2 (Nx = 2) followers with about 120 ohm base resistors; each
       sink is an npn13G2 (Nx = 1) whose base is driven from the opposite
       tank side through 12 fF, so it pulls hardest while its own output
       falls; a 0.18 mA reference is scaled up by the emitter resistor ratio
       to about 1.8 mA a sink at tt.
     - ``bench/blocks/output_tb.sp``: +1.26 dB at 60 GHz at tt (-0.64 to
       +1.81 dB over the corners), 0.30 dB of compression at 250 mV at tt
       (1.06 and 1.12 dB at ss_cold and ss_hot), 3.80 mA at tt, input
       resistance 3.2 kohm a side at tt and -2.0 kohm at ff_cold. Rerun at
       tt on this commit: +1.26 dB, 3.80 mA.
   * - envelope_detector
     - Tracking detector and replica, four npn13G2 (Nx = 1) per device at
       about 200 uA a pair, 450 fF coupling, levels from a Vbe-multiplier
       rail; each output held by one 12/0.13 um lv nMOS switch on SMP on the
       comparator's input capacitance, with a 2 x 2 um cap_cmim from SMPB
       to the held node in place of a dummy; the replica is switched the
       same way.
     - Same bench: 4.1 mV per dB at 100 mV, held level 0.31 to 0.36 V over
       the corners, held difference at 100 mV within +0.34 and -0.29 dB,
       2.35 mV sigma over 8 samples.
   * - comparator
     - 16/0.5 um pMOS followers on VDD lift the held levels by about
       0.45 V into an nMOS StrongARM on VDD clocked by STB, and a NAND latch
       with weak pull-ups holds DEC for the period. 25 MOS.
     - ``bench/blocks/comparator_tb.sp`` with 8.3 fF holds: no wrong
       decision at tt and ff_cold, 4 to 6 of 10 wrong at ss_cold and
       ss_hot, 256 to 416 ps, 42 fF input per side.

4. Timing of one quench period
==============================

The tail turns off about 0.4 ns and on again about 0.9 ns after each whole
nanosecond of the bench's quench clock at tt, and 0.2 to 0.3 ns later at the
slow corners. The benches therefore set each slot's tone and codes 0.15 of a
period into the growth and hold them with a bench-side track and hold until
QCK falls, so every slot starts at the beginning of a quench at every
corner, and the measurements count each period from that QCK fall. A sample
is read from its growth start (the tail current at 10 % of its on level) to
the next QCK fall, where the detector's sample switch opens.

SMP is sensed from SWG through a 4-square rppd and falls 14 to 61 ps after
the tail current's 50 % fall over the corners (quench bench), and 28.5 to
55.9 ps from the envelope maximum in the receiver (main, strobe_skew_ps,
which is printed without its sign). At -50 dBm the main bench's
sample_lead_ps puts it 28.6, 44.7 and 33.3 ps after the output maximum at
tt, ss_cold and ss_hot and 27.2 ps before it at ff_cold, where the pulse
(pulse_gain_db 31.75 dB) stands 1.9 dB over the sampled gain (schematic,
main runs of commit 11ac6e4 read by the measurement of the following
commit). The later sensing lets the search at ff_cold calibrate nearer the
output maximum, at the price of a damper gate that no longer reaches half
of VDD at ss_cold (failures 10.17). The held reading falls about 1.2 dB per 20 ps after the
maximum (failures 7.12 and 10.8), and the -40 dBm output lands between
3.37 dB under and 1.23 dB over its target
(cal_error_db, main). The steering drive puts the quench 60 to 150 ps
later against the quench clock than the first one did (at tt the tail
turns on 535 ps and off 477 ps after the clock edges, quench bench). STB
rises about 45 ps after SMP and the comparator decides in about 400 ps at
tt, within the quench. QCK comes from SMP's driver through a 0.5-square
rppd, rises with the next growth, and the logic samples DEC on the step
clock, one period after its strobe.

5. Calibration logic
====================

``rtl/lemqa_cal.sv`` holds the binary search on the tail DAC. Its reset is
asynchronous and is released through a two-stage synchroniser on QCK. The
search runs on QCK divided by two (the step clock), so its paths have 2 ns on
the slow library; the divider is reset by RST_N, and every register of the
step clock is reset by the synchroniser's output, which also falls at the
first QCK edge when RST_N is low from the start. The code starts at 16, the
trial of the most significant bit, and the bit under trial is a one-hot
pointer.

DEC is shifted into a three-stage history on every step with no logic in
front of it. A step samples the decision of the period before it, so each bit
takes five steps (ten quench periods) and, at its last step, the majority of
the decisions grown three, five and seven periods after the code changed
clears the bit under trial when the envelope was above the reference. The
next lower bit is then set for trial. DONE rises with the last bit, 50.0 ns
after the reset release in the main bench at tt (schematic).

The table below lists the ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - QCK, high during the growth, one period a quench
   * - rst_n
     - in
     - asynchronous reset, released synchronously
   * - dec
     - in
     - 1 when the held envelope is above the held reference
   * - code[4:0]
     - out
     - tail DAC code, 16 during reset
   * - done
     - out
     - high from the end of the search until the next reset

``make check-logic-timing`` synthesises the logic onto the slow library
(1.08 V, 125 C) and times it unplaced with a 5 % late derate, the step clock
declared as a generated clock. At a 1 GHz quench it shows no negative setup
or hold slack; DEC is constrained to settle 0.83 ns and to hold 0.63 ns after
a rising QCK. At a 2 GHz quench the step paths miss by 0.72 ns, which bears
only on the fast bench's stretch row. The check fails when a register is left
without a clock.

6. Drawn core
=============

``layout/lemqa_core.tcl`` draws the core in Magic: the pair, its feedback,
tank and damper capacitors, the damper and the bias divider
(``sro_pair``), the injection balun with its common gates
(``injection_balun``) and the tail DAC with the steering pair, the
reference and its boost, and the dump replica (``tail_dac``). The kit's
npn13G2 cells come from its GDS (Nx = 1) and from its KLayout PCells
(Nx = 2 and 4, ``layout/kit_devices.py``), read into Magic read-only; the
MOS, rppd and cap_cmim come from Magic's own generators. ``make layout``
writes ``build/layout/lemqa_core.gds`` and adds the rppd marker that Magic
leaves out (``layout/extblock.py``).

The pair's four devices sit in one common-centroid row (P N N P) at a
7.5 um pitch, under Metal4 collector and base buses 1.5 um apart; their
emitter halves are stacked under the row. The feedback, tank and damper
capacitors lie over the buses, mirrored about the pair's centre, with the
tank pins on the TopMetal1 bridges of their top plates. The fine DAC units
form a 4 x 4 common-centroid array (bit 0 and one empty place at the
centre); the base, bit 4 and the second unit groups are multi-finger
devices in two rows under two bands of Metal4 lines. The balun sits at the
pair's left with its collector lines at the heights of the pair's buses.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check (``signoff run signoff/lemqa_core.toml``)
     - Result
   * - DRC, the kit's KLayout deck
     - no violation
   * - LVS, Magic and netgen
     - 100 devices and 14 ports match
   * - Extraction
     - 2.3 pF of wiring capacitance (pex, wiring_fF 2346); 24 and 26 fF on
       TP and TN, 14 fF on each base, 115 fF on TAIL
   * - core_residue (extracted, code 31, -50 dBm)
     - 55.5, 38.3, 41.6 and 57.6 dB at tt, ss_cold, ss_hot and ff_cold
       against 30 dB: met, and the configuration signs off (SIGNOFF PASS,
       ``signoff run signoff/lemqa_core.toml`` on commit a0e5a33)
   * - Planted fault: one pair unit drawn on the wrong side
     - caught by LVS

The tank and feedback capacitors are sized for the extracted wiring
(failures 9.10) and for compression (failures 10.17). The table below
gives the trim range on the extraction, from ``signoff sim
bench/blocks/drawn.toml core_trim`` on commit a0e5a33 (code 0, 16 and 31
at -50 dBm, the output peak over the 1 mV source, and the carrier frequency
late in the growth at code 31), beside the schematic with the extraction's
wire loads (``bench/blocks/core.toml``, same deck).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 (dB)
     - Code 16 (dB)
     - Code 31 (dB)
     - Frequency at code 31 (GHz)
     - Schematic, codes 0 / 16 / 31 (dB)
   * - tt
     - 30.2
     - 45.6
     - 52.6
     - 60.1
     - 28.3 / 45.4 / 52.5
   * - ss_cold
     - 18.9
     - 25.3
     - 34.1
     - 59.1
     - 17.4 / 22.4 / 31.2
   * - ss_hot
     - 15.9
     - 29.0
     - 36.2
     - 58.2
     - 13.4 / 26.6 / 33.4
   * - ff_cold
     - 25.7
     - 53.5
     - 56.0
     - 62.7
     - 16.0 / 53.6 / 55.9

30 dB lies inside the trim range of this bench at ss_cold, ss_hot and
ff_cold on the extraction; at tt code 0 gives 30.2 dB, where the receiver's
own quench drive gives 22.7 dB at code 0 (openloop, schematic). At fast
transistors and 85 C code 0 already gives 50.3 dB (core bench at
ff_hot_low, section 7), so the gain cannot be calibrated there
(crossed-corners in signoff/pending). The
schematic reads 0.1 to 9.7 dB lower, so a search on the schematic can end
on a higher code than one on the extraction would.
Magic extracts every gate finger as a transistor (failures 9.8), which makes
a receiver bench on the extraction about five times slower, so the receiver
benches simulate the schematic blocks with the extraction's wire loads; the
blocks are compared in LVS without those loads (``build/lvs/``, made by
``make layout``).

The compress bench runs the receiver with the extracted core in
``signoff/lemqa_core.toml``, holding the code that the search ends on with
that core (8, 31, 31 and 1 at tt, ss_cold, ss_hot and ff_cold, found by
main runs on the extraction outside the sign-off). Its P1dB is -37.04,
-40.80, -37.71 and -35.64 dBm in the clean-clone CI of commit 350ba45, so
the p1db row is missed at ss_cold on the extraction (failures 10.18).

.. image:: plots/lemqa_core_layout.png
   :alt: drawn core

7. Crossed corners
==================

The locked corners move process, supply, temperature and passives
together. ``bench/blocks/crossed.toml`` runs each block's shortest bench,
and the proof bench, at eight corners that cross them within the
specification's ranges: slow and cold at 1.58 V (ss_cold_high), fast and
hot at 1.42 V (ff_hot_low), the MOS slow against fast passives and HBTs and
the reverse (ss_mos_fast_rc, ff_mos_slow_rc, ss_mos_fast_hbt,
ff_mos_slow_hbt), and the two skewed MOS corners (sf, fs). These runs are
not part of the sign-off; their results are in the table below, all from
the schematic. The proof columns were run on the circuits of commit
7e7f49b, with gear integration; the core and quench columns on commit
11ac6e4, with trap integration, both with the extraction's wire loads. The output column
comes from the output bench's runs during its design; that bench holds
none of the blocks that changed since.

``signoff/lemqa_crossed.toml`` adds fast transistors at 1.58 V and 85 C
(ff_hot_high) to the sign-off, with two collector-emitter rows, both on
the schematic with the hot boost at 8.5 times (figures from the
clean-clone CI of commit 350ba45). Code 31 reached on a
running receiver puts 1.591 V across a pair HBT (openloop). Code 31 held
from the operating point puts 1.593 V across it with the clock running
from the start and 1.594 V with the clock held in the quench phase until
2.25 ns (rest); the first growth after the rest reads at most 1.2 mV
above the periodic state's. The rest deck run with the drawn core's
extraction in place of its schematic, and its probes written by
``bench/tools/vce_probes.tcl`` from that extraction, reads 1.584 and 1.583 V
(working runs outside the sign-off).

The proof bench runs the whole receiver at code 16; the core, quench and
output benches run their blocks alone. The comparator bench makes 4 to 18
wrong decisions in 10 at every crossed corner and none decides 1 mV
correctly at ss_mos_fast_rc and ss_mos_fast_hbt.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 10 8 10 10 16 8 8 6 8

   * - Corner
     - Regeneration at code 16 (proof)
     - Seed (proof)
     - Residue (proof)
     - Tail duty % (proof)
     - Code 0 (core)
     - Code 31 (core)
     - Code nearest 30 dB (core)
     - Duty % (quench)
     - Tail fall ps (quench)
     - 2 GHz (quench)
     - Buffer compression dB at 250 mV (output)
   * - ss_cold_high
     - 26.0 dB
     - 5.6 dB
     - 54.0 dB
     - 44.8
     - 21.3 dB
     - 39.5 dB
     - code 17, 29.9 dB
     - 45.1
     - 95
     - no
     - 0.31
   * - ff_hot_low
     - 53.4 dB
     - 0.5 dB
     - 77.8 dB
     - 43.4
     - 50.3 dB
     - 56.3 dB
     - no (code 0 above 34 dB)
     - 43.0
     - 101
     - yes
     - 0.25
   * - ss_mos_fast_rc
     - 13.9 dB
     - -2.7 dB
     - 89.2 dB
     - 37.4
     - 5.9 dB
     - 25.3 dB
     - code 31, 25.3 dB (the top code)
     - 35.8
     - 174
     - no
     - 0.96
   * - ff_mos_slow_rc
     - 42.0 dB
     - 10.1 dB
     - 60.8 dB
     - 43.7
     - 45.5 dB
     - 55.5 dB
     - no (code 0 above 34 dB)
     - 48.2
     - 68
     - no
     - 0.05
   * - ss_mos_fast_hbt
     - 48.1 dB
     - 5.0 dB
     - 56.4 dB
     - 40.9
     - 52.8 dB
     - 56.4 dB
     - no (code 0 above 34 dB)
     - 44.5
     - 128
     - no
     - 0.32
   * - ff_mos_slow_hbt
     - 21.4 dB
     - 1.3 dB
     - 84.9 dB
     - 42.4
     - 12.7 dB
     - 40.4 dB
     - code 21, 29.8 dB
     - 48.2
     - 67
     - yes
     - 0.23
   * - sf
     - 39.0 dB
     - 3.8 dB
     - 61.5 dB
     - 44.5
     - 28.3 dB
     - 52.4 dB
     - code 1, 29.6 dB
     - 44.5
     - 100
     - yes
     - 0.30
   * - fs
     - 40.1 dB
     - 4.0 dB
     - 70.2 dB
     - 42.4
     - 28.0 dB
     - 52.7 dB
     - code 2, 30.3 dB
     - 42.8
     - 103
     - yes
     - 0.30

Where the HBT, capacitor and resistor corners do not move with the MOS and
the temperature, the base current and the hot boost no longer centre the
trim range. Three of the eight corners cannot be calibrated, because
code 0 already gives 45.5 to 52.8 dB, and at ss_mos_fast_rc even the top
code gives only 25.3 dB, under the window (failures 10.9). The steering
drive, the damper gate and the output buffer keep working at every crossed
corner, with the same misses as at the locked ones (duty, fall, 2 GHz at
ss_cold_high, the slow MOS corners and ff_mos_slow_rc, compression at the
slow ones). These results are on
``crossed-corners`` in ``signoff/pending``.


8. Planted faults
=================

Each planted fault is a patch under ``tests/faults/`` that the sign-off
applies to a copy of the project; its first lines say that it is a
deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - ``pair_unit_wrong_side`` (layout)
     - the third npn13G2 of the pair's common-centroid row placed as a P
       unit, so it is wired to TP and BP
     - LVS of ``signoff/lemqa_core.toml``
   * - ``dac_base_width`` (circuit)
     - a dropped digit in the width of the DAC's base segment (69.6 um
       instead of 696 um), 7 units instead of 70
     - ``function_typical`` in ``signoff/lemqa.toml``: the proof bench's
       regeneration at code 16 falls from 36.1 to 12.8 dB at tt
       (``signoff sim`` of the proof bench on commit 11ac6e4 and on a copy
       with the patch applied)
