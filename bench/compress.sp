Lemqa compress: P1dB at a held code, on a fine step
* ============================================================================
* compress.sp   compression of the receiver at a held code
* ============================================================================

.param fq = 1g
.param qck_phase = 0

* The blocks around the core are included here for the drawn core's
* configuration, which lists only the core; where they are listed cells,
* the sign-off supplies them instead.
.include spice/tank.sp
.include spice/quench_limiter.sp
.include spice/output_buffer.sp
.include spice/envelope_detector.sp
.include spice/comparator.sp
.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/stimulus/compress_rf.inc

* ----------------------------------------------------------------------------
* Code held from power-up
* ----------------------------------------------------------------------------
* {code} comes from the row: the code that the search ends on at its corner.
vcode4  code4_src  0  pwl(0 0 2n {vdd_logic * (floor(code / 16) - 2 * floor(code / 32))})
vcode3  code3_src  0  pwl(0 0 2n {vdd_logic * (floor(code / 8) - 2 * floor(code / 16))})
vcode2  code2_src  0  pwl(0 0 2n {vdd_logic * (floor(code / 4) - 2 * floor(code / 8))})
vcode1  code1_src  0  pwl(0 0 2n {vdd_logic * (floor(code / 2) - 2 * floor(code / 4))})
vcode0  code0_src  0  pwl(0 0 2n {vdd_logic * (code - 2 * floor(code / 2))})
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

* The tail current is read at the tank inductors, not at the pair's emitter
* resistors, because the extracted core has no names for those nets. The
* differential carrier cancels in the sum.
.save v(outp) v(outn) v(qck) v(code4) v(code3) v(code2) v(code1) v(code0)
.save @l.xdut.xtank.lp[i] @l.xdut.xtank.ln[i]

.control
* The 0.5 ps step of the other benches reads the gain low at ff_cold, so
* this one runs a third of it (doc/failures.rst 10.18).
tran 0.1667p 33.5n 0 0.1667p uic

meas tran code4_v find v(code4) at=32n
meas tran code3_v find v(code3) at=32n
meas tran code2_v find v(code2) at=32n
meas tran code1_v find v(code1) at=32n
meas tran code0_v find v(code0) at=32n
let held = (code4_v gt 0.6) * 16 + (code3_v gt 0.6) * 8 + (code2_v gt 0.6) * 4
+ + (code1_v gt 0.6) * 2 + (code0_v gt 0.6)
echo "code_held = $&held"

let itail = -(@l.xdut.xtank.lp[i] + @l.xdut.xtank.ln[i]) * 100
let vd = v(outp) - v(outn)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata compress.dat vd qck itail
.endc
.end
