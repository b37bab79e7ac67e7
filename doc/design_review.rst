=============
Design review
=============

1. Review of the plan
=====================

The plan was reviewed before any circuit was drawn. Each reviewer had the
specification and the plan only and worked concrete cases by hand. Nine
findings were accepted and one was rejected. Each accepted finding is covered
by a figure that a bench of this project prints, as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One level or phase per quench period: the residue of a period is
       regenerated with the next seed, so the first -56 dBm sample after the
       -40 dBm calibration tone read 2 to 4 dB off, and a 0 deg sample after
       -30 dBm moved 26 to 52 deg. The quenched tank decays with 80 ps, not 64 ps.
     - function, phase
     - Two periods of no tone after calibration and four after the top of the
       sweep; every condition held two periods and the second measured.
     - main: ``carry_error_db``, the -50 dBm gain in the sweep against the
       one at phase 0 deg
   * - R2
     - With a feedback ratio of 0.25 or less, compression starts at a base
       swing of about 0.55 x 2VT, so P1dB fell to -41 dBm at -40 C and the
       -40 dBm calibration tone was compressed 0.6 to 1.3 dB.
     - p1db
     - Feedback ratio near 0.15 to 0.2 or emitter degeneration, P1dB aimed at
       -36 dBm at -40 C; the sweep ends at -24 dBm and prints that level as a
       lower bound when no 1 dB point is found.
     - main: ``p1db_dbm`` at ss_cold and ff_cold
   * - R3
     - A smaller feedback ratio raises the saturated swing; code 31 at ff_cold
       with a large input reached 1.60 V collector-emitter.
     - breakdown
     - Pair bases biased from VCC, degeneration, trim range above code 16 kept
       to what ss_hot needs.
     - openloop: ``vce_max_v`` at code 31 and -24 dBm at ff_cold
   * - R4
     - Detector mismatch came to 2.4 to 3.1 dB at 3 sigma with one HBT per
       device, because npn13G2 area is drawn with 10 % sigma per instance.
     - gain at 3 sigma
     - Four instances per detector and replica device, comparator offset of
       1 mV sigma or less, slope of 3.5 mV per dB or more.
     - ``gain_mismatch`` (8 samples at tt)
   * - R5
     - The envelope maximum is a peak: with a 40 ps tail edge a strobe 30 ps
       off read 1.1 dB low, always low.
     - gain margin
     - Two-pole tail edge of 70 to 100 ps, strobe taken from the switch-gate
       node, skew of 15 ps or less.
     - main: ``strobe_skew_ps``; proof: ``tail_edge_ps``
   * - R6
     - The quench kick is a fixed vector: at 10 % of the seed an adjacent
       spacing moves 8.7 deg, and -65 dBm lands 4 to 7 dB off the line.
     - phase, linearity
     - Kick held to 2 % of the -50 dBm seed by the smooth tail edge and four
       instances per pair side.
     - main: ``kick_db``; ``phase_mismatch``
   * - R7
     - At ss_cold the steering switch needs about 250 um and 0.7 pF per gate
       for a 0.1 V drop, which the limiter's current could not slew in 100 ps.
     - power
     - A sized switch driver with the gate high near 1.3 V, and a power table
       that holds the driver and the logic.
     - proof: ``tail_edge_ps``; main: ``power_mw``
   * - R8
     - Rows with samples run at the typical corner only, so gain and phase
       were not judged at the other corners; CI came to 52 to 76 minutes.
     - rows, CI time
     - Separate gain and phase rows at every corner beside the mismatch rows;
       main bench budget of 8 CPU minutes; CI aimed at 35 minutes.
     - the locked limits; bench CPU times and CI wall time in the README
   * - R9
     - At a 2 GHz quench the off-phase is 250 ps, so residue decay and
       regeneration are of the same size and one sample measures
       recirculation.
     - stretch figure
     - The fast bench measures in steady state and prints the residue beside
       the gain.
     - fast: ``residue_db``
   * - R10
     - The replica offset was thought to drift +18 % and -12 % over
       temperature because VREF is fixed.
     - rejected
     - The replica is an identical pair whose bases differ by Vos, so its
       emitter shift follows the same VT law as the detector's; the matching
       Vos moves only 1.3 % from -40 to 85 C.
     - main: ``gain_db`` at ss_cold and ss_hot

2. Second review of the plan
============================

