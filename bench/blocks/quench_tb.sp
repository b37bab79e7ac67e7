quench limiter and comparator testbench
* ============================================================================
* quench_tb.sp   quench limiter and comparator block bench
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VCC    vcc 0 {vdd}
VDD    vdd 0 {vdd_logic}

* ----------------------------------------------------------------------------
* Quench clock, 1 GHz from 2 x 50 ohm
* ----------------------------------------------------------------------------
VQP    qsp 0 dc 0 sin(0  0.2 1g 0 0 0)
VQN    qsn 0 dc 0 sin(0 -0.2 1g 0 0 0)
RQP    qsp qckp 50
RQN    qsn qckn 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
XDUT   qckp qckn swg swgb qck vcc vdd 0 quench_limiter
XCMP   inp  inn  swg  dec vdd 0 comparator

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* steering switch halves, each with its own source and drain bias
XSWA   da swg  sa 0 sg13_hv_nmos w=60u l=0.45u ng=12 as=14p ad=12p ps=80u pd=70u
XSWB   db swgb sb 0 sg13_hv_nmos w=60u l=0.45u ng=12 as=14p ad=12p ps=80u pd=70u
VDA    vda 0 0.6
RDA    vda da 20
VDB    vdb 0 0.6
RDB    vdb db 20
VSA    vsa 0 0.25
RSA    vsa sa 20
VSB    vsb 0 0.25
RSB    vsb sb 20

CQCK   qck 0 20f
CDEC   dec 0 10f

* ----------------------------------------------------------------------------
* Comparator inputs
* ----------------------------------------------------------------------------
* The difference steps in the middle of each on-phase, far from the strobe.
VINN   inn 0 0.4
VINP   inp 0 pwl(0 0.402  1.45n 0.402 1.46n 0.402  2.45n 0.402 2.46n 0.398
+              3.45n 0.398 3.46n 0.402  4.45n 0.402 4.46n 0.398  5.45n 0.398 5.46n 0.402)

.option reltol=1e-4

.control
save v(qckp) v(qckn) v(swg) v(swgb) v(qck) v(dec) v(inp) v(inn) i(VCC) i(VDD)
+ v(xdut.out1p) v(xdut.out1n) v(xdut.tail1) v(xdut.out2p) v(xdut.out2n) v(xdut.tail2)
+ v(xcmp.outp) v(xcmp.outn)
tran 1p 6n 0 2p

* switch gate levels over the last two periods
meas tran swg_high_v max v(swg) from=4n to=6n
meas tran swg_low_v  min v(swg) from=4n to=6n
let span = swg_high_v - swg_low_v
let l20 = swg_low_v + 0.2*span
let l50 = swg_low_v + 0.5*span
let l80 = swg_low_v + 0.8*span
meas tran tr20 when v(swg)=l20 rise=1 td=3.5n
meas tran tr80 when v(swg)=l80 rise=1 td=tr20
meas tran tf80 when v(swg)=l80 fall=1 td=tr80
meas tran tf20 when v(swg)=l20 fall=1 td=tr80
let swg_rise_ps = (tr80 - tr20)*1e12
let swg_fall_ps = (tf20 - tf80)*1e12
meas tran ta when v(swg)=l50 rise=1 td=3.5n
meas tran tb when v(swg)=l50 fall=1 td=ta
meas tran tc when v(swg)=l50 rise=1 td=tb
let swg_duty_pct = 100*(tb - ta)/(tc - ta)
meas tran tbb when v(swgb)=l50 rise=1 td=ta
let swg_skew_ps = (tbb - tb)*1e12

* QCK
meas tran qa when v(qck)=0.6 rise=1 td=3.5n
meas tran qb when v(qck)=0.6 fall=1 td=qa
meas tran qc when v(qck)=0.6 rise=1 td=qb
let qck_duty_pct = 100*(qb - qa)/(qc - qa)
let qck_delay_ps = (qa - ta)*1e12
meas tran qck_high_v max v(qck) from=4n to=6n
meas tran qck_low_v  min v(qck) from=4n to=6n

* decisions: strobe k falls near k + 0.9 ns, DEC sampled 0.65 ns later
meas tran dec1 find v(dec) at=1.55n
meas tran dec2 find v(dec) at=2.55n
meas tran dec3 find v(dec) at=3.55n
meas tran dec4 find v(dec) at=4.55n
meas tran dec5 find v(dec) at=5.55n
let errors = abs((dec1 gt 0.6) - 1) + abs((dec2 gt 0.6) - 1) + abs(dec3 gt 0.6) + abs((dec4 gt 0.6) - 1) + abs(dec5 gt 0.6)
let decision_errors = errors

* delay from the strobe (SWG falling through mid-level) to the latch output
let split = abs(v(xcmp.outn) - v(xcmp.outp))
meas tran ts when v(swg)=l50 fall=1 td=2.5n
meas tran td when split=0.6 rise=1 td=ts
meas tran tdec when v(dec)=0.6 cross=1 td=ts
let decision_delay_ps = (td - ts)*1e12
let dec_delay_ps = (tdec - ts)*1e12

* supplies, averaged over two periods
meas tran ivcc avg i(VCC) from=4n to=6n
meas tran ivdd avg i(VDD) from=4n to=6n
let ivcc_ma = -ivcc*1e3
let ivdd_ma = -ivdd*1e3

* largest collector-emitter voltage
let vce1 = vecmax(v(xdut.out1p) - v(xdut.tail1))
let vce2 = vecmax(v(xdut.out1n) - v(xdut.tail1))
let vce3 = vecmax(v(xdut.out2p) - v(xdut.tail2))
let vce4 = vecmax(v(xdut.out2n) - v(xdut.tail2))
let vce_max_v = vce1
if vce2 > vce_max_v
  let vce_max_v = vce2
end
if vce3 > vce_max_v
  let vce_max_v = vce3
end
if vce4 > vce_max_v
  let vce_max_v = vce4
end

echo "swg_high_v = $&swg_high_v"
echo "swg_low_v = $&swg_low_v"
echo "swg_rise_ps = $&swg_rise_ps"
echo "swg_fall_ps = $&swg_fall_ps"
echo "swg_duty_pct = $&swg_duty_pct"
echo "swg_skew_ps = $&swg_skew_ps"
echo "qck_high_v = $&qck_high_v"
echo "qck_low_v = $&qck_low_v"
echo "qck_duty_pct = $&qck_duty_pct"
echo "qck_delay_ps = $&qck_delay_ps"
echo "decision_errors = $&decision_errors"
echo "decision_delay_ps = $&decision_delay_ps"
echo "dec_delay_ps = $&dec_delay_ps"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "vce_max_v = $&vce_max_v"
.endc
.end
