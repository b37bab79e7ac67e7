output_tb  output buffer and sampled envelope detector under 60 GHz bursts
* ============================================================================
* output_tb.sp   output path under quench-shaped bursts at 60 GHz
* ============================================================================

.param amp    = 0.1
.param steady = 0
.param fc     = 60e9
.param tpeak  = 500p
.param tsmp   = 517p
.param edge   = 37.5p
.param first  = 1
.param second = 0

* envelope: 1 dB every 10 ps up, 40 ps down, maximum at tpeak
.param tgrow  = 86.86p
.param tdecay = 40p
.param tlead  = {log(tdecay/tgrow)/(1/tgrow + 1/tdecay)}
.param scale  = {exp(-tlead/tgrow) + exp(tlead/tdecay)}

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VCCB   vccb  0  {vdd}
VCCD   vccd  0  {vdd}
VDDD   vddd  0  {vdd_logic}
VREFS  vrefs 0  0.600
RREF   vrefs vref 100

* ----------------------------------------------------------------------------
* Tank stand-in
* ----------------------------------------------------------------------------
* A carrier crest falls on tpeak, so the output peak is read on a crest.
* The steady tone rises over about 100 ps, because a tone present at the
* operating point would leave its crest stored on the detector's coupling.
* A second burst one quench period later (second = 1) follows a first one
* of any size (first), for the memory test.
BENV   env   0  V = {steady}*(1-exp(-time/30p)) + (1-{steady})*{scale}*(
+ {first}/(exp(-(time-{tpeak}+{tlead})/{tgrow}) + exp((time-{tpeak}+{tlead})/{tdecay}))
+ + {second}/(exp(-(time-1n-{tpeak}+{tlead})/{tgrow}) + exp((time-1n-{tpeak}+{tlead})/{tdecay})))
BSRCP  drvp  0  V = {vdd} + 0.5*{amp}*v(env)*cos(2*pi*{fc}*(time-{tpeak}))
BSRCN  drvn  0  V = {vdd} - 0.5*{amp}*v(env)*cos(2*pi*{fc}*(time-{tpeak}))
VACP   drvp  srcp  dc 0  ac 0.5
VACN   drvn  srcn  dc 0  ac 0.5 180
RSP    srcp  tp  100
RSN    srcn  tn  100

* ----------------------------------------------------------------------------
* Sample clock
* ----------------------------------------------------------------------------
* SMP tracks from the start and falls with its mid-level at tsmp (30 ps
* from 10 to 90 %). It rises again 500 ps later with the next growth and
* falls one period after tsmp, which only the two-period runs reach.
VSMP   smps  0  pwl(0 {vdd_logic}  {tsmp-edge/2} {vdd_logic}  {tsmp+edge/2} 0
+ {tsmp+500p-edge/2} 0  {tsmp+500p+edge/2} {vdd_logic}
+ {tsmp+1n-edge/2} {vdd_logic}  {tsmp+1n+edge/2} 0)
VSMPB  smpbs 0  pwl(0 0  {tsmp-edge/2} 0  {tsmp+edge/2} {vdd_logic}
+ {tsmp+500p-edge/2} {vdd_logic}  {tsmp+500p+edge/2} 0
+ {tsmp+1n-edge/2} 0  {tsmp+1n+edge/2} {vdd_logic})
RSMP   smps  smp   200
RSMPB  smpbs smpb  200

* ----------------------------------------------------------------------------
* Output path and loads
* ----------------------------------------------------------------------------
XBUF   tp tn outp outn vccb 0                                output_buffer
XDET   outp outn vref smp smpb vdet vrep vccd vddd 0         envelope_detector
CRTP   outp  0  20f
CRTN   outn  0  20f
CCMP   vdet  0  42f
CCMR   vrep  0  42f