Three further cases were found by reading the plan. They are entered here
with the state of the design that answers them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - S1
     - The tank has no tuning and every bench runs at 60 GHz. At 64 GHz with
       Q = 15 the tank alone lowers the seed by about 7 dB, and the sampling
       window lowers it further, so the calibrated gain falls toward 11 to
       15 dB at the band edges.
     - gain over the band
     - Holds. At code 8 and tt the gain at -50 dBm was 31.8 dB at 60 GHz,
       21.4 dB at 57 GHz and 15.8 dB at 64 GHz before the core was sized for
       its extraction. On commit 11ac6e4 the same bench reads 9.5, 5.6
       and 8.8 dB, below the 22.8 dB that openloop gives at code 0, so
       the bench itself is suspect (failures 9.11). Open: gain and phase are to
       be measured at 57, 60 and 64 GHz under the same limits, and a switched
       cap_cmim tuning bank is to be added to the tank. Listed in
       signoff/pending.
     - ``signoff sim bench/blocks/top.toml band_edges --corner tt --samples 0
       --at frf=57g,60g,64g`` (schematic)
   * - S2
     - The linearity row on the model cannot see a kick that mismatch makes
       larger: a kick of 6 % of the -50 dBm seed passes the phase row but
       puts -65 dBm 2.5 dB high or 3.6 dB low.
     - linearity
     - Not built yet. The model must add the kick measured on transistors in
       the mismatch runs to its seed at the worst input phase, taken after
       the residue has died away. Listed in signoff/pending.
     - main: ``kick_db`` is printed now; the model is not built
   * - S3
     - The logic runs on QCK, which follows the quench clock. At a 2 GHz
       quench a register-to-register path has 0.5 ns and fails at the slow
       corner, while the fast bench through d_cosim has no gate delay and
       passes.
     - calibration at 2 GHz
     - Holds, and goes further: the logic synthesised onto the slow library
       and timed without placement has a worst slack of -1.27 ns at 0.5 ns
       and already -0.77 ns at 1 ns. Open: a divide-by-two of the quench
       clock for the logic, with six logic cycles per bit, and a shallower
       search (a one-hot bit pointer in place of the indexed bit) are the
       proposed fixes; the clock change alters the architecture and needs its
       own review. Done after the first circuit: the search runs on QCK
       divided by two with a one-hot pointer, reviewed as R24; at a 2 GHz
       quench it still misses by 0.72 ns (logic-2ghz in signoff/pending).
     - ``make check-logic-timing`` (Yosys and OpenSTA, slow library at
       1.08 V and 125 C, 5 % late derate, ideal clock)

3. Review after the first circuit
=================================

