===============
Design failures
===============

Each entry gives what failed, its cause and the fix. Entries marked open are
still failing and are listed in signoff/pending where a figure shows them.

1. Core
=======

1.1 Collector-emitter voltage with a high-impedance tank
   A tank near 1 kohm per side let the saturated swing put 1.8 to 2.5 V across
   the pair at code 31. A differential cap_cmim of 9 x 9 um across the tank
   brings the tank to about 100 ohm per side, and the worst HBT to 1.35 V at
   ff_cold (core bench).

1.2 Seed below the plan
   The injection cascode gives a seed 8 to 10 dB below the source voltage, not
   6 dB above it, because the sg13_lv_nmos common gate at 0.5 mA has too
   little transconductance against the capacitance on its source at 60 GHz.
   Resizing gained 1 to 2 dB. Open; the regeneration makes up the difference
   at tt.

1.3 Tail DAC start-up
   With the unit gates (about 10 pF) fed by the 100 uA reference alone, the
   tail current took some 70 ns to settle after a supply ramp, so the first
   proof runs saw no tail current at all. IREF is now mirrored up eight times
   into the DAC reference, and the units are 27/0.5 um instead of 54/1 um at
   the same W/L. The tail settles to 1 % in 6.6 ns at tt and 8.1 ns at
   ss_cold (core_startup bench). A follower kick-start on the gate line was
   tried first and did not help, because the last 0.2 V is set by the mirror
   time constant.

1.4 Switch gate resistance and tail timing
   A 295 ohm gate resistor on the 320 um steering switch delayed the tail by
   about 290 ps after the gate edge, because the switch needs about 1 V of
   gate in triode. The resistor is now about 100 ohm. The tail edge is then
   47.7 ps (proof bench, tt, from the degeneration drops), faster than the 70
   to 100 ps of the plan. Open.

1.5 Corner spread wider than the trim range
   At code 31 ss_hot gives only 0.4 dB over 1 mV and ss_cold 21.9 dB (core
   bench), because hbt_wcs slows the pair and cap_cmim moves the tank by about
   3 GHz. Open, for the corner work.

2. Quench path
==============

2.1 Junction areas in the wrong unit
   as=0.17u reads as 0.17 m2 and froze the inverters with "timestep too
   small". Areas are given in p (um2).

2.2 Converters on the wrong rail
   Small thick-oxide inverters on VCC had gain below one at 1 GHz. The
   CML-to-CMOS conversion and the pre-drivers run on VDD in thin oxide, and
   only the final switch driver is thick oxide on VCC.

2.3 AC-coupled self-biased converter at start-up
   Inverters held at their trip point through 100 kohm took 15 to 30 ns to
   bias, so after a supply ramp the switch gate never toggled within the
   proof run. The converter is now a DC-coupled current-mirror comparator,
   and the first stage bases are biased from its own common resistor.

2.4 Weak thick-oxide pMOS
   The sg13_hv_pmos gives about 29 uA per um at 1.5 V, so a 32/16 um final
   inverter left the switch gate slew-limited. The driver was doubled at a
   cost in VDD current (1.4 mA against about 0.5 mA). Open.

2.5 Duty and 2 GHz
   The limiter stretches the on-phase with a fixed input offset that is tuned
   at tt, so the tail duty is 41 to 57 % over corners, and the converter edges
   of about 250 ps do not pass a 2 GHz quench. Open.

3. Comparator
=============

3.1 Hold latch that remembers
   A NOR hold latch loaded the two latch outputs differently depending on the
   held state, and the comparator favoured its last decision. Each latch
   output now drives one equal inverter in front of the hold latch.

3.2 Four-high latches on 1.2 V
   A pMOS-input StrongARM, then a double-tail comparator, then a preamplifier
   with an nMOS StrongARM were tried. In each the latch outputs settled near
   0.5 to 0.6 V with both cross-coupled pairs close to threshold and
   regenerated with a time constant of 40 to 100 ps, so decisions took 400
   to 3000 ps and failed at the slow corners.

3.3 Incomplete reset
   Resetting the input-pair drains of a pMOS StrongARM through 1 um devices
   took 400 ps, and the last winner kept a head start of more than 50 mV into
   the next decision.

3.4 Precharge through thick oxide
   sg13_hv_pmos precharge devices gated by the switch gate could not restore
   the losing output within the half period, which again carried the last
   decision over. The precharge is now thin-oxide pMOS on a VDD clock.

3.5 Common dip reaching the hold latch
   Both latch outputs dip to about 0.55 V before they part. With inverters
   that trip at mid-supply the hold latch saw both inputs set and could end
   either way. The inverters in front of it now trip near 0.4 V.

3.6 Strobe receiver against overlapping switch gates
   A follower and keeper receiver worked with complementary strobes in the
   comparator bench, but in the receiver the two switch gates are both high
   for about 170 ps at each crossing, the keeper never restored the clock
   and the comparator stopped precharging. A thin-oxide latch on VDD pulled
   down by the two switch gates through thick-oxide devices replaced it, and
   the clock is taken from its side that the thick-oxide device drives.

3.7 Present design and what is open
   pMOS followers lift the detector level by about 0.5 V into an nMOS
   StrongARM. It makes no wrong decision from 1 to 20 mV and flips once on a
   slow ramp at tt and ff_cold, but it takes 670 ps at tt (comparator bench)
   and makes one or two wrong decisions at ss_cold and ss_hot. The logic
   therefore samples a decision one period after its strobe. Open.

5. Benches
==========

5.1 Two rising edges per clock edge in the logic
   The adc_bridge that carries QCK into the logic had a band between its two
   thresholds, so each edge passed through an unknown state, and Verilog
   counts 0 to X and X to 1 as two rising edges. The search ran at twice the
   rate and ended after three bits. The bridges now have one threshold.