.control
save v(tp) v(tn) v(outp) v(outn) v(vdet) v(vrep) v(xdet.detect) v(xdet.refp) v(xdet.refn) i(VCCB) i(VCCD) i(VDDD) i(VACP)

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
op
let vos_mv  = 1000*(v(xdet.refp)-v(xdet.refn))
let rest_mv = 1000*(v(vrep)-v(vdet))
let ibuf    = -1000*i(VCCB)
let idet    = -1000*i(VCCD)
let iddd    = -1000*i(VDDD)
echo "replica_vos_mv = $&vos_mv"
echo "replica_over_detector_at_rest_mv = $&rest_mv"
set rest_mv = "$&rest_mv"
echo "vdet_rest_v = $&v(vdet)"
echo "outp_dc_v = $&v(outp)"
echo "icc_buffer_ma = $&ibuf"
echo "icc_detector_ma = $&idet"
echo "idd_detector_ma = $&iddd"

* ----------------------------------------------------------------------------
* Hold step without signal
* ----------------------------------------------------------------------------
* The difference of the two hold steps is the sample switches' share of the
* held offset, apart from the detector and replica HBTs.
alterparam amp = 0
reset
tran 0.5p 650p 0 0.5p
meas tran vd_quiet find v(vdet) at=640p
meas tran vr_quiet find v(vrep) at=640p
let hold_step = 1000*(vd_quiet - vr_quiet) + $rest_mv
echo "hold_step_difference_mv = $&hold_step"

* ----------------------------------------------------------------------------
* Small-signal gain and tank load
* ----------------------------------------------------------------------------
* The load is per side, in parallel form, under differential drive.
ac lin 3 50g 70g
let gac = db((v(outp)-v(outn))/(v(tp)-v(tn)))
let yin = i(VACP)/v(tp)
let cin = 1e15*imag(yin)/(2*pi*frequency)
let rin = 1/real(yin)
meas ac buffer_gain_ac_db find gac at=60g
meas ac tank_load_cin_ff  find cin at=60g
meas ac tank_load_rin_ohm find rin at=60g
let gsrc = mag(v(outp)-v(outn))
meas ac source_gain find gsrc at=60g

* ----------------------------------------------------------------------------
* Steady tone
* ----------------------------------------------------------------------------
* The held reading of a steady tone is the maximum that a burst should read.
* The drive is then scaled for the bursts by the large-signal gain.
let drive = 0.1/source_gain
set drive = "$&drive"
let per_volt_small = 1/source_gain
set per_volt_small = "$&per_volt_small"
alterparam amp = $drive
alterparam steady = 1
alterparam tsmp = 400e-12
reset
tran 0.5p 700p 0 0.5p
let window   = (time ge 250p) * (time le 370p)
let vin_pk   = vecmax(abs(v(tp)-v(tn))*window)
let vout_pk  = vecmax(abs(v(outp)-v(outn))*window)
let gain_db  = 20*log10(vout_pk/vin_pk)
let aout     = 1000*vout_pk
let drive_per_volt = $drive/vout_pk
set drive_per_volt = "$&drive_per_volt"
meas tran vd_steady find v(vdet) at=450p
meas tran vr_steady find v(vrep) at=450p
let read_steady = 1000*(vd_steady - vr_steady)
set read_steady = "$&read_steady"
set aout_steady = "$&aout"
echo "buffer_gain_db = $&gain_db"
echo "aout_steady_mv = $&aout"
echo "read_steady_mv = $&read_steady"

