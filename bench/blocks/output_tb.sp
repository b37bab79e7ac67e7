output_tb  output buffer and envelope detector under 60 GHz bursts
* ============================================================================
* output_tb.sp   output path under envelope bursts at 60 GHz
* ============================================================================

.param amp    = 0.1
.param steady = 0
.param fc     = 60e9
.param tpeak  = 600p
.param tau    = 80p

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
VCCB   vccb  0  {vdd}
VCCD   vccd  0  {vdd}
VREF   vref  0  0.600

* ----------------------------------------------------------------------------
* Tank stand-in
* ----------------------------------------------------------------------------
* The envelope grows and decays with tau around tpeak, and a carrier crest
* falls on tpeak so the output peak is read on a crest.
BSRCP  drvp  0  V = {vdd} + 0.5*{amp}*({steady} + (1-{steady})*exp(-abs(time-{tpeak})/{tau}))*cos(2*pi*{fc}*(time-{tpeak}))
BSRCN  drvn  0  V = {vdd} - 0.5*{amp}*({steady} + (1-{steady})*exp(-abs(time-{tpeak})/{tau}))*cos(2*pi*{fc}*(time-{tpeak}))
VACP   drvp  srcp  dc 0  ac 0.5
VACN   drvn  srcn  dc 0  ac 0.5 180
RSP    srcp  tp  100
RSN    srcn  tn  100

* ----------------------------------------------------------------------------
* Output path and loads
* ----------------------------------------------------------------------------
XBUF   tp tn outp outn vccb 0               output_buffer
XDET   outp outn vref vdet vrep vccd 0      envelope_detector
CRTP   outp  0  20f
CRTN   outn  0  20f
CCMP   vdet  0  10f
CCMR   vrep  0  10f

.control
save v(tp) v(tn) v(outp) v(outn) v(vdet) v(vrep) v(xdet.refp) v(xdet.refn) v(xdet.bias) v(xdet.detect) v(xdet.replica) i(VCCB) i(VCCD) i(VACP)

* small-signal gain and tank loading
op
let vos_mv = 1000*(v(xdet.refp)-v(xdet.refn))
let rest_mv = 1000*(v(vrep)-v(vdet))
echo "replica_vos_mv = $&vos_mv"
echo "replica_over_detector_at_rest_mv = $&rest_mv"
echo "detector_bias_v = $&v(xdet.bias)"
echo "outp_dc_v = $&v(outp)"
let ibuf = -1000*i(VCCB)
let idet = -1000*i(VCCD)
echo "icc_buffer_idle_ma = $&ibuf"
echo "icc_detector_idle_ma = $&idet"

* tank load is per side, in parallel form, under differential drive
ac lin 3 50g 70g
let gac = db((v(outp)-v(outn))/(v(tp)-v(tn)))
let yin = i(VACP)/v(tp)
let cin = 1e15*imag(yin)/(2*pi*frequency)
let rin = 1/real(yin)
meas ac buffer_gain_ac_db find gac at=60g
meas ac tank_load_cin_ff  find cin at=60g
meas ac tank_load_rin_ohm find rin at=60g

* steady sine at the calibration level
alterparam steady = 1
reset
tran 0.25p 300p
let settled = time ge 150p
let vin_pk  = vecmax(abs(v(tp)-v(tn))*settled)
let vout_pk = vecmax(abs(v(outp)-v(outn))*settled)
let gain_db = 20*log10(vout_pk/vin_pk)
let drive_per_volt = 0.1/vout_pk
set drive_per_volt = "$&drive_per_volt"
echo "buffer_gain_db = $&gain_db"

* bursts
alterparam steady = 0
* a first burst at the target trims the drive for the follower's compression
let drive = 0.1*$drive_per_volt
set drive = "$&drive"
alterparam amp = $drive
reset
tran 0.5p 700p
let window = (time ge 500p) * (time le 700p)
let trim = 0.1/vecmax(abs(v(outp)-v(outn))*window)
let drive_per_volt = $drive_per_volt*trim
set drive_per_volt = "$&drive_per_volt"

set labels = ( 50 89 100 112 150 )
set vcemax = 0
foreach k 1 2 3 4 5
  let drive = 1e-3*$labels[$k]*$drive_per_volt
  set drive = "$&drive"
  alterparam amp = $drive
  reset
  tran 0.5p 1000p

  let vabs   = abs(v(outp)-v(outn))
  let window = (time ge 500p) * (time le 700p)
  let aout   = 1000*vecmax(vabs*window)
  let late   = time ge 400p
  let vdmax  = vecmax(v(vdet)*late)
  let tpk_ps = 1e12*(vecmax(time*(v(vdet) ge vdmax)*late) - 600p)
  let level = vdmax - 1m
  set level = "$&level"
  meas tran thold1 when v(vdet)=$level rise=1 from=400p
  meas tran thold2 when v(vdet)=$level fall=last
  let hold = 1e12*(thold2 - thold1)
  meas tran vrepavg avg v(vrep) from=400p to=1000p
  meas tran vdbase  find v(vdet) at=300p
  meas tran vdend   find v(vdet) at=1000p
  meas tran icb     avg i(VCCB) from=0 to=1000p
  meas tran icd     avg i(VCCD) from=0 to=1000p
  let offset = 1000*(vdmax - vrepavg)
  let rise   = 1000*(vdmax - vdbase)
  let tail   = 1000*(vdend - vdbase)
  let ibuf   = -1000*icb
  let idet   = -1000*icd

  let vce = vecmax(v(vccb)-v(outp))
  let vce = vecmax(vce, vecmax(v(vccb)-v(outn)))
  let vce = vecmax(vce, vecmax(v(vccd)-v(xdet.detect)))
  let vce = vecmax(vce, vecmax(v(vccd)-v(xdet.replica)))
  let vce = vecmax(vce, $vcemax)
  set vcemax = "$&vce"

  echo "aout_mv_$labels[$k] = $&aout"
  echo "vdet_peak_v_$labels[$k] = $&vdmax"
  echo "vrep_v_$labels[$k] = $&vrepavg"
  echo "offset_mv_$labels[$k] = $&offset"
  echo "vdet_rise_mv_$labels[$k] = $&rise"
  echo "vdet_tail_mv_$labels[$k] = $&tail"
  echo "vdet_peak_delay_ps_$labels[$k] = $&tpk_ps"
  echo "vdet_hold_1mv_ps_$labels[$k] = $&hold"
  echo "icc_buffer_ma_$labels[$k] = $&ibuf"
  echo "icc_detector_ma_$labels[$k] = $&idet"
  set offset_$k = "$&offset"
  set aout_$k = "$&aout"
end

let slope = ($offset_4 - $offset_2)/(20*log10($aout_4/$aout_2))
let target_error_db = -$offset_3/slope
echo "slope_mv_per_db = $&slope"
echo "target_error_db = $&target_error_db"
echo "vce_max_v = $vcemax"
.endc
.end