5.2 Detector bias at start-up (receiver)
   The detector bases and their 450 fF coupling capacitors charged through
   the bias dividers in about 9 ns, so VDET was still 50 mV below its rest
   level when the search began, and every decision read low. The divider
   units are four times wider.

4. Output path
==============

4.1 Follower loss at the budgeted current
   At 1.0 mA a side the followers lost 2.3 dB into the detector and 20 fF,
   and slewed on the falling edge so that the detector read high. The
   followers run at 1.5 mA a side (buffer 3.0 mA against the 2.0 mA of the
   plan), with 60 ohm rppd in series with each base.

4.2 Negative input resistance
   Without base resistors each follower showed about -500 ohm at 60 GHz,
   which would leave the quenched tank almost undamped. The 60 ohm resistors
   bring it to -7.9 kohm at tt.

4.3 Detector slope
   The first detector gave 3.1 to 3.4 mV per dB. 450 fF coupling, 200 uA per
   pair and a 300 ohm filter bring it to 3.64 mV per dB at tt.

4.4 Detector bias from a high-value chain
   Taking the detector bias from the middle of a long chain between the two
   replica bases shifted it about 20 mV under base current. The bias is now
   copies of the same divider units in parallel.

6. Receiver at tt
=================

6.1 Regeneration larger than the kick allows
   With the seed 10 dB below the source voltage, about 40 dB of regeneration
   is needed for the 30 dB gain. The switch-gate resistor was cut from about
   295 ohm to 100 ohm (1.4), which lengthened the tail's on-window from about
   350 ps to 510 ps, and code 16 then gives 45 dB at -50 dBm (openloop bench,
   tt). At that regeneration the quench kick alone grows nearly to full size with
   no input: in the main bench at tt the kick sample is only 5.2 dB below the
   -50 dBm sample (kick_db), the gain at -50 dBm is 47.7 dB and the step
   error 5.36 dB, so the receiver is saturated, not linear. Open:
   the seed, the kick and the length of the on-window have to be brought
   back into the budget of the plan before the level rows can be met.

6.2 Strobe ahead of the envelope maximum
   The comparator starts to evaluate as SWGB rises, about 75 ps before the
   envelope maximum, because the limiter's switch gates overlap by about
   170 ps at each crossing. The detector then reads the envelope low, and
   the search settles at code 20 with 243 mV at -50 dBm (47.7 dB) instead of
   near 31.6 mV. Open.

6.3 Main bench over its time limit
   The first main run stopped at the 20-minute limit. XSPICE cuts the
   truncation tolerance to 1 once A devices are present, and the 47 DAC units
   and 31 unit switches were separate PSP instances. The logic benches set
   xtrtol back to 7 (the 0.5 ps step limit still holds the carrier; the main
   figures moved by 0.1 dB), and each DAC bit has one switch. A run now takes
   8 to 9.4 minutes, still over the 8 minutes of the plan. Open.

6.4 Measurement that took minutes
   The first table reader built each column with lset on a growing list,
   which copies the list every row, and the fast bench's post-processing ran
   for over 7 minutes. The columns are now built with lappend and the same
   read takes 1.5 s.

7. Sampler repairs
==================

7.1 Transconductance of the cascode balun
   The common-emitter npn13G2 pair under sg13_lv common gates gave only
   6 mS of differential transconductance at 60 GHz, so even without the
   damper the seed was -0.9 dB at tt and -4.6 dB at ss_cold (core bench).
   Doubling its current would not close the gap. The balun is now a
   common-base npn into TN, whose emitter terminates RFIN, and a
   common-emitter npn into TP, both under equal 16 um common gates, for
   12.4 mS. With the larger tank of 7.11 the seed is 8.2 dB at tt (proof
   bench), 4.5 dB at ss_cold and 1.4 dB at ss_hot (core bench). The
   plan's common-gate source of 0.75 V at 0.1 mA/um cannot be had, because
   the body effect leaves only 8 uA/um at a 0.75 V source at ss_cold.

7.2 Negative conductance spread over the corners
   The pair's negative conductance at 60 GHz at one code is -2.4 mS at
   ss_hot and -8.3 mS at ff_cold, and the tank's resonance moves from 57.3
   to 63.4 GHz with cap_cmim. A DAC that reaches ss_hot leaves about 3 dB a
   step near 30 dB at tt, and code 31 gives only 30.8 dB at ss_hot (core
   bench). Open.

7.3 Residue against the new seed
   The AC-coupled damper across the tank (6/0.13 um lv nMOS, 0.3 pF each
   side) brings the quenched time constant to 32 to 42 ps over the corners.
   With the tone gated off, the residue at the next growth start is 91.5 dB
   below the sample at code 16 and tt, and the carried part 49.5 dB below
   the seed (proof bench). The first circuit had G - R near 0 dB.

7.4 Rail-to-rail drive of the steering pair
   Thick-oxide inverters on VCC drive the 320 um steering pair through its
   gate resistors with 93 to 337 ps edges, the tail turns on 390 to 710 ps
   after the quench clock crosses, and the tail duty is 37 to 40 % at every
   corner (quench bench; 40.0 % and a 141 ps fall in the proof bench at tt).
   The switch that feeds the pair has its drain at the emitters, near
   0.3 V, and conducts only once its gate passes about 1.1 V, while the
   dump switch has its drain at VCC and saturates. The two sides therefore
   steer at unequal gate voltages and no symmetric drive gives 50 % duty.
   The limiter toggles at 2 GHz only at tt. Open: the dump side is to drain
   into a replica of the pair's emitter node, so both switches see the same
   drain voltage, and the last stage needs about three times the drive per
   unit of gate capacitance.

