core_tb  regenerative core with tank, output buffer and quench drive
* =============================================================================
* core_tb.sp  --  seed, regeneration, residue and trim range of the core
* =============================================================================

* -----------------------------------------------------------------------------
* Stimulus parameters
* -----------------------------------------------------------------------------
.param code      = 16
.param code_b    = 16
.param t_step    = 100n
.param ain       = 2m
.param fin       = 60e9
.param qon       = 1
.param tone_on   = 1.80n
.param tone_off  = 2.82n

* Damper gate edges inside each period. The fall comes about 100 ps ahead of
* the tail's 10 % point, so the seed can build in the undamped tank.
.param dmp_fall  = 0.12n
.param dmp_rise  = 0.905n

.param a4 = {floor(code/16)}
.param a3 = {floor(code/8)-2*floor(code/16)}
.param a2 = {floor(code/4)-2*floor(code/8)}
.param a1 = {floor(code/2)-2*floor(code/4)}
.param a0 = {code-2*floor(code/2)}
.param b4 = {floor(code_b/16)}
.param b3 = {floor(code_b/8)-2*floor(code_b/16)}
.param b2 = {floor(code_b/4)-2*floor(code_b/8)}
.param b1 = {floor(code_b/2)-2*floor(code_b/4)}
.param b0 = {code_b-2*floor(code_b/2)}

* qon = 0 holds the tail in the dump switch and the damper on
.param swg_high  = {qon*vdd}
.param swgb_low  = {(1-qon)*vdd}
.param dmp_low   = {(1-qon)*vdd_logic}

* -----------------------------------------------------------------------------
* Core, tank and loads
* -----------------------------------------------------------------------------
VCC   vcc  0 {vdd}
VCCB  vccb 0 {vdd}
XCORE rfin tp tn swg swgb dmp code4 code3 code2 code1 code0 iref vcc 0 lemqa_core
VTAP  vcc tap 0
XTANK tp tn tap tank

XBUF  tp tn outp outn vccb 0 output_buffer
CLP   outp 0 45f
CLN   outn 0 45f

* -----------------------------------------------------------------------------
* Bench sources
* -----------------------------------------------------------------------------
* tone through 50 ohm, on after two quiet periods and off after the third sample
Vgate gate 0 PWL(0 0 {tone_on} 0 {tone_on+20p} 1 {tone_off} 1 {tone_off+20p} 0)
BRF   rfs 0 V = {ain}*sin(2*pi*{fin}*time)*v(gate)
RS    rfs rfin 50

* steering gates rail to rail, tail on from 0.275 to 0.775 ns of each period
VSWG  swgs  0 PULSE(0 {swg_high} 0.25n 50p 50p 450p 1n)
VSWGB swgbs 0 PULSE({vdd} {swgb_low} 0.25n 50p 50p 450p 1n)
RSWG  swgs  swg  25
RSWGB swgbs swgb 25

* damper gate, high only while the tail is below 10 % of its on value
VDMP  dmps  0 PULSE({vdd_logic} {dmp_low} {dmp_fall} 30p 30p {dmp_rise-dmp_fall-30p} 1n)
RDMP  dmps  dmp 100

VC4   c4s 0 PWL(0 {a4*vdd_logic} {t_step} {a4*vdd_logic} {t_step+50p} {b4*vdd_logic})
VC3   c3s 0 PWL(0 {a3*vdd_logic} {t_step} {a3*vdd_logic} {t_step+50p} {b3*vdd_logic})
VC2   c2s 0 PWL(0 {a2*vdd_logic} {t_step} {a2*vdd_logic} {t_step+50p} {b2*vdd_logic})
VC1   c1s 0 PWL(0 {a1*vdd_logic} {t_step} {a1*vdd_logic} {t_step+50p} {b1*vdd_logic})
VC0   c0s 0 PWL(0 {a0*vdd_logic} {t_step} {a0*vdd_logic} {t_step+50p} {b0*vdd_logic})
RC4   c4s code4 200
RC3   c3s code3 200
RC2   c2s code2 200
RC1   c1s code1 200
RC0   c0s code0 200

