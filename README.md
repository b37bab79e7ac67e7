# Lemqa

Lemqa is a 60 GHz super-regenerative sampling amplifier in IHP SG13G2 for the
active reflector of a 57 to 64 GHz FMCW radar chip. It takes the place of an
LNA chain. A cross-coupled npn13G2 oscillator is switched on by a 1 GHz quench
clock with each chirp slice as its starting condition, grows for one on-phase
and is quenched while still linear, so its output pulse keeps the amplitude and
phase of the input. At power-up a binary search on the 5-bit tail DAC sets the
regenerative gain to 30 dB against an external reference. The core is
drawn, and on its extraction the core bench's trim range holds 30 dB at
ss_cold, ss_hot and ff_cold and starts at 30.2 dB at tt, where the
receiver's own quench drive gives 22.7 dB at code 0. At fast transistors and
85 C code 0 already gives 50.3 dB, so the gain cannot be calibrated there
(crossed-corners in signoff/pending).

```
 RFIN --> injection balun --> tank (L, Q 15) --> output buffer --> OUTP/OUTN
          (npn CB + CE,          |                    |
           lv nMOS CG)     sro_pair + damper          +--> envelope detector --+
                           (Cf feedback) <-- DMP           replica at VREF ----+--> comparator --> DEC
                                 |                         (held on SMP)           (on STB)         |
                           tail_dac <-- SWG, SWGB                                                   |
                           (steering pair,                                                          |
                            emitter-replica dump) <-- CODE[4:0] <-- kit buffers <-- lemqa_cal <-----+
                                                                                      ^     ^
 QCKP/QCKN --> quench_limiter --> SWG, SWGB, DMP, SMP, SMPB, STB, QCK ----------------+     RST_N
```

The design is described in `doc/design.rst`, the review of its plan in
`doc/design_review.rst` and the design failures met so far in
`doc/failures.rst`.

## Results

The table gives the figures of the sign-off runs in the clean-clone
`.ci/run` of commit 350ba45, whose circuits are this commit's, one run a
bench and corner with trap integration at a 0.5 ps step unless stated.
The receiver's figures are from the schematic, at the corner named, with
the bench that printed it, except the compress rows on the extracted
core. The pair,
the balun and the DAC carry the wire loads of the drawn core's extraction,
couplings included, but the receiver benches do not simulate the
extraction itself (section 6 of the design note). The specification's gain
row names the extracted core; here it is met on the schematic with the
extracted wiring, and the run on the extraction itself stays open
(`layout` in `signoff/pending`). The drawn core's residue row and the
compress rows run on its extraction in `signoff/lemqa_core.toml`, which
ends with SIGNOFF OPEN: only the pending row p1db_drawn_ss_cold fails.
Rows that are not met, and parts that are not built, are listed in
`signoff/pending`.

Every receiver bench holds VREF at 0.6 V, which with a -40 dBm tone at RFIN
during the search sets the 100 mV target at OUTP-OUTN, and loads OUTP and
OUTN with 20 fF each. The search runs once after each reset and the code is
then held, so the gain follows later changes of temperature and supply; a
new reset repeats the search.

