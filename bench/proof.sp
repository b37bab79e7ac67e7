Lemqa proof: growth, quench and decay of a -50 dBm seed at code 16
* ============================================================================
* proof.sp   regeneration of a -50 dBm seed, 16 quench periods
* ============================================================================

.param fq = 1g
.param qck_phase = 0

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/stimulus/proof_rf.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Code 16 held
* ----------------------------------------------------------------------------
vcode4  code4_src  0  pwl(0 0 2n {vdd_logic})
vcode3  code3_src  0  0
vcode2  code2_src  0  0
vcode1  code1_src  0  0
vcode0  code0_src  0  0
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

.save v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(qck)
.save v(xdut.xcore.xpair.ep1) v(xdut.xcore.xpair.ep2) v(xdut.xcore.xpair.ep3) v(xdut.xcore.xpair.ep4)
.save v(xdut.xcore.xpair.en1) v(xdut.xcore.xpair.en2) v(xdut.xcore.xpair.en3) v(xdut.xcore.xpair.en4)
.save v(xdut.xcore.tail)

.control
tran 0.5p 16n 0 0.5p uic

* tail current, as the summed drop of the eight equal degeneration resistors
let itail = v(xdut.xcore.xpair.ep1) + v(xdut.xcore.xpair.ep2) + v(xdut.xcore.xpair.ep3)
+ + v(xdut.xcore.xpair.ep4) + v(xdut.xcore.xpair.en1) + v(xdut.xcore.xpair.en2)
+ + v(xdut.xcore.xpair.en3) + v(xdut.xcore.xpair.en4) - 8 * v(xdut.xcore.tail)
let vd = v(outp) - v(outn)
let vt = v(xdut.tp) - v(xdut.tn)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata proof.dat vd vt qck itail
.endc

.include build/probes/vce_measure.inc
.end