7.5 Comparator input range
   A pMOS-input StrongARM on VDD decided at neither end of a 0.3 to 0.8 V
   common mode, because thin-oxide pMOS starve at 0.8 V and thin-oxide nMOS
   at 0.3 V, and it kicked the 150 fF bench hold capacitors by 5 to 29 mV.
   The detector's held level is now 0.33 to 0.39 V at every corner, and
   pMOS followers on VDD lift it by about 0.45 V into an nMOS StrongARM, so
   the hold capacitors see only the followers' gates. The comparator takes
   about 400 ps at tt and makes one or two wrong decisions of ten at 1 mV
   (comparator bench). Open.

7.6 Sampling instant
   The tracking detector and its switch lag the envelope, so an SMP fall
   3 ps after the maximum reads 0.5 to 0.65 dB below one 17 ps after it at
   every corner, against 0.3 dB (output bench). Open.

7.7 Output buffer at the slow corners
   Base resistors of about 95 ohm keep the followers' input resistance
   positive at ff_cold, but leave 330 to 470 ohm a side at the ss corners,
   which adds 20 to 30 % to the tank's loss while it grows, and the buffer
   loses 2.2 dB at ss_cold and 3.5 dB at ss_hot. It takes 2.56 mA at tt
   against 2.0 mA. Open.

7.8 DAC settling after a large code change
   With the 75 uA units and the 36-unit upper segment, the tail current
   took about three periods to follow a change from code 16 to 0 and from 0
   to 31 at ss_hot (openloop, read period by period), so code 31 read 9.8 to
   28 dB after three periods. The openloop bench now holds each code five
   periods and reads the last. Open: the search votes three, five and seven
   periods after a change, so a large step at ss_hot leaves little margin.

7.9 Make-before-break steering drive
   A second limiter fired each gate's pull-down two stages after the other
   gate's pull-up, with a thin-oxide pull-down under an hv cascode and hv
   keepers. In its block bench the tail duty came to 44 to 49 % and it
   toggled at 2 GHz at every corner, but it took 3.5 mA from VDD (five times
   its share) and 55 MOS, and in the openloop bench code 31 gave only
   11.5 dB at ss_hot. It was not adopted. The steering switch kept from it
   dumps into a replica of the pair's emitter node (two npn13G2 at the
   pair's base ratio and degeneration) through 35 ohm gates, which brings
   the tail duty at tt from 40 % to 43.8 % with the first limiter (proof).

7.10 Comparator kickback on the detector's hold nodes
   With the detector's 8.3 fF hold capacitors, a follower-input StrongARM
   kicked the held difference by 14 to 39 mV while it decided (comparator
   bench), and a cascoded pMOS preamplifier that cut the kick to 0.2 to
   2 mV decided too slowly and wrongly. The hold capacitors and dummies were
   removed, so each held node is the comparator's 42 fF input, and the
   comparator keeps its followers. Open with 7.5.

7.11 Compression at the calibrated gain
   At tt the receiver compressed 0.55 dB at -44 dBm and reached its 1 dB
   point at -42.1 dBm (main). The pair's feedback capacitors went from 8.8
   to 5.1 um square (feedback ratio 0.78 to 0.52) with a 30.3 pH tank half
   to keep the loop gain, and the output followers from 1.25 to 2 mA a side,
   because a follower into about 50 fF slews on its falling edge near 75 mV
   a side at 1.25 mA. P1dB is now -40.2 dBm at tt and -38.8 dBm at ff_cold
   (main). Open against -38 dBm.

7.12 Sampling instant over the corners
   The first limiter senses SMP from the switch gates, so SMP falls 115 to
   137 ps after the growth start plus 400 ps at every corner, while the
   tail's fall and the envelope maximum move with the steering switch and
   the DAC: in the main runs the maximum comes 49 ps before SMP at tt, 69 ps
   at ss_hot and 102 ps at ss_cold, and 23 ps after it at ff_cold, where the
   pair still grows once the tail has half fallen. At ss_cold the sample
   switch therefore opens when the damper has already taken the envelope
   down, the held reading is low, the search ends on code 28 and the gain
   is 37.2 dB against 34 (main, ss_cold). A shorter sense resistor would
   move SMP by only its RC with the sense gate, some 10 to 20 ps at every
   corner by estimate, and was not run in the receiver. Open with the
   quench drive: SMP has to follow the end of growth itself.

8. Benches and logic after the repairs
======================================

8.1 Collector-emitter probe of an HBT on VSS
   The probe generator named the top's VSS port vss, but the benches tie it
   to node 0, so the detector's Vbe multiplier, whose emitter is on VSS,
   voided the proof run. The generator now maps VSS to 0.

8.2 Growth start at a period boundary
   With the new limiter's latency the tail turns on about 0.9 ns into each
   quench-clock period at tt and 0.27 ns later at ss_cold, so a period window
   that starts at the whole nanosecond put the growth of one period into the
   next, and the tone still changed at 0.2 ns, in the on-phase. A fixed
   change instant cannot serve every corner, because QCK falls 0.28 to
   0.69 ns into the period over the corners. Each slot is now set at 0.15 of
   a period and applied by a bench-side master and slave hold at the next
   fall of QCK, and the measurements count each period from that fall.

8.3 Tail current from the degeneration drops
   The drops across the emitter resistors carry the oscillation at twice
   its frequency, up to 30 % of the tail level at the end of growth, so the
   90 to 10 % fall never seemed to finish and the on level read high. The
   summed drop is now averaged over one carrier period, and the on and off
   levels are its 90th and 10th percentiles.

8.4 Step enable at 1 GHz
   With the search on QCK and a step enable, the enable reached every
   register in one period and the unplaced netlist failed by 0.44 ns on the
   slow library. The search now runs on QCK divided by two. A decision used
   in the same step as it was sampled then failed by 0.18 ns, so DEC enters
   a history register with no logic in front of it, and each bit takes ten
   quench periods: DONE comes 50.9 ns after the reset release (main bench
   at tt) against 41.4 ns before.

