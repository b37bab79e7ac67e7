Lemqa debug: first 30 ns of the main bench
* ============================================================================
* top_debug.sp   first 30 ns of the main bench, with the logic's nets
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

.save v(outp) v(outn) v(xdut.swg) v(xdut.swgb) v(xdut.dmp) v(xdut.smp) v(xdut.stb) v(qck) v(dec) v(done)
.save v(code4) v(code3) v(code2) v(code1) v(code0) v(rst_n) v(xdut.vdet) v(xdut.vrep)
.save i(vvcc) i(vvdd) i(viref)

.control
tran 0.5p 30n 0 0.5p uic

set wr_singlescale
set wr_vecnames
let vd = v(outp) - v(outn)
wrdata top_debug.dat vd v(xdut.swg) v(xdut.swgb) v(xdut.dmp) v(xdut.smp) v(xdut.stb) v(qck) v(dec) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.vdet) v(xdut.vrep)
.endc

.include build/probes/vce_measure.inc
.end
