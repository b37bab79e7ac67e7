Lemqa openloop: code 16 at -50 dBm, then code 31 at -24 dBm
* ============================================================================
* openloop.sp   uncalibrated gain and the largest swing
* ============================================================================

.param fq = 1g
.param qck_phase = 0

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/harness.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Code 16 for ten periods, then code 31
* ----------------------------------------------------------------------------
vcode4  code4_src  0  pwl(0 0 2n {vdd_logic})
vcode3  code3_src  0  pwl(0 0 10.2n 0 10.23n {vdd_logic})
vcode2  code2_src  0  pwl(0 0 10.2n 0 10.23n {vdd_logic})
vcode1  code1_src  0  pwl(0 0 10.2n 0 10.23n {vdd_logic})
vcode0  code0_src  0  pwl(0 0 10.2n 0 10.23n {vdd_logic})
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

* -50 dBm (2 mV open circuit), then -24 dBm (39.9 mV) from 10.2 ns, in the
* quench
brf     rf_open  0  v = pwl(time, 0, 2m, 10.18n, 2m, 10.2n, 39.905m) * sin(2 * pi * 60g * time)

.save v(outp) v(outn) v(xdut.swg)

.control
tran 0.5p 15n 0 0.5p uic
let vd = abs(v(outp) - v(outn))

* windows from one on-phase start to the next, in steady state
meas tran t_on16 when v(xdut.swg)=0.75 rise=8
meas tran t_on31 when v(xdut.swg)=0.75 rise=12
let t_end16 = t_on16 + 1n
let t_end31 = t_on31 + 1n
meas tran peak16 max vd from=$&t_on16 to=$&t_end16
let gain_code16_db = 20 * log10(peak16 / 1m)
echo "gain_code16_db = $&gain_code16_db"
meas tran peak31 max vd from=$&t_on31 to=$&t_end31
let gain_code31_db = 20 * log10(peak31 / 1m) - 26
echo "gain_code31_24dbm_db = $&gain_code31_db"
.endc

.include build/probes/vce_measure.inc
.end