8.5 Logic held unknown by a reset that never fell
   The registers on the step clock were reset by RST_N, but the step clock
   does not run in reset, and through d_cosim RST_N is low from the start
   with no falling edge, so they stayed unknown: CODE read 0 and DONE never
   rose in the first main run. They are now reset by the output of the
   reset synchroniser on QCK, which falls at the first QCK edge.

8.6 Hold that shared its charge
   The first master and slave hold of the bench's stimulus joined two equal
   1 pF capacitors through the slave switch, so each slot reached only half
   way and a gated tone decayed 6 dB a period instead of stopping (proof at
   ss_cold: residue 30.1 dB, carry -2.0 dB). A unity buffer now drives the
   slave, and the same proof gives 77.0 dB and -52.8 dB.

9. Drawn core
=============

9.1 Resistors that the extraction did not see
   Magic's rppd cells reach the GDS without the EXTBlock marker (111/0), so
   the extraction found no resistor and LVS failed on every rppd. The build
   adds the marker to each rppd cell after Magic has written the GDS
   (`layout/extblock.py`), over the poly body grown 0.2 um across and
   0.18 um along, as in the kit's own rppd cell.

9.2 A second GDS write without the resistor implant
   Writing one cell's GDS and then another's in the same Magic session gave
   rppd cells without the pSD over their bodies in the second file, and
   LVS again found no resistor there (98 devices matched only once the core
   was written alone). The script now writes the core's GDS once, with
   every cell in it.

9.3 Thick-oxide gate bar beside the strips
   With its gate contacts joined, Magic's thick-oxide MOS puts the Metal2 of
   the gate bar 0.15 um from the Metal2 of the source and drain strips
   (M2.b, 377 errors in the DAC). The gate bar is now drawn without Metal2
   (`viagate 0`) and reached through Metal1 and a via above it.

9.4 p-channel mirror devices
   Without bottom gate contacts the pSD of a thick-oxide pMOS did not
   enclose the gate ends (pSD.i), and the generator's guard ring sat under
   the gate connection, so the mirror's gates were shorted to VCC. The pMOS
   keep their bottom contacts, their drains are joined on Metal3 above the
   middle, and each n-well is tied to the source by its own tap.

9.5 Latch-up ties in the unit array and the device rows
   The units of the current array were more than 20 um from a substrate tie
   (LU.b), and taps drawn on the source rails sat 0.14 um from the units'
   thick-oxide layer (TGO.b). Each rail now carries four taps, 0.6 um
   further out. In the two rows of mirror and switch devices, a strip under
   the row left the tops of four nMOS 15 to 20 um wide (the NG mirror and
   the bit-4 switch in row A, the CODE2 and CODE1 switches in row B) 21 to
   22 um from a tie, by their drawn coordinates; LU.b asks it of each part
   of the N+Activ, which the kit's KLayout deck does not test (it passes a
   device that any part of is near a tie). Each row now has a second strip
   over it, under its band's VSS line and tied to that line above each
   nMOS. A tie first placed at the row's left end lay on the first
   device's gate riser and shorted IREF to VSS (LVS); the ties now sit
   midway between each nMOS's drain and gate risers.

9.6 Balun capacitors over the pair's
   Placed with its lines ending 2 um short of the pair's buses, the balun's
   emitter capacitors lay over the pair's damper capacitor on the same
   layers, which joined EE to TN and DN to VSS. LVS found it (cap_cmim 13
   against 14). The balun now sits 10 um further left.

9.7 Loop gain lost to the wiring
   On its first extraction the core regenerated hardly at all: code 31 at
   -50 dBm peaked at 1.8 mV at tt against 659 mV on the schematic (core
   bench), and the residue read 2.5 to 25 dB against 30. The tank sides
   carried 42 and 52 fF of wiring, the bases about 25 fF each, and the
   collector and base buses of the pair and the balun's lines ran side by
   side over 80 to 170 um. Shorter buses 1.5 um apart, a 7.5 um pair pitch
   and lines cut to their last contact brought this to 28 and 31 fF on the
   tank and 19 fF on each base, and the peak at tt to 8.7 mV. The rest is a
   matter of the feedback ratio and the tank capacitor, which are sized for
   the schematic's 2 to 4 fF estimates. With the feedback capacitors at
   6.2 um and the tank capacitor at 6.1 um (drawn and extracted, core
   bench), the peak came back to 471 mV at tt and 864 mV at ff_cold, and the
   residue to 55.2, 29.9, 18.7 and 58.4 dB at tt, ss_cold, ss_hot and
   ff_cold: at the slow corners code 31 still grows too little over the
   0.6 to 0.8 mV that the tail's own edge leaves in the tank.

9.8 One transistor a finger
   Magic extracts every gate finger as a transistor: 274 thick-oxide nMOS
   and 32 pMOS against 44 and 2 MOS instances in the DAC's schematic. The
   proof bench on the extracted core took 8.6 CPU-minutes against 1.7 on the
   schematic. Magic's own parallel merge (`ext2spice merge aggressive`)
   brings the DAC back to 18 devices, but its netlist would then have to be
   the project's own extraction, with the schematic's port order and with
   the bench probes on its net names. The receiver benches stay on the
   schematic until that is done.

10. Second round of repairs
===========================

10.1 Trim range at ss_hot
   Most of the shortfall at ss_hot came from the slow HBT corner at 85 C:
   with only the HBT card set back to typical, code 31 rose from 26.7 to
   48.4 dB (core bench), and the DAC units were in triode at code 31 (TAIL
   0.361 V, ND 0.241 V, B4 0.157 V). Two npn13G2 a side instead of four, a
   segmented DAC whose upper half weighs the fine bits 3.2 times more, and a
   boost that mirrors the excess of a PTAT level over an npn13G2 Vbe into
   the reference bring code 31 to 38.0 dB there (core bench).

