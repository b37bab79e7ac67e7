core_residue  drawn core: residue of a sample in the next period
* =============================================================================
* core_residue.sp  --  residue of the core at code 31 after the tone stops
* =============================================================================

* The tank and the output buffer stay lumped and schematic here: the kit has
* no inductor model, and the buffer is only the core's load.
.include spice/tank.sp
.include spice/output_buffer.sp

.param ain      = 1m
.param fin      = 60e9
.param tone_off = 2.82n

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
* -50 dBm through 50 ohm (1 mV amplitude at the open source), gated off
* after the third sample
Vgate gate 0 PWL(0 1 {tone_off} 1 {tone_off+20p} 0)
BRF   rfs 0 V = {2*ain}*sin(2*pi*{fin}*time)*v(gate)
RS    rfs rfin 50

* steering and damper gates with 50 and 30 ps edges through their source
* resistance; the tail is on from 0.275 to 0.775 ns of each period
VSWG  swgs  0 PULSE(0 {vdd} 0.25n 50p 50p 450p 1n)
VSWGB swgbs 0 PULSE({vdd} 0 0.25n 50p 50p 450p 1n)
RSWG  swgs  swg  25
RSWGB swgbs swgb 25
VDMP  dmps  0 PULSE({vdd_logic} 0 0.12n 30p 30p 755p 1n)
RDMP  dmps  dmp 100

* code 31
VCODE cs 0 {vdd_logic}
RC4   cs c4 200
RC3   cs c3 200
RC2   cs c2 200
RC1   cs c1 200
RC0   cs c0 200

* 100 uA at 27 C, proportional to absolute temperature
BREF  0 iref I = 100u*(temper+273.15)/300.15

* tail current seen at the tank's centre tap, through a 10 ps low-pass that
* takes out the carrier's second harmonic
HTAP  itap 0 VTAP 1000
RTAP  itap itf 1k
CTAP  itf 0 10f

.control
save tp tn itf
tran 0.5p 4.5n
let vd = abs(v(tp) - v(tn))

* sample: peak of the third period after the tail turns on
meas tran peak max vd from=2.275n to=2.95n

* tail levels and its 10 % point in the next period
meas tran i_off avg v(itf) from=3.05n to=3.2n
meas tran i_on  avg v(itf) from=3.55n to=3.7n
let i10 = i_off + 0.1*(i_on - i_off)
meas tran t10 when v(itf)=i10 rise=1 from=3.2n to=3.6n
let from = t10 - 8.4p
let to   = t10 + 8.4p
meas tran residue max vd from=$&from to=$&to

let residue_db = 20*log10(peak/residue)
let tail_on_ma = i_on - i_off
let t10_ns = t10*1e9
print peak residue t10_ns tail_on_ma residue_db
.endc
.end