The first circuit regenerated but did not sample. The revised plan was
reviewed by one fresh reader, and the failing cases of the first circuit were
read period by period from its main runs. Both are listed below with the run
that covers each. The blocks were then repaired, and the changes made on the
way (a common-base and common-emitter balun, the search on QCK divided by
two with ten periods a bit, slots that start at three quarters of a period,
a follower-input comparator) were reviewed again by one fresh reader, whose
findings are R16 to R24. Figures are from the schematic at tt unless a
corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A drive referenced to VCC cannot switch the hv steering pair: at
       ss_cold a follower reaches about 0.50 V against the 1.14 V that the
       on switch needs, and a CML low level leaves the dump switch on.
     - tail does not switch
     - Rail-to-rail thick-oxide drive of both switch gates. Open: the tail
       turns on 390 to 710 ps after the clock over the corners, its duty is
       37 to 40 % and its fall 80 to 181 ps, because the switch that feeds
       the pair has its drain near 0.3 V and the dump switch its drain at
       VCC (failures 7.4).
     - proof: ``tail_duty`` 0.438 and ``tail_edge_ps`` 139 ps at tt;
       ``signoff sim bench/blocks/quench.toml quench_tb`` at every corner
   * - R12
     - A hold capacitor charged by the detector pair itself reads a pulse
       integral, about 0.5 mV per dB, and the replica with the same hold
       reaches a third to a half of its offset.
     - gain under mismatch and over corners
     - The detector tracks, and an lv nMOS switch on SMP with a dummy on SMPB
       holds each output; the replica's switch is identical. The comparator
       reads the held values after STB. Open: an SMP fall 20 ps early reads
       0.5 to 0.65 dB low (failures 7.6).
     - main: ``cal_error_db`` 0.56 dB and ``strobe_skew_ps`` 55 ps at tt,
       107 ps at ss_cold, where the search ends 4 dB high;
       ``signoff sim bench/blocks/output.toml output_tb`` at every corner
   * - R13
     - An hv pMOS damper of about 80 um would spill into the growth at
       ss_hot and put 2.6 mV of channel charge on the tank against a kick
       budget of 20 uV.
     - gain range, kick, phase
     - A 6/0.13 um lv nMOS with one finger, AC-coupled through two 0.3 pF
       cap_cmim, channel at 0.233 VCC, gate on DMP from the limiter.
     - proof: ``residue_db`` 91.5 dB, ``carry_db`` -49.5 dB; main:
       ``kick_db`` -90.9 dB, ``residue_db`` 84.1 to 113.4 dB over the
       corners; ``phase_mismatch`` 0.6 to 2.3 deg
   * - R14
     - At its peak-fT density the lv common gate leaves the npn at about
       0.4 V collector-emitter at ss_cold, in quasi-saturation.
     - seed at ss_cold
     - The balun is now a common-base npn into one side and a
       common-emitter npn into the other under equal common gates, 12.4 mS
       against 6 mS. The plan's 0.75 V source at 0.1 mA/um cannot be had,
       because of body effect (failures 7.1). Open at ss_hot.
     - proof: ``seed_db`` 8.2 dB at tt; core bench: 4.5 dB at ss_cold,
       1.4 dB at ss_hot
   * - R15
     - With the tone on in every period, the tank at each growth start holds
       seed and residue together, so G - R reads 0 dB, and a kick read after
       4 gated periods can be the -24 dBm residue.
     - carry rule, residue, kick
     - Proof gates the tone off after 12 periods and grows one period from
       rest; main reads the residue in a gated period, the kick after 8
       gated periods, and carry against the -56 dBm seed grown from rest.
       Peaks are taken from the growth start to just after the tail's fall,
       so the next slot's seed is not read as a sample.
     - proof: ``seed_db``, ``residue_db``, ``carry_db``; main:
       ``residue_db``, ``kick_db``, ``carry_db``; tests
       ``tests/test_periods.tcl``
   * - C1
     - First circuit at tt: the search ended on code 20 at 47.7 dB, and the
       sample before was as large as the new seed at the growth start.
     - function
     - The repairs R11 to R15.
     - main at tt: code 15, ``gain_db`` 31.6 dB, ``step_error_db`` 0.33 dB,
       ``phase_error_deg`` 0.6 deg, ``carry_db`` -75.2 dB
   * - C2
     - First circuit at ss_cold and ss_hot: code 31, samples falling only 2
       to 4.5 dB a period with the tone gated off; at ss_hot the tail never
       fully turned off.
     - function, gain, phase
     - Damper, and the trim range recentred on the corners (R16, R18).
     - main at ss_cold and ss_hot in ``signoff run``
   * - C3
     - First circuit over 8 samples at tt: codes 0 to 31, and 1.3 mV of
       differential DC at OUTP-OUTN read as signal and as residue.
     - gain_mismatch, residue
     - Gain, residue and kick from the carrier envelope: half the swing
       between turning points with the local offset removed, and half the
       peak-to-peak within one carrier period at an instant.
     - tests ``envelope-offset`` and ``envelope-peak-offset``;
       ``gain_mismatch`` over 8 samples
   * - C4
     - Each main run took 23 to 27 CPU-minutes in a parallel run and the
       whole CI run 383 CPU-minutes.
     - CI time
     - Fewer MOS in the comparator. Open: main is 109 ns and takes 12.3 to
       14.5 CPU-minutes a run, over the 12 of the plan; the whole sign-off
       run took about 198 CPU-minutes and 28 minutes of wall time.
     - the CPU times in the README
   * - R16
     - Near 30 dB at tt one DAC step was about 3 dB, so the search alone is
       off by up to 1.5 dB and the error budget comes to 4.35 dB against
       4 dB.
     - gain
     - Accepted. The DAC units were halved (about 75 uA) with a larger
       upper bit; the core bench gives 1.37 dB a step at tt and 1.12 dB at
       ss_cold, but 4.0 dB at ff_cold. Open: a reference that tracks the
       pair's start current over the corners.
     - core bench at every corner; main ``gain_db`` at every corner
   * - R17
     - Threshold and length mismatch of the two 8/0.13 um sample switches
       and dummies on 8.3 fF gives several mV sigma of held difference,
       1.2 to 3 dB sigma, against 1.4 dB at 3 sigma in the budget.
     - gain_mismatch
     - Accepted. The comparator's 42 fF input makes each held node about
       50 fF, which divides the injected charge about six times; the switch
       and hold are being resized for 1 mV sigma.
     - ``gain_mismatch``: 28.9 to 32.7 dB over the 8 samples at tt; output
       bench with 8 samples: 2.35 mV sigma of held difference
   * - R18
     - Code 31 gives only 30.8 dB at ss_hot against 36 dB, partly because
       the tail duty of 37 to 39 % shortens the growth.
     - gain at ss_hot
     - Accepted, open with R11 and R16.
     - openloop: ``gain_code31_db`` 19.2 dB at ss_hot; main ``gain_db``
       22.0 dB at ss_hot
   * - R19
     - At 2 GHz the limiter toggles only at tt, so QCK stops and the fast
       bench's calibration cannot end at the other corners.
     - gain_2ghz (stretch)
     - Accepted. The fast bench binds only its stretch row and its
       collector-emitter row; the latter stays pending, because the limiter
       still does not toggle at 2 GHz at ss_cold and ss_hot.
     - fast at every corner
   * - R20
     - STB rises one gate after SMP, before the dummy on SMPB has taken its
       charge back, and a 400 ps decision leaves little of the quench at
       ss_hot.
     - gain through the calibration
     - Accepted. Open: the comparator takes about 400 ps at tt and errs at
       the slow corners (failures 7.5).
     - ``signoff sim bench/blocks/comparator.toml comparator_tb`` at every
       corner
   * - R21
     - If the limiter latency is counted to the tail's rise, a fixed change
       instant at 0.75 of a period lies in the growth at both ends of the
       corners.
     - step error, carry error
     - Accepted, and fixed in the benches rather than by a fixed instant:
       each slot is set at 0.15 of a period and applied by a bench-side
       master and slave hold at the next fall of QCK, and the measurements
       count each period from that fall. A first single-stage hold let the
       change through wherever QCK was low at the set instant, which at
       ss_cold put the new tone into the measured growth.
     - proof and main at every corner: the per-period samples of the
       gated periods (residue 84 to 113 dB over the corners)
   * - R22
     - Adding a 10 ns reset release to 65 calibration periods makes main
       118 ns, or leaves no settled -40 dBm period.
     - settle, cal_error
     - Rejected: the calibration slot starts at 0 and holds the reset
       release. DONE comes at 60.0 ns, the -40 dBm tone holds to 65.75 ns,
       and cal_error_db is taken in the -40 dBm step of the sweep after
       calibration.
     - main: ``settle_ns`` 50.0 ns at tt, ``cal_error_db``
   * - R23
     - Main at 109 ns cannot meet 12 CPU-minutes, and the whole CI run comes
       to 248 to 292 CPU-minutes.
     - CI time
     - Accepted, open with C4.
     - the CPU times in the README
   * - R24
     - With a register output as the clock, timing passes with no path
       checked unless the generated clock is declared.
     - logic timing
     - The generated clock is declared, and the check fails on any
       unclocked register or bad generated clock.
     - ``make check-logic-timing``: no negative setup or hold slack at
       1 GHz on the slow library with 5 % derate (unplaced)