| row | figure | bench | tt | ss_cold | ss_hot | ff_cold | limit | state |
|---|---|---|---|---|---|---|---|---|
| function_typical | regeneration_db | proof | 36.1 dB | | | | >= 15 dB at tt | met |
| function | step_error_db | main | 0.21 dB | 0.16 dB | 0.04 dB | 0.11 dB | <= 1 dB | met on the schematic |
| gain | gain_db | main | 31.8 dB | 28.5 dB | 26.3 dB | 30.0 dB | 26 to 34 dB | met on the schematic with the extracted wiring; not run on the extraction (layout) |
| gain_mismatch | gain_db | main, 8 samples at tt | 28.05 to 33.14 dB | | | | 26 to 34 dB | met |
| settle | settle_ns | main | 50.1 ns | 50.4 ns | 50.3 ns | 50.9 ns | <= 80 ns | met |
| p1db | p1db_dbm | main | -37.8 dBm | -36.6 dBm | -31.1 dBm | -37.9 dBm | >= -38 dBm | met on the schematic at the 0.5 ps step; one of the eight mismatch samples at tt reads -38.89 dBm at 33.1 dB of gain (not a row) |
| p1db_drawn (own) | p1db_dbm | compress, extracted core, code 8/31/31/1 held, 1/6 ps | -37.04 dBm | -40.80 dBm | -37.71 dBm | -35.64 dBm | >= -38 dBm | missed at ss_cold |
| p1db_held_ff (own) | p1db_dbm | compress, schematic, code 5 held, 1/6 ps | | | | -41.2 dBm | >= -38 dBm | missed |
| phase | phase_error_deg | main | 1.0 deg | 0.6 deg | 0.7 deg | 1.1 deg | <= 12 deg | met |
| phase_mismatch | phase_error_deg | main, 8 samples at tt | 0.3 to 1.6 deg | | | | <= 12 deg | met |
| residue | residue_db | main | 66.4 dB | 58.6 dB | 69.1 dB | 73.9 dB | >= 30 dB | met |
| power | power_mw | main | 22.5 mW | | | | <= 25 mW at tt | met |
| vce_main | vce_max_v | main | 1.46 V | 1.42 V | 1.40 V | 1.56 V | <= 1.6 V | met |
| vce_openloop | vce_max_v | openloop | 1.46 V | 1.42 V | 1.40 V | 1.56 V | <= 1.6 V | met |
| vce_proof | vce_max_v | proof | 1.46 V | | | | <= 1.6 V | met |
| vce_fast | vce_max_v | fast | 1.46 V | no value | no value | 1.55 V | <= 1.6 V | pending |
| vce_openloop_crossed (own) | vce_max_v | openloop at ff, 1.58 V, 85 C (`signoff/lemqa_crossed.toml`) | 1.591 V at ff_hot_high | | | | <= 1.6 V | met |
| vce_rest_crossed (own) | vce_max_v | rest at ff, 1.58 V, 85 C (`signoff/lemqa_crossed.toml`), code 31 from the operating point | 1.593 V (clock running), 1.594 V (clock held 2.25 ns) at ff_hot_high | | | | <= 1.6 V | met |
| uncalibrated (stretch) | gain_code16_db | openloop | 42.6 dB | 20.5 dB | 19.8 dB | 53.6 dB | reported | |
| gain_2ghz (stretch) | gain_db | fast | 36.0 dB | no value | no value | 10.8 dB | >= 25 dB | |
| core_residue | residue_db | core (`signoff/lemqa_core.toml`), extracted | 55.5 dB | 38.3 dB | 41.1 dB | 57.6 dB | >= 30 dB | met |
| linearity, agreement, span | | model | | | | | | not built |
| logic rows | | rtl, flow | | | | | | not built |

The search ends on code 12 at tt, 31 at ss_cold and ss_hot and 5 at
ff_cold on the schematic, and on code 8, 31, 31 and 1 with the extracted
core (main runs on the extraction, outside the sign-off, because one takes
about an hour). At both slow corners code 31 is the top of the range (28.8
and 26.7 dB in the openloop bench), so the calibrated gain there has no
code to spare, and at ss_hot it stands 0.3 dB above the bottom of the window
(trim-range in `signoff/pending`). The -40 dBm output lands between
3.83 dB under and 1.22 dB over its 100 mV target (cal_error_db), under it
at the slow corners because the search runs out of codes. strobe_skew_ps,
printed without its sign, is 28.6 to 59.5 ps in the phase periods. At
-50 dBm, sample_lead_ps puts SMP 28.7, 59.8 and 33.3 ps after the output
maximum at tt, ss_cold and ss_hot and 27.0 ps before it at ff_cold. At
ff_cold the gain is therefore read low, and the output pulse at OUTP-OUTN
is larger than the table gives (pulse_gain_db 31.91 dB against gain_db
29.99 dB). P1dB is read on that pulse. At tt the other figures of the
main bench are: carry_db -41.0 dB (the gated residue against the seed),
kick_db -86.1 dB and carry_error_db 0.069 dB. The proof bench at tt gives
seed_db 5.0 dB at the tank, residue_db 60.4 dB, carry_db -24.2 dB, a tail
fall of 143 ps and a tail duty of 0.433. The fast bench's figures come
from 2 GHz runs whose residue is only 18.2 dB at tt and 16.5 dB at
ff_cold, so its gain reads recirculation as much as
growth. `doc/failures.rst` gives the causes of every miss.

