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
     - Holds. At code 8 and tt the gain at -50 dBm is 31.8 dB at 60 GHz,
       21.4 dB at 57 GHz and 15.8 dB at 64 GHz. Open: gain and phase are to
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
       own review. Listed in signoff/pending.
     - ``make check-logic-timing`` (Yosys and OpenSTA, slow library at
       1.08 V and 125 C, 5 % late derate, ideal clock)
