Lemqa main: calibration, level sweep, phases and residue on transistors
* ============================================================================
* main.sp   calibration with the logic, then the measurement sequence
* ============================================================================

.param fq = 1g
.param qck_phase = 0

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/stimulus/main_rf.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Calibration logic through d_cosim
* ----------------------------------------------------------------------------
* Reset is released at 10 ns. Every bridge that the 1 GHz clock crosses has
* its delay set, because XSPICE's default of 1 ns is a whole period. The input
* bridge has one threshold: with a band between two, QCK passed through an
* unknown state and the logic saw two rising edges on each of its edges.
vrst    rst_n  0  pwl(0 0 10n 0 10.03n {vdd_logic})
alogic_in  [qck rst_n dec] [d_qck d_rst_n d_dec] logic_in
.model logic_in adc_bridge(in_low={0.5 * vdd_logic} in_high={0.5 * vdd_logic}
+ rise_delay=1p fall_delay=1p)
alogic  [d_qck d_rst_n d_dec] [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] lemqa_cal
.model lemqa_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lemqa_cal.vvp"]
+ delay=10p
alogic_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_done]
+ [code4 code3 code2 code1 code0 done] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=30p t_fall=30p)
cdone   done  0  5f

* XSPICE cuts the transient truncation tolerance to 1 when A devices are
* present; the 0.5 ps step limit already holds the 60 GHz carrier, so the
* default of 7 is restored to keep the run within its CPU budget.
.option xtrtol=7

.save v(outp) v(outn) v(xdut.smp) v(qck) v(done) v(vcc) v(vdd) v(iref)
.save v(code4) v(code3) v(code2) v(code1) v(code0)
.save i(vvcc) i(vvdd) i(viref)
.save v(xdut.xcore.xpair.ep1) v(xdut.xcore.xpair.ep2) v(xdut.xcore.xpair.ep3) v(xdut.xcore.xpair.ep4)
.save v(xdut.xcore.xpair.en1) v(xdut.xcore.xpair.en2) v(xdut.xcore.xpair.en3) v(xdut.xcore.xpair.en4)
.save v(xdut.xcore.tail)

.control
tran 0.5p 109n 0 0.5p uic

* calibration
meas tran t_done when v(done)=0.6 rise=1
let settle_ns = (t_done - 10n) * 1e9
echo "settle_ns = $&settle_ns"
meas tran code4_v find v(code4) at=66n
meas tran code3_v find v(code3) at=66n
meas tran code2_v find v(code2) at=66n
meas tran code1_v find v(code1) at=66n
meas tran code0_v find v(code0) at=66n
let code = (code4_v gt 0.6) * 16 + (code3_v gt 0.6) * 8 + (code2_v gt 0.6) * 4
+ + (code1_v gt 0.6) * 2 + (code0_v gt 0.6)
echo "code_final = $&code"

* power of both rails and the reference, calibrated and running
meas tran icc avg i(vvcc) from=67n to=91n
meas tran idd avg i(vvdd) from=67n to=91n
meas tran vcc_v avg v(vcc) from=67n to=91n
meas tran vdd_v avg v(vdd) from=67n to=91n
let piref = v(iref) * i(viref)
meas tran pref avg piref from=67n to=91n
let power_mw = (-icc * vcc_v - idd * vdd_v + pref) * 1e3
echo "power_mw = $&power_mw"

* tail current, as the summed drop of the eight equal degeneration resistors
let itail = v(xdut.xcore.xpair.ep1) + v(xdut.xcore.xpair.ep2) + v(xdut.xcore.xpair.ep3)
+ + v(xdut.xcore.xpair.ep4) + v(xdut.xcore.xpair.en1) + v(xdut.xcore.xpair.en2)
+ + v(xdut.xcore.xpair.en3) + v(xdut.xcore.xpair.en4) - 8 * v(xdut.xcore.tail)
let vd = v(outp) - v(outn)
let smp = v(xdut.smp)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata main.dat vd smp qck itail
.endc

.include build/probes/vce_measure.inc
.end