10.2 Bit 4 that took five periods
   A kit buf_1 on VDD took about 10 ns to swing the 2 pF of the bit-4
   switch gates, so the tail followed a change of bit 4 only after five
   quench periods (openloop at ss_hot: code 31 at 28.2 dB). Two thick-oxide
   inverters on VCC now drive those gates, and a 7 um cap_cmim from CODE4 to
   NG returns the charge that the edge takes from NG. The step from code 15
   to 16 settles in 1.45 to 1.68 ns (core bench).

10.3 Base compression with two devices a side
   With two devices a side the feedback ratio rose, so the bases compress
   earlier: P1dB at tt fell from -37.7 to -40.1 dBm (core bench). Open, with
   the feedback capacitors.

10.4 Make-before-break drive sensed on the gates
   A pull-down that waited for the other gate to be sensed high gave 49 to
   51 % duty at tt, but at ss_cold the thick-oxide sense fired only near
   1.1 V and the quench phase ended before the wait did, so the tail never
   turned off; the sense pull-ups also took 1.5 to 1.9 mA from VDD (quench
   bench). The adopted drive uses a thick-oxide cascode over two thin-oxide
   pull-downs, the second one delayed and coupled to the other gate.

10.5 Overlap that takes current from the tail
   While both switch gates are high, the rising gate kicks TAIL through the
   neutralising capacitor and the dump side conducts, so the tail sags to
   55 to 65 % for 100 to 250 ps before it falls. A longer break delay made
   it worse. It is still present at ss_cold (1.90 mA read on against
   2.62 mA settled, quench bench).

10.6 Comparator kickback at the slow corners
   When STB rises the latch pair pulls the follower sources down and the
   held node follows through the follower gate capacitance: at ss_cold the
   held level drops by about 0.3 V and the latch outputs hang at 0.55 to
   0.6 V. 150 fF on the follower sources cut the kickback to about 5 mV but
   made the comparator repeat its previous decision (38 errors at tt).
   Open.

10.7 Output buffer that slewed
   Fixed sinks must carry C w A, about 2.4 mA a side into 50 fF at 125 mV a
   side, so 2 mA a side compressed 0.71 dB at tt and 2.15 dB at ss_cold at
   250 mV, and each 310 ohm rppd sink cost about 0.8 dB at 60 GHz (output
   bench). Nx = 1 sinks driven from the opposite tank side through 12 fF,
   under Nx = 2 followers, give 0.30 dB at tt with 3.80 mA. Sinks driven
   from a resistor in their own follower's collector compressed less at tt
   but showed -300 to -800 ohm at the input and 3 dB of compression at
   ss_hot, so they were not adopted.

10.8 Peak holding in the detector
   A peak holder that droops only 0.3 to 0.5 dB over 130 ps must fall about
   40 times slower than the envelope rises, and a one-way junction then lags
   by about VT ln 40, near 95 mV against a slope of 3.5 mV per dB. A 10
   times smaller tracker sink read 3.69 dB below a steady tone (output
   bench at tt). The detector is unchanged, and the held reading still
   depends on the instant SMP falls.

10.9 Calibration outside the locked corners
   The base current and the hot boost follow the four locked corners, where
   the HBT, capacitor and resistor corners move together. Where they do not,
   five of the eight crossed corners cannot be calibrated (core bench):
   code 0 already gives 44.0 to 48.3 dB at ff_hot_low, ff_mos_slow_rc and
   ss_mos_fast_hbt, and code 31 only 24.6 dB at ss_mos_fast_rc. With the
   core sized for its extraction (9.10) code 0 gives 47.4 to 51.9 dB at
   those three corners, code 31 reaches 27.8 dB at ss_mos_fast_rc, inside
   the window only at the top code, and at ss_cold_high code 15 gives
   28.7 dB and code 16 35.0 dB (core bench, rerun). Open.

9.9 Extracted wiring on the second core
   Redrawn for two devices a side and the segmented DAC, the core passes DRC
   and LVS, and its extraction gives 24 and 27 fF on TP and TN, 14 fF on each
   base, 115 fF on TAIL and 440 to 460 fF on the DAC's ND and NG, against
   estimates of 2 to 30 fF. With those values written into the schematics as
   wire loads, the core bench at tt gave code 31 at 26.5 dB (49.8 dB with
   the estimates) and a seed of 1.4 dB, and at ss_hot code 31 at -0.1 dB.
   Larger feedback and smaller tank capacitors gave back tt but not ss_hot:
   5.6 and 6.3 um gave 24.2 to 49.9 dB at tt and 1.1 to 16.3 dB at ss_hot,
   6.0 and 6.0 um gave 31.8 to 52.8 dB at tt and 7.1 to 28.0 dB at ss_hot,
   with the seed at ss_hot at -3.1 and -1.2 dB. The receiver benches
   kept the estimates until 9.10.

9.10 Tank frequency with the extracted wiring
   Most of the loss in 9.9 was the tank frequency, not the loop gain. The
   wiring adds about 9 fF from each tank side to ground, 4 fF between the
   sides and 10 fF between the damper nodes, which sit behind 0.3 pF, so the
   tank fell well below the 60 GHz tone. That was found in working copies of
   the core bench with these loads added group by group; no committed bench
   prints the frequency of the core before the change. Lumping the
   extraction to ground, as 9.9 did, left out the couplings between the
   sides. The tank capacitor is now
   5.5 um square and the feedback capacitors 6.0 um, drawn and extracted:
   code 31 grows at 60.3 GHz at tt and 58.4 to 63.1 GHz over the corners,
   and the trim range on the extraction is 29.9 to 53.2 dB at tt, 20.8 to
   39.3 dB at ss_cold, 18.1 to 39.6 dB at ss_hot and 27.2 to 56.3 dB at
   ff_cold (core_trim in bench/blocks/drawn.toml). The residue row of the
   drawn core is met at every corner. The schematics now carry the
   extraction's wire loads, couplings included, so the receiver benches see
   the drawn wiring; on the schematic they read 0.8 to 3.6 dB below the
   extraction at code 0 and within 2.2 dB at code 31 (core_trim in
   bench/blocks/core.toml).

