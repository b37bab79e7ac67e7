Lemqa fast: calibration and gain with a 2 GHz quench clock
* ============================================================================
* fast.sp   calibration and steady-state gain at a 2 GHz quench
* ============================================================================

.param fq = 2g
.param qck_phase = 0

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/power_up.inc
.include bench/harness.inc
.include build/stimulus/fast_rf.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Calibration logic through d_cosim, clocked by QCK at 2 GHz
* ----------------------------------------------------------------------------
* One threshold on the input bridge, so no edge passes through an unknown
* state that the logic would count as a second rising edge.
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

.save v(outp) v(outn) v(qck) v(done)
.save v(xdut.xcore.xpair.ep1) v(xdut.xcore.xpair.ep2) v(xdut.xcore.xpair.ep3) v(xdut.xcore.xpair.ep4)
.save v(xdut.xcore.xpair.en1) v(xdut.xcore.xpair.en2) v(xdut.xcore.xpair.en3) v(xdut.xcore.xpair.en4)
.save v(xdut.xcore.tail)

.control
tran 0.5p 42n 0 0.5p uic
meas tran t_done when v(done)=0.6 rise=1
let settle_ns = (t_done - 10n) * 1e9
echo "settle_ns = $&settle_ns"
* tail current, as the summed drop of the eight equal degeneration resistors
let itail = v(xdut.xcore.xpair.ep1) + v(xdut.xcore.xpair.ep2) + v(xdut.xcore.xpair.ep3)
+ + v(xdut.xcore.xpair.ep4) + v(xdut.xcore.xpair.en1) + v(xdut.xcore.xpair.en2)
+ + v(xdut.xcore.xpair.en3) + v(xdut.xcore.xpair.en4) - 8 * v(xdut.xcore.tail)
let vd = v(outp) - v(outn)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata fast.dat vd itail qck
.endc

.include build/probes/vce_measure.inc
.end