The compress bench holds the search's code from power-up and steps the
input from -50 to -32 dBm, two periods a level, on a 1/6 ps step, because
the 0.5 ps step reads the gain low where the oscillator grows fastest: at
ff_cold code 5 gives 34.0 dB there against 31.91 dB at the pulse maximum
of the main bench; halving the step again moved P1dB by 0.04 dB on the
schematic of the circuits before the quench limiter's rest keeper
(`doc/failures.rst` 10.18). On the
extracted core P1dB is met at tt, ss_hot and ff_cold, at gains of 29.6,
31.7 and 27.4 dB, and missed at ss_cold, where code 31 gives 32.5 dB and
the -40 dBm output is 117 mV, 1.4 dB over its target. On the schematic at ff_cold the search's code 5
gives 34.0 dB and P1dB -41.2 dBm. Both misses come from searches that end
above 30 dB, because the detector samples the output before its maximum
at ff_cold and after it at the slow corners (sample_lead_ps of the main
bench, schematic; sample-window in
`signoff/pending`, `doc/failures.rst` 10.18).

![Proof bench transient at tt](doc/plots/proof_tt.png)

The plot shows OUTP-OUTN and the tail current over the last seven quench
periods of the proof bench at tt (schematic): the -50 dBm seed grows during
each on-phase and the quench stops it; with the tone gated off the next two
periods grow nothing, and the period after them grows from rest.

## Set-up

The tools are those of the chip machine image: ngspice 45 with d_cosim and
Icarus Verilog 13, tclsh 8.6 with tcllib, GNU make, Yosys and OpenSTA for the
logic's timing check, Magic and KLayout with its Python module for the drawn
core, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off command, which is required. `signoff run` ends with a
verdict line, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
every failing item is on the pending list.

Run the main bench at tt:

    make bench BENCH=main CORNER=tt

Run the tests and the sign-off, as CI does:

    make test