* ----------------------------------------------------------------------------
* Bursts
* ----------------------------------------------------------------------------
* Runs 1 to 3 step the level with the sample at 17 ps after the maximum.
* Runs 4 and 5 move the sample 20 ps either way at 100 mV.
alterparam steady = 0
set levels = ( 89 100 112 100 100 )
set delays = ( 17 17 17 -3 37 )
set heldmin = 9
set heldmax = 0
foreach k 1 2 3 4 5
  let drive = 1e-3*$levels[$k]*$drive_per_volt
  set drive = "$&drive"
  let tsmp = 1e-12*(500 + $delays[$k])
  set tsmp = "$&tsmp"
  let tread = tsmp + 50e-12
  set tread = "$&tread"
  let tlate = tsmp + 450e-12
  set tlate = "$&tlate"
  alterparam amp = $drive
  alterparam tsmp = $tsmp
  reset
  tran 0.5p 1000p 0 0.5p

  let aout = 1000*vecmax(abs(v(outp)-v(outn)))
  meas tran vd find v(vdet) at=$tread
  meas tran vr find v(vrep) at=$tread
  meas tran vd_late find v(vdet) at=$tlate
  meas tran vr_late find v(vrep) at=$tlate
  meas tran icb avg i(VCCB) from=0 to=1000p
  meas tran icd avg i(VCCD) from=0 to=1000p
  let late   = time ge 400p
  let dmax   = vecmax(v(xdet.detect)*late)
  let tdpk   = 1e12*(vecmax(time*(v(xdet.detect) ge dmax)*late) - 500p)
  let held   = 1000*(vd - vr)
  let drift  = 1000*(vd_late - vr_late) - held
  let heldcm = (vd + vr)/2
  let ibuf   = -1000*icb
  let idet   = -1000*icd
  let lo = (vd lt vr)*vd + (vd ge vr)*vr
  let lo = (lo lt $heldmin)*lo + (lo ge $heldmin)*$heldmin
  set heldmin = "$&lo"
  let hi = (vd gt vr)*vd + (vd le vr)*vr
  let hi = (hi gt $heldmax)*hi + (hi le $heldmax)*$heldmax
  set heldmax = "$&hi"

  echo "aout_mv_$k = $&aout"
  echo "held_diff_mv_$k = $&held"
  echo "held_cm_v_$k = $&heldcm"
  echo "detect_peak_delay_ps_$k = $&tdpk"
  echo "icc_buffer_burst_ma_$k = $&ibuf"
  echo "icc_detector_burst_ma_$k = $&idet"
  set aout_$k = "$&aout"
  set held_$k = "$&held"
  set drift_$k = "$&drift"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Readings at 100 mV are moved onto exactly 100 mV through the slope.
let slope      = ($held_3 - $held_1)/(20*log10($aout_3/$aout_1))
let held_100   = $held_2 + slope*20*log10(100/$aout_2)
let steady_100 = $read_steady + slope*20*log10(100/$aout_steady)
let target_error_db = held_100/slope
let sample_early_db = ($held_4 - $held_2)/slope
let sample_late_db  = ($held_5 - $held_2)/slope
let burst_vs_steady_db = (held_100 - steady_100)/slope
let early_vs_steady_db = sample_early_db + burst_vs_steady_db
let late_vs_steady_db  = sample_late_db + burst_vs_steady_db
let droop_db = $drift_2/slope
echo "slope_mv_per_db = $&slope"
echo "held_100_mv = $&held_100"
echo "target_error_db = $&target_error_db"
echo "sample_early_db = $&sample_early_db"
echo "sample_late_db = $&sample_late_db"
echo "burst_vs_steady_db = $&burst_vs_steady_db"
echo "early_vs_steady_db = $&early_vs_steady_db"
echo "late_vs_steady_db = $&late_vs_steady_db"
echo "droop_400ps_db = $&droop_db"
echo "held_min_v = $heldmin"
echo "held_max_v = $heldmax"
set slope = "$&slope"

* ----------------------------------------------------------------------------
* Compression of the buffer
* ----------------------------------------------------------------------------
* A steady tone at 25 mV and at 250 mV differential output. The 250 mV drive
* is scaled once more from the first result, so the output is close to 250 mV.
* Amplitudes are half the peak-to-peak, because a mismatch sample can leave
* 10 to 15 mV of offset between OUTP and OUTN.
alterparam steady = 1
alterparam tsmp = 400e-12
set outputs = ( 25 250 250 )
set scaled = 1
foreach k 1 2 3
  let drive = 1e-3*$outputs[$k]*$scaled*$per_volt_small
  set drive = "$&drive"
  alterparam amp = $drive
  reset
  tran 0.5p 400p 0 0.5p
  let window  = time ge 250p
  let vin_pk  = (vecmax((v(tp)-v(tn))*window) - vecmin((v(tp)-v(tn))*window))/2
  let vout_pk = (vecmax((v(outp)-v(outn))*window) - vecmin((v(outp)-v(outn))*window))/2
  let gain    = 20*log10(vout_pk/vin_pk)
  let aout    = 1000*vout_pk
  set gain_$k = "$&gain"
  set aout_$k = "$&aout"
  let scaled  = $scaled*$outputs[$k]/aout
  set scaled  = "$&scaled"
