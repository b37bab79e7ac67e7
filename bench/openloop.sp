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
* Code 16 for six periods, then code 31
* ----------------------------------------------------------------------------
vcode4  code4_src  0  pwl(0 0 2n {vdd_logic})
vcode3  code3_src  0  pwl(0 0 6.75n 0 6.78n {vdd_logic})
vcode2  code2_src  0  pwl(0 0 6.75n 0 6.78n {vdd_logic})
vcode1  code1_src  0  pwl(0 0 6.75n 0 6.78n {vdd_logic})
vcode0  code0_src  0  pwl(0 0 6.75n 0 6.78n {vdd_logic})
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

* -50 dBm (2 mV open circuit), then -24 dBm (39.9 mV) from 6.75 ns
brf     rf_open  0  v = pwl(time, 0, 2m, 6.73n, 2m, 6.75n, 39.905m) * sin(2 * pi * 60g * time)

.save v(outp) v(outn)

.control
tran 0.5p 12n 0 0.5p uic
let vd = abs(v(outp) - v(outn))
meas tran peak16 max vd from=5n to=6n
let gain_code16_db = 20 * log10(peak16 / 1m)
echo "gain_code16_db = $&gain_code16_db"
meas tran peak31 max vd from=11n to=12n
let gain_code31_db = 20 * log10(peak31 / 1m) - 26
echo "gain_code31_24dbm_db = $&gain_code31_db"
.endc

.include build/probes/vce_measure.inc
.end