9.11 Band-edge bench after the retune
   On the circuits of 9.10 the band-edge bench (bench/blocks/top.toml,
   code 8, -50 dBm, from rest with uic) reads 8.4 dB at 60 GHz, 5.2 dB at
   57 GHz and 8.8 dB at 64 GHz at tt, against 31.8, 21.4 and 15.8 dB on the
   earlier core, and below the 18.9 dB that the openloop bench gives at
   code 0. A working copy of the bench that read the seventeenth period
   instead of the ninth gave the same figures, so it is not a slow start of
   the DAC, whose own start-up bench (core_startup in bench/blocks/core.toml)
   settles in 8.1 ns at tt. On commit 11ac6e4 it reads 9.5, 5.6 and
   8.8 dB, against 22.8 dB at code 0 in openloop. The cause was not traced.
   Open (band-edges).

10.10 Main run twice as long
   With the second repairs a main run took 26 to 30 minutes in the
   clean-clone CI against 12.3 to 14.5 in an earlier one, with the same
   schedule and time step. The circuit is not the cause: the proof bench at
   tt took 214 s of CPU on the earlier circuit (commit b7713ea) and 223 s on
   this one, run side by side on the same machine, and their blocks hold
   100 and 101 MOS and 36 HBTs, so the earlier figure must have come from a
   faster or less loaded host. A 5 ns cut
   of the proof deck with `rusage all` takes exactly one step per 0.5 ps and
   three Newton iterations a step, and 80 % of its time is device loading.
   Removing blocks from that cut (schematic, tt) gave their shares: the comparator (24 MOS)
   21 %, the five kit buffers on the code lines (20 MOS) 13 %, the detector
   12 %, the output buffer 3 %, and the pair, balun, DAC and quench limiter
   together 64 %. Fifty copies of one device in the same 5 ns cut cost
   0.48 s each for an lv nMOS (PSP), 0.23 s for an npn13G2, 0.08 s for an
   rppd and nothing measurable for a cap_cmim, so the 121 MOS of the
   receiver take about 58 of its 76 s. The lever is the number of MOS. The
   clean-clone CI of commit a24916a, on the same circuits as the 26 to 30
   minute run, took 10.7 to 12.0 minutes a main run and 97 s for the proof
   bench (259 s before), so the host's speed moves the figure by a factor
   of two or more and a main run is at the plan's 12 CPU-minutes at best.
   The clean-clone CI of commit 7e7f49b took 33 to 38 minutes a main run,
   while the proof bench at tt took 275 s of CPU on commit cc0bf9f and
   271 s on 7e7f49b side by side, so the extracted wire loads cost no
   time and the host again set the factor. Open (cpu).

10.11 Sign-off of one configuration only
   `make test` passed the receiver's configuration to the test runner by
   name, so CI would never have signed off the drawn core's configuration;
   a first clean-clone run showed it. The target now runs the test runner
   without a name, and it signs off every configuration in `signoff/`.

10.12 Search at ss_cold read from the held nodes
   The main bench at ss_cold (schematic, the circuits of this commit) was
   rerun to 66 ns with the detector's nodes saved. The held levels are not near the detector's 0.31 to 0.35 V when
   the comparator decides: the hold step takes both nodes down by about
   0.1 V as SMP falls, unequally by 7 to 10 mV, and the strobe then pulls
   both to about 0 V (failures 10.6), where the comparator decides 0.4 to
   0.5 ns later, after SMP has risen again. The held difference also drifts
   for several periods after each code change (0.0 to 9.6 mV over eight
   periods at code 24). The decision at code 24 was taken before that drift
   ended and went up, and the search closed on code 24 with a held
   difference of +11.9 mV, which calls for a lower code. The 34 ps of
   strobe skew counts for less than the hold step and the kickback.

