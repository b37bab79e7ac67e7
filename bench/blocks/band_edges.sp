Lemqa band edges: gain at a fixed code for one input frequency
* ============================================================================
* band_edges.sp   uncalibrated gain at 57, 60 and 64 GHz
* ============================================================================

.param fq = 1g
.param qck_phase = 0
.param frf = 60g

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Code 8, -50 dBm at frf
* ----------------------------------------------------------------------------
* Code 8 keeps the receiver out of saturation at tt, so the response of the
* tank and the sampling window shows.
vcode4  code4_src  0  0
vcode3  code3_src  0  pwl(0 0 2n {vdd_logic})
vcode2  code2_src  0  0
vcode1  code1_src  0  0
vcode0  code0_src  0  0
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100
brf     rf_open  0  v = 2m * sin(2 * pi * {frf} * time)

.save v(outp) v(outn) v(xdut.swg)

.control
tran 0.5p 12n 0 0.5p uic
let vd = abs(v(outp) - v(outn))
meas tran t_on when v(xdut.swg)=0.75 rise=9
let t_end = t_on + 1n
meas tran peak max vd from=$&t_on to=$&t_end
let gain_db = 20 * log10(peak / 1m)
echo "gain_db = $&gain_db"
.endc

.include build/probes/vce_measure.inc
.end