`make test` runs the measurement tests, then `signoff run` on each
configuration in `signoff/`, side by side: `lemqa.toml`, the receiver;
`lemqa_core.toml`, the drawn core with its DRC, LVS, extraction, residue
row, compress rows and planted fault; and `lemqa_crossed.toml`, the
openloop and rest benches at fast transistors, 1.58 V and 85 C. It then prints
`signoff/pending` and ends with a line
`N passed, N failed`. `.ci/run` installs the Debian packages it uses and calls
`make test`. `make plots` redraws the plot of this page from the last proof
run at tt and needs gnuplot (Debian's gnuplot-nox).

## Benches

Every transistor bench feeds the quench clock and the 60 GHz tone through
50 ohm and prints the worst collector-emitter voltage of all 36 HBTs. A slot's
tone and codes are set once a period and applied by a bench-side master and
slave hold when QCK next falls, so every slot starts at the beginning of a
quench at every corner. The measurements read the carrier envelope (half the
swing between turning points with the local offset removed), count each
period from the growth start where the tail current passes 10 % of its on
level, and read a sample up to the next fall of QCK. P1dB is read on the
whole output pulse, up to one carrier period after the tail current falls
back through 10 %, because the envelope keeps growing until the tail is off.
The compress bench, which also runs on the extracted core, where the pair's
emitter nets have no names, reads each pulse between two QCK rises
instead, and prints no collector-emitter voltage.

| bench | simulated time | what it runs |
|---|---|---|
| proof | 16 ns | code 16 at -50 dBm for 12 periods, the tone gated off for 2, one period grown from rest, one gated |
| openloop | 22 ns | code 16, code 0 and code 31 at -50 dBm, five periods each, then code 31 at -24 dBm |
| compress | 33.5 ns | a code held from power-up, 15 periods at -50 dBm, then -50 to -32 dBm in 2 periods each, on a 1/6 ps step |
| main | 109 ns | reset release at 10 ns, calibration on -40 dBm, 2 gated periods, -56 to -24 dBm in 2 periods each, 8 gated periods for the kick, four phases at -50 dBm, 2 gated periods |
| rest | 9.25 ns | code 31 held from the operating point at -40 dBm, then -50 dBm, the clock running from t = 0 or held in the quench phase until 2.25 ns |
| fast | 42 ns | calibration and the -50 dBm gain at a 2 GHz quench |

## Run times

The benches run single-threaded with trap integration at a 0.5 ps maximum
step. Gear at that step damped the oscillator by up to 4 dB at the slow
corners (failures 10.16). The times below are the elapsed times of each run
in the clean-clone `.ci/run` of commit 7e7f49b, with gear integration and
the previous pair, with up to eight runs in parallel on the eight cores of
this machine, so they are close to the CPU time of each run. With trap
integration on commit 11ac6e4, `signoff sim` took 1037 to 1098 s a main
run with fifteen to twenty runs sharing the eight cores.

| bench | simulated time | time per run | runs |
|---|---|---|---|
| proof | 16 ns | 240 s | 1 |
| openloop | 22 ns | 377 to 426 s | 4 |
| main | 109 ns | 1963 to 2259 s (33 to 38 min) | 4 corners and 8 samples |
| fast | 42 ns | 693 to 790 s | 4 |

The elapsed times of the runs add up to about 504 minutes, the sign-off of
`signoff/lemqa.toml` took 4555 s of wall time and the whole `.ci/run` 4837 s.
The clean-clone run of commit a24916a took 641 to 718 s a main run and 97 s
for the proof bench on the previous circuits. The host, not the circuit,
makes the difference: the proof bench at tt took 275 s of CPU on the
circuits of commit cc0bf9f and 271 s on those of commit 7e7f49b, run side
by side on the same machine. A main run is therefore at the 12 CPU-minutes of the plan
only on the fastest host seen, and about three times over on this one (cpu
in `signoff/pending`); the time goes into evaluating each PSP MOS at every
0.5 ps step (doc/failures.rst 10.10).

## Design-time runs

These runs are not part of the sign-off; their figures are in
`doc/design.rst` and `doc/design_review.rst`.

| command | what it shows |
|---|---|
| `signoff sim bench/blocks/NAME.toml BENCH --corner CORNER` | the block benches of `bench/blocks/`: `core.toml` (benches core, core_trim, devices and core_startup), `quench.toml` (quench_tb), `comparator.toml` (comparator_tb) and `output.toml` (output_tb) |
| `signoff sim bench/blocks/drawn.toml core_trim --corner CORNER --samples 0` | the trim range and tank frequency of the drawn core on its extraction (section 6 of the design note) |
| `signoff sim bench/blocks/top.toml top_debug --corner tt --samples 0` | the first 30 ns of the main bench with the clocks, the held detector values and the logic's nets |
| `signoff sim bench/blocks/top.toml band_edges --corner tt --samples 0 --at frf=57g,60g,64g` | gain at a fixed code at the band edges |
| `make check-logic-timing` | slack of the unplaced logic on the slow library at a 1 and a 2 GHz quench |
| `signoff sim bench/blocks/crossed.toml BENCH --corner CORNER` | the block benches and the proof bench at the eight crossed corners (section 7 of the design note) |
| `make layout-png` | the plot of the drawn core in `doc/plots/` |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the tops `lemqa_core` and `lemqa` |
| `layout/` | the Magic script of the drawn core and its KLayout helpers |
| `rtl/` | `lemqa_cal.sv`, the calibration logic |
| `bench/` | the ngspice decks proof, openloop, main and fast, their schedule, and the block benches under `bench/blocks/` |
| `bench/measure/` | Tcl measurements that run after the decks |
| `bench/tools/` | generators of the RF stimulus and of the collector-emitter probes, run by `make` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, and their inputs under `tests/cases/` |
| `doc/` | design note, review table, failures and plots |
