Lemqa rest: the top code held from rest, first growths included
* ============================================================================
* rest.sp   collector-emitter voltage when the receiver starts at code 31
* ============================================================================
* The other benches ramp the supplies under a running clock and reach the
* top code only once the receiver runs. Here the receiver starts from its
* operating point at code 31, with the quench clock held in the quench
* phase until qck_start (a parameter of the row), so the first growths
* after a rest are in the run. The worst collector-emitter voltage is read
* over the whole run.

.include spice/lemqa_core.sp
.include spice/lemqa.sp
.include bench/harness.inc
.include build/stimulus/rest_rf.inc
.include build/probes/vce_save.inc

* ----------------------------------------------------------------------------
* Supplies and references, up at the operating point
* ----------------------------------------------------------------------------
vvcc    vcc  0  {vdd}
vvdd    vdd  0  {vdd_logic}
* 100 uA at 27 C, proportional to absolute temperature, sourced into IREF
bref    0  iref  i = 100u * (temper + 273.15) / 300.15
vvref   vref_src  0  0.6
rvref   vref_src  vref  100

* ----------------------------------------------------------------------------
* Quench clock, 0.4 Vpp differential sine from 2 x 50 ohm, held until qck_start
* ----------------------------------------------------------------------------
* The clock holds the value it has at qck_start until then. With 0 it runs
* from t = 0 and from its mid level, as the other benches' clock does; with
* 2.25 ns it is held at its QCKP peak, in the quench phase, from the
* operating point until 2.25 ns, as when the clock starts after power-up.
bqckp   qckp_src  0  v =  0.1 * sin(2 * pi * 1g * max(time, {qck_start}))
bqckn   qckn_src  0  v = -0.1 * sin(2 * pi * 1g * max(time, {qck_start}))
rqckp   qckp_src  qckp  50
rqckn   qckn_src  qckn  50

* ----------------------------------------------------------------------------
* Code 31 from the start
* ----------------------------------------------------------------------------
vcode4  code4_src  0  {vdd_logic}
vcode3  code3_src  0  {vdd_logic}
vcode2  code2_src  0  {vdd_logic}
vcode1  code1_src  0  {vdd_logic}
vcode0  code0_src  0  {vdd_logic}
rcode4  code4_src  code4  100
rcode3  code3_src  code3  100
rcode2  code2_src  code2  100
rcode1  code1_src  code1  100
rcode0  code0_src  code0  100

.save v(outp) v(outn) v(qck) v(xdut.tp) v(xdut.tn)
.save v(xdut.xcore.xpair.ep1) v(xdut.xcore.xpair.ep2) v(xdut.xcore.xpair.ep3) v(xdut.xcore.xpair.ep4)
.save v(xdut.xcore.xpair.en1) v(xdut.xcore.xpair.en2) v(xdut.xcore.xpair.en3) v(xdut.xcore.xpair.en4)
.save v(xdut.xcore.tail)

.control
* 0.33 ps with trap; seven periods after the latest clock start
tran 0.333p 9.25n 0 0.333p

* tail current, as the summed drop of the eight equal degeneration resistors
let itail = v(xdut.xcore.xpair.ep1) + v(xdut.xcore.xpair.ep2) + v(xdut.xcore.xpair.ep3)
+ + v(xdut.xcore.xpair.ep4) + v(xdut.xcore.xpair.en1) + v(xdut.xcore.xpair.en2)
+ + v(xdut.xcore.xpair.en3) + v(xdut.xcore.xpair.en4) - 8 * v(xdut.xcore.tail)
let vd = v(outp) - v(outn)
let qck = v(qck)
set wr_singlescale
set wr_vecnames
wrdata rest.dat vd itail qck
.endc

.include build/probes/vce_measure.inc
.end