10.13 Third comparator and drive not landed
   A comparator with a static pMOS pair behind npn cascodes (12 MOS, no
   wrong decision at the four corners in its bench, 145 to 233 ps) and a
   steering drive whose pull-downs return through a diode-connected npn
   (24 MOS, duty 47.4 to 51.3 % and tail fall 53 to 73 ps in the quench
   bench) were integrated with a lower replica offset in the detector
   (commit 3b71cb6, schematic). The main bench then calibrated to 33.7, 34.1, 32.3 and 36.4 dB at tt,
   ss_cold, ss_hot and ff_cold: with correct decisions the held reading
   showed the detector's hold step (17 to 25 mV against the replica at tt),
   the gap between codes 15 and 16, and SMP 18 ps before the envelope
   maximum at ff_cold. In the clean-clone CI the openloop bench stopped with
   "timestep too small" at 1.6 ns at tt (at an output buffer npn during the
   supply ramp) and at 22 ns at ss_hot (at the DAC's boost npn), so the
   change was reverted. The cause is the comparator's saturated npn strobe
   inverter: a 2.5 ns cut of the tt deck completes with the previous
   comparator in place of the new one, and with the new one without its
   3 x 3 um speed-up capacitor, but the openloop run at ss_hot then stopped
   at 1.77 ns at that npn. With a thin-oxide inverter on VDD in its place
   the openloop bench completes at tt and ss_hot and the comparator bench
   still makes no wrong decision (184 ps at tt, 240 ps at ss_hot). That
   fix has not been run at ss_cold and ff_cold nor in the main bench, and
   is kept apart with the rest of the change.

10.14 Documents that read the schematic as the row
   The results table called the function met and gave the gain as a
   schematic figure, although the specification's gain row names the
   extracted core, on which the core bench peaks at 12.4 mV at tt and 1.3
   to 1.6 mV at the slow corners at code 31 and -50 dBm. The cause is that
   the receiver benches simulate the schematic core (failures 9.8 and 9.9)
   and the table reported what they print. The design note also put SMP
   after the envelope maximum at every corner because strobe_skew_ps is
   printed without its sign; at ff_cold SMP falls before the maximum in
   every phase period of the main run, and the envelope still grows after
   it (schematic, read off that run's waveform; no bench prints the sign or
   the growth). The README, the design
   note and the pending rows now say so, and name the bench conditions
   (VREF 0.6 V, 20 fF a side, one search after each reset). Open: a
   receiver bench on the extracted core (layout).

10.15 Trim range stated for every corner, ff_cold gain read early
   The README and design note section 6 said that 30 dB lies inside the
   trim range at every corner, which a reader takes as the specification's
   ranges; at fast transistors and 85 C (ff_hot_low, core bench) code 0
   already gives 48.0 dB. The README also named SMP before the envelope
   maximum at ff_cold without saying that the table's gain there is read
   low. Both now say so.

10.16 Compression hidden by the integration and by the read window
   Gear integration at the 0.5 ps step damps the 60 GHz oscillator by an
   amount that changes with the corner. The openloop bench at ss_cold read
   16.9, 25.4 and 34.6 dB at codes 0, 16 and 31 with gear, 19.3, 29.1 and
   38.3 dB with trap at 0.5 ps and 19.5, 29.4 and 38.6 dB with trap at
   0.25 ps. With gear the main search at ss_cold ended on code 24 at
   30.2 dB and P1dB read -37.8 dBm; with trap the same code gives 34.1 dB
   and -42.3 dBm. The sweep also read each level only up to the QCK fall,
   while the tail turns off 107 to 172 ps later and at ff_cold the output
   pulse peaked 47 ps after the fall (35.2 dB at the maximum against 29.0 dB
   at the fall; main runs of commit e2f8a57, read off their waveforms with
   growth_stop and pulse_peak by a working script). Every 60 GHz configuration now integrates
   with trap at 0.5 ps, and p1db is read on the pulse maximum, up to the
   tail's 10 % fall plus one carrier period. Trap at 0.33 ps moved the main
   bench's gain by 0.26 dB and P1dB by 0.23 dB at ss_cold; at 0.25 ps the
   main bench stopped with "timestep too small" at the output buffer's sink
   npn just after the search ended, at tt and at ss_cold.

10.17 Pair compression at the calibrated gain
   With trap integration the calibrated receiver compressed 1 dB at -39.4,
   -42.3, -38.8 and -40.4 dBm at tt, ss_cold, ss_hot and ff_cold (main),
   in the pair: the output already lost 0.6 dB at -44 dBm at ss_cold, and
   the search landed 2.6 dB over its target there. The attempts, each with
   the tank capacitor retuned to hold 60 GHz:

   - Feedback capacitors 5.5, 5.0, 4.7, 4.5 and 4.0 um (core bench, tt):
     P1dB at the code nearest 30 dB rose from -37.0 to -35.9, -35.1,
     -34.4, -33.3 and -33.2 dBm, but code 31 at ss_hot fell to 32.3,
     22.6, 17.1 and 13.5 dB at 5.5 to 4.5 um (core_trim).
   - Emitter resistors doubled (core bench, tt): -35.6 dBm at 29.0 dB, about
     0.4 dB better at equal gain, against 1.1 dB for 5.5 um feedback
     capacitors, for a similar loss at code 31 (52.3 and 52.6 dB against
     53.2 dB). Tripled, the code nearest 30 dB gave only 23.8 dB.
   - Tank halves of 40 to 50 pH at Q 15 with 3.5 to 5.0 um feedback
     capacitors (core_trim): code 0 at tt gave 30.6 to 44.8 dB, above the
     window, while code 31 at ss_hot ranged from 14.1 to 52.8 dB, so the
     DAC cannot span the corners.
   - Feedback capacitors 5.5 um in the receiver (main): -37.9, -38.5,
     -31.8 and -42.2 dBm, with ss_cold and ss_hot on code 31 (30.8 and
     26.6 dB). At ff_cold the search ended on code 8 with 30.2 dB at the
     QCK fall and 37.3 dB at the output maximum (read off that working
     copy's waveform with pulse_peak).
   - Feedback capacitors 5.4 um with the hot boost raised by half and SMP
     sensed through a 3.3 um rppd, about 25 ps later (main): -37.6, -36.6,
     -31.5 and -38.9 dBm. At ff_cold the search still sampled about 30 ps
     before the output maximum and calibrated the pulse at 33.0 dB (read off
     the waveform of that working copy, as above).
   - The same with a 4 um sense resistor, adopted (main): -37.70, -36.60,
     -31.48 and -37.77 dBm at 31.8, 28.6, 26.8 and 29.9 dB. DMP then no
     longer rises through half of VDD within the period at ss_cold
     (quench bench; a working copy that wrote its waveforms showed a pulse
     of about 0.5 V), because SMP falls after the early on-phase has begun
     there; the receiver's residue at ss_cold stays at 58.4 dB. With 5 um DMP did not rise through half of VDD
     at ss_cold either.

   The margins are small: 0.30 dB at tt and 0.23 dB at ff_cold, about the
   integration error of failures 10.16, and ss_hot sits 0.8 dB above the
   bottom of the gain window at code 31. One of the eight mismatch samples
   at tt reads -38.06 dBm (main, samples at tt); the p1db row is not run
   with mismatch.

10.18 Compression on the extraction, and the hot boost at ff and 85 C
   The p1db row was met only in the main bench, on the schematic at a
   0.5 ps step. The compress bench (code held, 1/6 ps) on the extracted
   core reads -36.98, -40.82, -37.77 and -35.39 dBm at tt, ss_cold, ss_hot
   and ff_cold, on the codes 8, 31, 31 and 1 that the search ends on there
   (main on the extraction, working runs of about an hour each). At
   ss_cold code 31 gives 32.5 dB and 117 mV at -40 dBm, 1.4 dB over the
   target, so the search should have stopped lower; at ff_cold on the
   schematic code 5 gives 33.9 dB and -41.10 dBm (-41.14 dBm at 1/12 ps),
   where the main bench at 0.5 ps read 29.9 dB at the sample. Both come
   from the detector's sample instant: SMP falls after the output maximum
   at the slow corners and before it at ff_cold (sample-window). The
   core_trim deck shows why the schematic reads lower than the extraction
   at ss_hot: the same 4.96 mA tail gives 33.4 dB on the schematic and
   36.2 dB on the extraction at code 31, because the schematic's wire
   loads are kit cparasitic elements scaled by 1.1 at wcs while the
   extraction's are plain capacitors (38.5 dB on the schematic with the
   scale forced to 1; working runs).

   The compress bench first read the tail current at the tank inductors,
   which also carry the damper's and the balun's currents, so the growth
   stop was found mid-phase and the gain read 19.7 dB; it now reads each
   pulse between two QCK rises. With four periods of settling it also read
   pulses before the quench limiter had started at ss_cold; it now settles
   fifteen.

   Code 31 held at ff, 1.58 V and 85 C put 1.601 V across a pair HBT
   (openloop, schematic; 1.608 V on the extraction in a working run),
   because the hot boost mirror had been raised to nine times for ss_hot.
   Attempts, schematic:

   - Boost back at six times: 1.547 V, but the calibrated gain at ss_hot
     fell to 24.1 dB (main).
   - Boost at 8.5 times, adopted: 1.592 V (1.599 V on the extraction, a
     working run), and 26.4 dB at ss_hot (main). The extracted codes
     stayed 8, 31, 31 and 1, and the ss_hot P1dB above is on this circuit.

   Putting the pair and the DAC back as they were before the compression
   mend was not run: on the schematic that circuit calibrated ss_cold at
   34.1 dB, over the gain window (10.16), and the gain row counts for more
   than the held-code collector-emitter case.

10.19 The first growth after a rest at the top code
   Code 31 held from the operating point at ff, 1.58 V and 85 C put 1.624 V
   across a pair HBT with the clock running from the start and 1.704 V with
   the clock held in the quench phase until 2.25 ns (rest, schematic), and
   1.607 and 1.685 V with the extracted core (working runs). The periodic
   state read 1.588 to 1.597 V. The openloop bench reaches code 31 on a
   running receiver and so read only the periodic state, which the hot
   boost and the smaller feedback capacitors set.

   Cause: with the clock at rest both switch-driver chains of the quench
   limiter bias themselves at mid, where each final stack holds its gate
   near 0.15 V. Neither switch conducts, the DAC current has no path, and
   ND and the bit nodes fall to 0 V. The first on-phase then charges them
   through the pair: in the held-clock run the summed degeneration drop
   rose to 0.182 V against 0.153 V in the periodic state, and TAIL fell to
   0.416 V against 0.458 V.

   Fix: a rest keeper in the SWGB chain. While SWG rests low, a 0.5 um
   thick-oxide pMOS feeds 1.5 to 7 uA into the chain's input, so SWGB rests
   on at tt and ff and the DAC current flows to the replica; ND rests at
   0.36 to 0.44 V. Its gate follows SWG through 5 ns, whose mean while
   running keeps it off. The rest bench then reads 1.593 and 1.594 V, the
   first growth at most 1.2 mV above the periodic state's, openloop 1.591
   V, and 1.584 and 1.583 V with the extracted core (working runs); the
   gain at ss_hot reads 26.30 dB against 26.39 dB before (main, schematic).
   At ss SWG rests at 0.7 V or more, so the DAC current keeps a path
   without the keeper; the held-clock rest deck at tt, ss_cold,
   ss_hot and ff_cold reads 1.33, 1.28, 1.42 and 1.42 V (working runs).
   With a square clock of 0.2 or 0.4 V a side and 60 ps edges in place of
   the sine, the rest deck at ff, 1.58 V and 85 C reads 1.594 to 1.596 V
   (working runs, schematic).

   Tried first, in working runs of the rest deck:

   - XNB2 halved: 1.592 V, but SWGB fell 20 ps later and the tail pulse
     was 9 ps shorter, a loss of growth time at ss_hot, where code 31 sits
     0.4 dB above the gain window.
   - A 200 to 600 kohm pull-up from VDD into the chain's input: 1.595 V,
     but the pulse was 2 to 4 ps shorter, and as rppd it is up to 1 mm
     long.
   - A 300 kohm rppd from SMPB, whose mean while running is near the
     input's: 1.594 V, but its capacitance delayed QCK by 22 ps.
   - A constant 0.3/0.5 um pMOS of 12 to 26 uA on b2: 1.596 V, but the
     gain at ss_hot fell to 26.22 dB (main), and a DC run of the limiter
     alone found it held against only 6 to 16 mV at XNB2's gate, 1.5 to 4
     times the 4 mV sigma that the kit's mismatch coefficients give the
     two inverters' threshold difference. The gated keeper holds against
     60 to 130 mV at tt, ff, sf and fs in the same run.
   - An nMOS on b1 gated by DMP, which is high at rest: in the same DC run
     it made the rest state bistable, since DMP falls once SWGB does, and
     it would still be on as b1 rises at the growth start. Not simulated
     further.

10.20 Rest bench rows that all ran at one clock start
   The first cut of the rest deck gave qck_start a default with its own
   .param line. It stands after the value that signoff writes for the row,
   and in ngspice the last definition wins, so every case of the row would
   have run with qck_start = 0; the generated run deck showed it before the
   second case finished. The deck now has no default, every case takes the
   row's value, and the clock's B-sources name it in braces, which signoff
   requires of a parameter that a row sets.