end
let compression = $gain_1 - $gain_3
echo "buffer_gain_25mv_db = $gain_1"
echo "buffer_gain_250mv_db = $gain_3"
echo "aout_250mv_mv = $aout_3"
echo "buffer_compression_250mv_db = $&compression"

* ----------------------------------------------------------------------------
* Sampling instant
* ----------------------------------------------------------------------------
* A 100 mV burst with SMP falling from 43 ps before to 122 ps after the
* envelope maximum. Each reading is given in dB against the reading with SMP
* at the maximum, through the slope. Each window gives the largest change
* when SMP moves 20 ps either way from its nominal instant in the receiver at
* one locked corner (49 ps after the maximum at tt, 102 ps at ss_cold, 69 ps
* at ss_hot and 23 ps before it at ff_cold).
alterparam steady = 0
let drive = 0.1*$drive_per_volt
set drive = "$&drive"
alterparam amp = $drive
set offsets = ( 0 -43 -23 -20 -3 20 29 40 49 60 69 80 82 89 102 110 122 )
set names   = ( 0 m43 m23 m20 m3 20 29 40 49 60 69 80 82 89 102 110 122 )
set flat = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let tsmp = 1e-12*(500 + $offsets[$k])
  set tsmp = "$&tsmp"
  let tread = tsmp + 50e-12
  set tread = "$&tread"
  alterparam tsmp = $tsmp
  reset
  tran 0.5p 700p 0 0.5p
  meas tran vd find v(vdet) at=$tread
  meas tran vr find v(vrep) at=$tread
  let held = 1000*(vd - vr)
  if $k = 1
    set held_at_max = "$&held"
  end
  let shift = (held - $held_at_max)/$slope
  set shift_$names[$k] = "$&shift"
  echo "sample_shift_db_$names[$k] = $&shift"
  if ($offsets[$k] ge -20) & ($offsets[$k] le 110)
    let flat = (abs(shift) gt $flat)*abs(shift) + (abs(shift) le $flat)*$flat
    set flat = "$&flat"
  end
end
echo "sample_flat_db = $flat"
let before = abs($shift_m43 - $shift_m23)
let after  = abs($shift_m3 - $shift_m23)
let window = (before gt after)*before + (before le after)*after
echo "sample_window_m23_db = $&window"
let before = abs($shift_29 - $shift_49)
let after  = abs($shift_69 - $shift_49)
let window = (before gt after)*before + (before le after)*after
echo "sample_window_49_db = $&window"
let before = abs($shift_49 - $shift_69)
let after  = abs($shift_89 - $shift_69)
let window = (before gt after)*before + (before le after)*after
echo "sample_window_69_db = $&window"
let before = abs($shift_82 - $shift_102)
let after  = abs($shift_122 - $shift_102)
let window = (before gt after)*before + (before le after)*after
echo "sample_window_102_db = $&window"

* ----------------------------------------------------------------------------
* Memory
* ----------------------------------------------------------------------------
* A 100 mV burst read one period after a 300 mV burst, against the same
* burst after a silent period.
alterparam tsmp = 517e-12
alterparam second = 1
set firsts = ( 0 3 )
foreach k 1 2
  alterparam first = $firsts[$k]
  reset
  tran 0.5p 1650p 0 0.5p
  meas tran vd find v(vdet) at=1567p
  meas tran vr find v(vrep) at=1567p
  let held = 1000*(vd - vr)
  set after_$k = "$&held"
end
let memory = ($after_2 - $after_1)/$slope
echo "held_after_silence_mv = $after_1"
echo "held_after_300mv_mv = $after_2"
echo "memory_db = $&memory"
.endc
.end