4. Review of the second repairs
===============================

The second round changed the pair to two devices a side, made the DAC
segmented with a hot boost, redrew the steering drive and rebuilt the output
buffer. One fresh reader was given only the specification and sections 3 and
4 of the design note, and worked cases through them on paper. The findings
are listed below with the run that covers each, or with the statement that
none was run. Figures are from the schematic unless the extraction is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Finding
     - Severity
     - Status
     - Covered by
   * - R25
     - Code 16 carries 29 more units than code 15, so a corner whose
       30 dB current falls between them ends the search on code 15, up to
       about 16 dB low.
     - risk, gain
     - Open. At the locked corners the 30 dB code lies clear of the gap
       (codes 3, 19, 18 and 3 in the core bench); at ss_cold_high it falls
       into it.
     - core bench at ss_cold_high (crossed): code 15 at 28.7 dB, a step of
       6.22 dB to code 16
   * - R26
     - The hot boost follows temperature alone, so a fast MOS and HBT at
       85 C, or an rppd corner that does not move with the HBT, leaves 30 dB
       outside the range.
     - risk, gain
     - Open (doc/failures.rst 10.9).
     - core bench at the eight crossed corners: three cannot be calibrated
       (code 0 at 47.4 to 51.9 dB); at ss_mos_fast_rc only code 31 reaches
       the window (27.8 dB)
   * - R27
     - With 4 to 6 wrong decisions in 10 at the slow corners the vote is a
       coin toss, and the held nodes in the comparator bench are smaller
       than the comparator's own input.
     - risk, gain
     - Open (comparator-speed).
     - comparator bench: 6, 14, 16 and 18 wrong decisions at tt, ss_cold,
       ss_hot and ff_cold, 4 to 18 at the crossed corners
   * - R28
     - SMP sensed from SWG follows the threshold of the thick-oxide switch
       and the VDD trip point, not the end of growth.
     - risk, gain
     - Open (sample-window).
     - quench bench: SMP 14 to 61 ps after the tail's 50 % fall; main:
       strobe_skew_ps 28.5 to 55.9 ps, and cal_error_db -3.37 to 1.23 dB
   * - R29
     - The search leaves the gain one step or less under 30 dB, and with a
       2.25 dB step, the detector's bias and 3 sigma of its offset the
       calibrated gain can reach 25.8 dB.
     - risk, gain
     - Open; the reference is not moved by half a step.
     - main: gain 26.8 to 31.8 dB over the corners and 27.7 to 32.4 dB
       over the eight samples at tt (schematic with the extracted wiring)
   * - R30
     - The npn sinks of the output buffer saturate at the slow corners, so
       the buffer compresses before -38 dBm.
     - risk, P1dB
     - P1dB met on the schematic at every corner; the buffer itself still
       compresses (output-buffer).
     - output bench: 1.06 and 1.12 dB of compression at 250 mV at ss_cold
       and ss_hot; main: P1dB -37.8 to -31.5 dBm
   * - R31
     - DEC settles 0.82 to 1.00 ns after QCK rises, later than the 0.83 ns
       that the logic timing check assumes.
     - check, logic
     - Not run.
     - none; ``make check-logic-timing`` still assumes 0.83 ns
   * - R32
     - The 12 fF cross-drive loads each tank side by about 9.5 fF and shows
       -2.0 kohm at ff_cold, which the tail switch does not quench.
     - check, residue
     - The quench is not disturbed at ff_cold in the receiver.
     - output bench at ff_cold (input resistance -2.0 kohm); main at
       ff_cold: residue_db 75.6 dB, kick_db -71.8 dB
   * - R33
     - Only the step from code 15 to 16 is shown to settle; the search's
       real first moves are 16 to 8 and 16 to 24, and at 2 GHz the vote's
       first decision comes 1.5 ns after the step.
     - check, settle
     - Not run for 16 to 8 and 16 to 24.
     - core bench: 15 to 16 settles in 1.68 to 2.20 ns
   * - R34
     - At ss_hot code 31 puts about 1.5 mA through each device, past the
       peak of fT, so the upper codes buy little gain.
     - check, gain
     - Open (trim-range). Code 31 gives 33.4 dB at ss_hot in the core
       bench but 27.2 dB in the receiver, where the search ends on code 31;
       the steps near code 31 were not read.
     - core bench and openloop at ss_hot (code 31); main at ss_hot
   * - R35
     - The documents read gain and function as met, though the gain row
       names the extracted core; at ff_cold QCK falls before the envelope
       maximum.
     - check, gain
     - Documents corrected. The core is now sized for its extraction and
       the schematics carry its wiring (failures 9.10); the receiver on the
       extraction itself is open (layout).
     - core bench, extracted; core_trim on the extraction; openloop at
       ff_cold
   * - R36
     - "Every corner" for the trim range reads as the specification's
       ranges, and the ff_cold gain is read before the output maximum.
     - check, gain
     - Documents now say four sign-off corners and that ff_cold reads low.
     - crossed core bench at ff_hot_low; main at ff_cold
   * - R37
     - Gear at 0.5 ps read slow corners up to 4 dB low; P1dB stopped at
       the QCK fall.
     - check, P1dB
     - Trap; P1dB on the pulse maximum; smaller Cf, later SMP (failures
       10.16, 10.17).
     - main, four corners; openloop at 0.25 ps
   * - R38
     - P1dB was met only on the schematic at 0.5 ps; ff, 1.58 V, 85 C with
       code 31 held put 1.60 V across a pair HBT.
     - check, P1dB, Vce
     - Compress bench on the extraction, crossed configuration; boost 8.5
       times. ss_cold P1dB still open (failures 10.18).
     - compress, four corners; openloop at ff_hot_high
   * - R39
     - Code 31 held from rest at ff, 1.58 V, 85 C put 1.70 V across a pair
       HBT: the DAC rested with no path.
     - Vce
     - Keeper on the SWGB chain (failures 10.19).
     - rest at ff_hot_high
