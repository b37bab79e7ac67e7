* core_tb.sp -- regenerative core with tank, quench and RF bench sources

* -----------------------------------------------------------------------------
* Stimulus parameters
* -----------------------------------------------------------------------------

.param code   = 16
.param code_b = 16
.param t_step = 100n
.param ain    = 2m
.param fin    = 60e9
.param qon    = 1
.param swg_hi = 1.3
.param swg_lo = 0.4

* code bits before and after t_step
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

* pulsed levels of the switch gates; qon = 0 holds the core quenched
.param swg_pulse  = {qon*swg_hi+(1-qon)*swg_lo}
.param swgb_pulse = {qon*swg_lo+(1-qon)*swg_hi}

* -----------------------------------------------------------------------------
* Core, tank and loads
* -----------------------------------------------------------------------------

VCC   vcc 0 {vdd}
XCORE rfin tp tn swg swgb code4 code3 code2 code1 code0 iref vcc 0 lemqa_core
VTAP  vcc tap 0
XTANK tp tn tap tank

* output buffer input, 10 fF per side
CLP   tp 0 10f
CLN   tn 0 10f

* -----------------------------------------------------------------------------
* Bench sources
* -----------------------------------------------------------------------------

* RF tone through 50 ohm, gated off at the end of the sixth on-phase
Vgate gate 0 PWL(0 1 5.78n 1 5.80n 0)
BRF   rfs 0 V = {ain}*sin(2*pi*{fin}*time)*v(gate)
RS    rfs rfin 50

* quench phases, 1 GHz, 50 %, on-phase from 0.25 to 0.75 ns of each period
VSWG  swgs  0 PULSE({swg_lo} {swg_pulse} 0.21n 80p 80p 420p 1n)
VSWGB swgbs 0 PULSE({swg_hi} {swgb_pulse} 0.21n 80p 80p 420p 1n)
RSWG  swgs  swg  100
RSWGB swgbs swgb 100

* code bits, 0 / vdd_logic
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
* Runs: codes 16, 0 and 31 at -50 dBm, code 31 at -24 dBm, DAC step 15 to 16
* -----------------------------------------------------------------------------

.control
save tp tn tap vcc swg swgs swgb swgbs i(VCC) i(VTAP)
+ xcore.xpair.ep1 xcore.xpair.ep2 xcore.xpair.ep3 xcore.xpair.ep4
+ xcore.xpair.en1 xcore.xpair.en2 xcore.xpair.en3 xcore.xpair.en4
+ xcore.xinj.ci xcore.xinj.cr xcore.xinj.eb xcore.xinj.vbb xcore.xinj.er
let vce_max_v = 0

foreach c 16 0 31 -24
  if $c = -24
    alterparam code=31
    alterparam code_b=31
    alterparam ain=39.9m
  else
    alterparam code=$c
    alterparam code_b=$c
  end
  reset
  tran 0.5p 6.3n 0 0.5p

  * envelope of the last on-phase
  let vd = abs(v(tp)-v(tn))
  meas tran peak  max vd from=5.25n to=5.95n
  meas tran seed  max vd from=5.19n to=5.25n
  meas tran resid max vd from=6.19n to=6.25n
  if $c = 16
    let peak_code16_db = 20*log10(peak/1m)
    let seed_db        = 20*log10(seed/1m)
    let regen_db       = 20*log10(peak/seed)
    let residue_db     = 20*log10(peak/resid)
    print peak_code16_db seed_db regen_db residue_db

    * tail current edge at the tank tap
    let itap = i(VTAP)
    meas tran ilo avg itap from=4.85n to=5.05n
    meas tran ihi avg itap from=5.55n to=5.68n
    let i20 = ilo+0.2*(ihi-ilo)
    let i80 = ilo+0.8*(ihi-ilo)
    meas tran t20 when itap=$&i20 rise=1 from=5.05n to=5.68n
    meas tran t80 when itap=$&i80 rise=1 from=5.05n to=5.68n
    let tail_edge_ps = (t80-t20)*1e12
    let tail_ma      = (ihi-ilo)*1e3
    meas tran ivcc avg i(VCC) from=4.25n to=5.25n
    let vcc_ma = -ivcc*1e3
    print tail_edge_ps tail_ma vcc_ma

    * switch gate charge over one rising edge, as capacitance
    let igate  = (v(swgs)-v(swg))/100
    let igateb = (v(swgbs)-v(swgb))/100
    meas tran qg  integ igate  from=5.15n to=5.50n
    meas tran qgb integ igateb from=5.65n to=6.00n
    let cg_swg_ff  = qg/0.9*1e15
    let cg_swgb_ff = qgb/0.9*1e15
    print cg_swg_ff cg_swgb_ff
  end
  if $c = 0
    let peak_code0_db = 20*log10(peak/1m)
    print peak_code0_db
  end
  if $c = 31
    let peak_code31_db = 20*log10(peak/1m)
    print peak_code31_db
  end
  if $c = -24
    let peak_code31_m24dbm_db = 20*log10(peak/1m)
    print peak_code31_m24dbm_db
  end

  * collector-emitter voltage of every HBT
  let vce1  = v(tp)-v(xcore.xpair.ep1)
  let vce2  = v(tp)-v(xcore.xpair.ep2)
  let vce3  = v(tp)-v(xcore.xpair.ep3)
  let vce4  = v(tp)-v(xcore.xpair.ep4)
  let vce5  = v(tn)-v(xcore.xpair.en1)
  let vce6  = v(tn)-v(xcore.xpair.en2)
  let vce7  = v(tn)-v(xcore.xpair.en3)
  let vce8  = v(tn)-v(xcore.xpair.en4)
  let vce9  = v(xcore.xinj.ci)-v(xcore.xinj.eb)
  let vce10 = v(xcore.xinj.cr)-v(xcore.xinj.eb)
  let vce11 = v(xcore.xinj.vbb)-v(xcore.xinj.er)
  foreach k 1 2 3 4 5 6 7 8 9 10 11
    let m = vecmax(vce$k)
    if m > vce_max_v
      let vce_max_v = m
    end
  end
end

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
let tol  = abs(ilsb)/2
meas tran tlast when ierr=$&tol cross=last from=4n to=9.5n
let dac_settle_ns = (tlast-4n)*1e9
let dac_lsb_ua    = ilsb*1e6
print dac_lsb_ua dac_settle_ns

print vce_max_v
.endc
.end
