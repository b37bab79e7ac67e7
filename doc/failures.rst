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