* 100 uA at 27 C, proportional to absolute temperature
BREF  0 iref I = 100u*(temper+273.15)/300.15

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* Codes 0 and 31 at -50 dBm (runs 100 and 131), a five-step search for the
* last code at or below 30 dB (204 to 200), the code above it (300), the code
* nearest 30 dB at -40, -36 and -32 dBm (440 to 432), code 31 at -24 dBm
* (424), then the DAC step from code 15 to 16.

.control
save tp tn outp outn dmp dmps vcc swg swgs i(VCC) i(VCCB) i(VTAP) xcore.tail
+ xcore.xpair.ep1 xcore.xpair.ep2 xcore.xpair.ep3 xcore.xpair.ep4
+ xcore.xpair.en1 xcore.xpair.en2 xcore.xpair.en3 xcore.xpair.en4
+ xcore.xinj.ci xcore.xinj.ee xcore.xinj.cb xcore.xinj.ei xcore.xinj.vbb xcore.xinj.er
+ xcore.xdac.yb xcore.xdac.eb xcore.xdac.er1 xcore.xdac.er2
let vce_max_v = 0
let code_low = 0
let gain_low = 0
let code_30 = 0
let gain_30 = 0
let carry_window_db = -200
let sample_code = 0
let src_amp = 1m
let gain_code0_db = 0
let seed_db = 0
let gain_code31_db = 0
let regen_code31_db = 0
let carry_code31_db = 0
let residue_db = 0
let tail_fall_ps_code31 = 0
let damp_tau_ps_code31 = 0
let gain_up = 0
let lsb_step_db = 0
let code_near_30 = 0
let gain_code30_db = 0
let tail_ma = 0
let balun_tap_ma = 0
let icc_core_ma = 0
let icc_buffer_ma = 0
let cg_swg_ff = 0
let gain_m40_db = 0
let gain_m36_db = 0
let gain_m32_db = 0
let compress_m40_db = 0
let p1db_dbm = 0
let gain_code31_m24dbm_db = 0

