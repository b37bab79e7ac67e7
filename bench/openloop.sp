Lemqa openloop: gain at codes 16, 0 and 31, then code 31 at -24 dBm
* ============================================================================
* openloop.sp   uncalibrated gain, trim range and the largest swing
* ============================================================================

.param fq = 1g
.param qck_phase = 0

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/stimulus/openloop_rf.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Code 16 for ten periods, code 0 for five, then code 31
* ----------------------------------------------------------------------------
* Codes are set at the slot instants, 0.15 ns into the period, and applied
* when QCK next falls, as the RF schedule is.
vcode4  code4_set  0  pwl(0 0 2n {vdd_logic} 10.15n {vdd_logic} 10.18n 0 15.15n 0 15.18n {vdd_logic})
vcode3  code3_set  0  pwl(0 0 15.15n 0 15.18n {vdd_logic})
vcode2  code2_set  0  pwl(0 0 15.15n 0 15.18n {vdd_logic})
vcode1  code1_set  0  pwl(0 0 15.15n 0 15.18n {vdd_logic})
vcode0  code0_set  0  pwl(0 0 15.15n 0 15.18n {vdd_logic})
xhold4  code4_set  code4_src  qck  quench_hold
xhold3  code3_set  code3_src  qck  quench_hold
xhold2  code2_set  code2_src  qck  quench_hold
xhold1  code1_set  code1_src  qck  quench_hold
xhold0  code0_set  code0_src  qck  quench_hold
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

.save v(outp) v(outn) v(qck)
.save v(xdut.xcore.xpair.ep1) v(xdut.xcore.xpair.ep2) v(xdut.xcore.xpair.ep3) v(xdut.xcore.xpair.ep4)
.save v(xdut.xcore.xpair.en1) v(xdut.xcore.xpair.en2) v(xdut.xcore.xpair.en3) v(xdut.xcore.xpair.en4)
.save v(xdut.xcore.tail)

.control
tran 0.5p 22n 0 0.5p uic

* tail current, as the summed drop of the eight equal degeneration resistors
let itail = v(xdut.xcore.xpair.ep1) + v(xdut.xcore.xpair.ep2) + v(xdut.xcore.xpair.ep3)
+ + v(xdut.xcore.xpair.ep4) + v(xdut.xcore.xpair.en1) + v(xdut.xcore.xpair.en2)
+ + v(xdut.xcore.xpair.en3) + v(xdut.xcore.xpair.en4) - 8 * v(xdut.xcore.tail)
let vd = v(outp) - v(outn)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata openloop.dat vd itail qck
.endc

.include build/probes/vce_measure.inc
.end
