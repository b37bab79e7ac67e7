core_trim  drawn core: output gain and tank frequency at codes 0, 16 and 31
* =============================================================================
* core_trim.sp  --  trim range of the core at -50 dBm
* =============================================================================

* Only the core's ports are used, so the same deck runs on the schematic and
* on the extraction.
.include spice/tank.sp
.include spice/output_buffer.sp

.param ain  = 2m
.param fin  = 60e9
.param code = 31
.param a4 = {floor(code/16)}
.param a3 = {floor(code/8)-2*floor(code/16)}
.param a2 = {floor(code/4)-2*floor(code/8)}
.param a1 = {floor(code/2)-2*floor(code/4)}
.param a0 = {code-2*floor(code/2)}

* -----------------------------------------------------------------------------
* Core, tank and the output buffer's load
* -----------------------------------------------------------------------------
VCC   vcc  0 {vdd}
VCCB  vccb 0 {vdd}
XCORE rfin tp tn swg swgb dmp c4 c3 c2 c1 c0 iref vcc 0 lemqa_core
VTAP  vcc tap 0
XTANK tp tn tap tank
XBUF  tp tn outp outn vccb 0 output_buffer
CLP   outp 0 45f
CLN   outn 0 45f

* -----------------------------------------------------------------------------
* Sources
* -----------------------------------------------------------------------------
* -50 dBm through 50 ohm in the third period only
Vgate gate 0 PWL(0 0 1.80n 0 1.82n 1 2.82n 1 2.84n 0)
BRF   rfs 0 V = {ain}*sin(2*pi*{fin}*time)*v(gate)
RS    rfs rfin 50

* steering and damper gates as in the core's other benches
VSWG  swgs  0 PULSE(0 {vdd} 0.25n 50p 50p 450p 1n)
VSWGB swgbs 0 PULSE({vdd} 0 0.25n 50p 50p 450p 1n)
RSWG  swgs  swg  25
RSWGB swgbs swgb 25
VDMP  dmps  0 PULSE({vdd_logic} 0 0.12n 30p 30p 755p 1n)
RDMP  dmps  dmp 100

VC4   c4s 0 {a4*vdd_logic}
VC3   c3s 0 {a3*vdd_logic}
VC2   c2s 0 {a2*vdd_logic}
VC1   c1s 0 {a1*vdd_logic}
VC0   c0s 0 {a0*vdd_logic}
RC4   c4s c4 200
RC3   c3s c3 200
RC2   c2s c2 200
RC1   c1s c1 200
RC0   c0s c0 200

BREF  0 iref I = 100u*(temper+273.15)/300.15

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------
* The gain is the output peak in the third period over the 1 mV source; the
* frequency is counted over ten carrier periods late in the growth.
.control
save tp tn outp outn
let gain_code0_db = 0
let gain_code16_db = 0
let gain_code31_db = 0
let f_code31_ghz = 0
foreach code 0 16 31
  alterparam code=$code
  reset
  tran 0.5p 3.0n 0 0.5p
  let vo = abs(v(outp)-v(outn))
  meas tran opeak max vo from=2.2n to=2.95n
  let vdraw = v(tp)-v(tn)
  meas tran vdc avg vdraw from=2.55n to=2.65n
  meas tran tz1 when vdraw=vdc cross=1 from=2.5n
  meas tran tz2 when vdraw=vdc cross=21 from=2.5n
  let gain_db = 20*log10(opeak/1m)
  let f_ghz = 10/(tz2-tz1)/1e9
  if $code = 0
    let gain_code0_db = gain_db
  end
  if $code = 16
    let gain_code16_db = gain_db
  end
  if $code = 31
    let gain_code31_db = gain_db
    let f_code31_ghz = f_ghz
  end
end
print gain_code0_db gain_code16_db gain_code31_db f_code31_ghz
.endc
.end