foreach run 100 131 204 203 202 201 200 300 440 436 432 424
  alterparam ain=2m
  if $run = 100
    let sample_code = 0
  end
  if $run = 131
    let sample_code = 31
  end
  if $run = 204
    let sample_code = code_low+16
  end
  if $run = 203
    let sample_code = code_low+8
  end
  if $run = 202
    let sample_code = code_low+4
  end
  if $run = 201
    let sample_code = code_low+2
  end
  if $run = 200
    let sample_code = code_low+1
  end
  if $run = 300
    let sample_code = code_low+1
    if sample_code > 31
      let sample_code = 31
    end
  end
  if $run = 440
    let sample_code = code_30
    alterparam ain=6.325m
  end
  if $run = 436
    let sample_code = code_30
    alterparam ain=10.02m
  end
  if $run = 432
    let sample_code = code_30
    alterparam ain=15.89m
  end
  if $run = 424
    let sample_code = 31
    alterparam ain=39.9m
  end
  alterparam code=$&sample_code
  reset
  tran 0.5p 3.45n 0 0.5p
  let src_amp = 1m
  if $run = 440
    let src_amp = 3.1623m
  end
  if $run = 436
    let src_amp = 5.0119m
  end
  if $run = 432
    let src_amp = 7.9433m
  end
  if $run = 424
    let src_amp = 19.953m
  end

  * tail edges in the second, quiet period, from the summed degeneration drops
  let vtail = v(xcore.xpair.ep1)+v(xcore.xpair.ep2)+v(xcore.xpair.ep3)+v(xcore.xpair.ep4)
  let vtail = vtail+v(xcore.xpair.en1)+v(xcore.xpair.en2)+v(xcore.xpair.en3)+v(xcore.xpair.en4)
  let vtail = vtail-8*v(xcore.tail)
  meas tran vlo avg vtail from=1.05n to=1.20n
  meas tran vhi avg vtail from=1.55n to=1.72n
  let v10 = vlo+0.1*(vhi-vlo)
  let v90 = vlo+0.9*(vhi-vlo)
  meas tran t10r when vtail=$&v10 rise=1 from=1.2n to=1.6n
  meas tran t90f when vtail=$&v90 fall=1 from=1.6n to=2.2n
  meas tran t10f when vtail=$&v10 fall=1 from=1.6n to=2.2n
  let vdmp10 = 0.1*vecmax(v(dmps))
  meas tran tdup when v(dmp)=$&vdmp10 rise=1 from=1.7n to=2.1n
  meas tran tddn when v(dmp)=$&vdmp10 fall=1 from=1.9n to=2.3n
  let dmp_after_ps  = (tdup-t10f)*1e12
  let dmp_before_ps = (t10r+1n-tddn)*1e12
  let tail_fall_ps  = (t10f-t90f)*1e12

  * Seed and sample in the third period, residue in the fourth. The balun
  * feeds unequal DC into the two tank halves, so the 0.5 mV differential DC
  * read in the damped quench is taken off first.
  let vdraw = v(tp)-v(tn)
  let vodraw = v(outp)-v(outn)
  meas tran vd_dc avg vdraw from=1.05n to=1.10n
  meas tran vo_dc avg vodraw from=1.05n to=1.10n
  let vd = abs(vdraw-vd_dc)
  let vo = abs(vodraw-vo_dc)
  let ts1 = t10r+1n-8.4p
  let ts2 = t10r+1n+8.4p
  let tr1 = t10r+2n-8.4p
  let tr2 = t10r+2n+8.4p
  let tp1 = t10r+1n
  meas tran seed  max vd from=$&ts1 to=$&ts2
  meas tran peak  max vd from=$&tp1 to=3.0n
  meas tran opeak max vo from=$&tp1 to=3.0n
  meas tran resid max vd from=$&tr1 to=$&tr2
  let sample_seed_db    = 20*log10(seed/src_amp)
  let sample_gain_db    = 20*log10(opeak/src_amp)
  let sample_regen_db   = 20*log10(peak/seed)
  let sample_residue_db = 20*log10(peak/resid)
  let sample_carry_db   = sample_regen_db-sample_residue_db

  * quenched decay with the damper on
  let ta1 = tdup+1n+30p
  let ta2 = tdup+1n+46.7p
  let tb1 = tdup+1n+130p
  let tb2 = tdup+1n+146.7p
  meas tran amp_a max vd from=$&ta1 to=$&ta2
  meas tran amp_b max vd from=$&tb1 to=$&tb2
  let damp_tau_ps = 100/ln(amp_a/amp_b)

  print sample_code
  print sample_seed_db sample_gain_db sample_regen_db sample_residue_db sample_carry_db
  print tail_fall_ps dmp_after_ps dmp_before_ps damp_tau_ps

  * worst carry over the codes that the search can end on
  if $run < 400
    if sample_gain_db >= 26
      if sample_gain_db <= 34
        if sample_carry_db > carry_window_db
          let carry_window_db = sample_carry_db
        end
      end
    end
  end

  if $run = 100
    let gain_code0_db = sample_gain_db
    let seed_db = sample_seed_db
    let gain_low = sample_gain_db
    print gain_code0_db seed_db
  end
  if $run = 131
    let gain_code31_db    = sample_gain_db
    let regen_code31_db   = sample_regen_db
    let carry_code31_db   = sample_carry_db
    let residue_db        = sample_residue_db
    let tail_fall_ps_code31 = tail_fall_ps
    let damp_tau_ps_code31  = damp_tau_ps
    print gain_code31_db regen_code31_db carry_code31_db residue_db
    print tail_fall_ps_code31 damp_tau_ps_code31
  end
  if sample_gain_db <= 30
    if $run = 204
      let code_low = sample_code
      let gain_low = sample_gain_db
    end
    if $run = 203
      let code_low = sample_code
      let gain_low = sample_gain_db
    end
    if $run = 202
      let code_low = sample_code
      let gain_low = sample_gain_db
    end
    if $run = 201
      let code_low = sample_code
      let gain_low = sample_gain_db
    end
    if $run = 200
      let code_low = sample_code
      let gain_low = sample_gain_db
    end
  end
  if $run = 300
    let gain_up = sample_gain_db
    let lsb_step_db = gain_up-gain_low
    let code_30 = code_low
    let gain_30 = gain_low
    if abs(gain_up-30) < abs(gain_low-30)
      let code_30 = sample_code
      let gain_30 = gain_up
    end
    let code_near_30 = code_30
    let gain_code30_db = gain_30
    print code_low gain_low gain_up lsb_step_db code_near_30 gain_code30_db

    * tail current and supplies at the calibrated code
    alterparam code=$&code_30
    alterparam ain=0
    reset
    tran 0.5p 1.8n 0 0.5p
    let itap = i(VTAP)
    meas tran ilo avg itap from=1.05n to=1.20n
    meas tran ihi avg itap from=1.55n to=1.72n
    let tail_ma = (ihi-ilo)*1e3
    let balun_tap_ma = ilo*1e3
    meas tran ivcc  avg i(VCC)  from=1n to=1.8n
    meas tran ivccb avg i(VCCB) from=1n to=1.8n
    let icc_core_ma   = -ivcc*1e3
    let icc_buffer_ma = -ivccb*1e3
    let igate = (v(swgs)-v(swg))/25
    meas tran qg integ igate from=1.2n to=1.55n
    let cg_swg_ff = qg/vecmax(v(vcc))*1e15
    print tail_ma balun_tap_ma icc_core_ma icc_buffer_ma cg_swg_ff
  end
  if $run = 440
    let gain_m40_db = sample_gain_db
    let compress_m40_db = gain_30-gain_m40_db
  end
  if $run = 436
    let gain_m36_db = sample_gain_db
  end
  if $run = 432
    let gain_m32_db = sample_gain_db

    * input P1dB by linear interpolation over -50, -40, -36 and -32 dBm
    let c36 = gain_30-gain_m36_db
    let c32 = gain_30-gain_m32_db
    let p1db_dbm = -31
    if c32 > 1
      let p1db_dbm = -36+4*(1-c36)/(c32-c36)
    end
    if c36 > 1
      let p1db_dbm = -40+4*(1-compress_m40_db)/(c36-compress_m40_db)
    end
    if compress_m40_db > 1
      let p1db_dbm = -50+10*1/compress_m40_db
    end
    print gain_code30_db gain_m40_db gain_m36_db gain_m32_db compress_m40_db p1db_dbm
  end
  if $run = 424
    let gain_code31_m24dbm_db = sample_gain_db
    print gain_code31_m24dbm_db
  end

  * collector-emitter voltage of every HBT
  let vce1  = v(tp)-v(xcore.xpair.ep1)
  let vce2  = v(tp)-v(xcore.xpair.ep2)
  let vce3  = v(tn)-v(xcore.xpair.en1)
  let vce4  = v(tn)-v(xcore.xpair.en2)
  let vce5  = v(xcore.xdac.yb)-v(xcore.xdac.eb)
  let vce6  = v(vcc)-v(xcore.xdac.er1)
  let vce7  = v(vcc)-v(xcore.xdac.er2)
  let vce8  = v(xcore.xinj.ci)-v(xcore.xinj.ee)
  let vce9  = v(xcore.xinj.cb)-v(xcore.xinj.ei)
  let vce10 = v(xcore.xinj.vbb)-v(xcore.xinj.er)
  let vce11 = v(vcc)-v(outp)
  let vce12 = v(vcc)-v(outn)
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12
    let m = vecmax(vce$k)
    if m > vce_max_v
      let vce_max_v = m
    end
  end
end
print carry_window_db

* DAC step 15 to 16 with the core held quenched, seen in the supply current
alterparam code=15
alterparam code_b=16
alterparam t_step=4n
alterparam ain=0
alterparam qon=0
reset
tran 2p 10n 0 2p
let isup = -i(VCC)
meas tran i15 avg isup from=3n to=3.95n
meas tran i16 avg isup from=9.5n to=10n
let ilsb = i16-i15
let ierr = abs(isup-i16)
let tol  = abs(ilsb)/20
meas tran tlast when ierr=$&tol cross=last from=4n to=9.5n
let dac_settle_ns = (tlast-4n)*1e9
let dac_step_ua   = ilsb*1e6
print dac_step_ua dac_settle_ns

print vce_max_v
.endc
.end
