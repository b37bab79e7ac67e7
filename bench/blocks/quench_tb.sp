quench limiter testbench over the tail DAC
* ============================================================================
* quench_tb.sp   quench limiter, tail DAC, damper and sample timing
* ============================================================================

.param freq = 1g
.param kick = 1
.param stbload = 1

* ----------------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------------
VCCQ   vccq  0 pwl(0 0 1n {vdd})
VCCD   vccd  0 pwl(0 0 1n {vdd})
VCCP   vccp  0 pwl(0 0 1n {vdd})
VDDQ   vddq  0 pwl(0 0 1n {vdd_logic})
VDDC   vddc  0 pwl(0 0 1n {vdd_logic})
VCODE  code4 0 pwl(0 0 1n {vdd_logic})

* ----------------------------------------------------------------------------
* Quench clock from 2 x 50 ohm, 0.4 Vpp differential
* ----------------------------------------------------------------------------
VQP    qsp   0 dc 0 sin(0  0.1 {freq} 0 0 0)
VQN    qsn   0 dc 0 sin(0 -0.1 {freq} 0 0 0)
RQP    qsp   qckp 50
RQN    qsn   qckn 50

* ----------------------------------------------------------------------------
* Device under test and the tail DAC at code 16
* ----------------------------------------------------------------------------
XDUT   qckp qckn swg swgb dmp smp smpb stb qck vccq vddq 0 quench_limiter
XDAC   tail swg swgb code4 0 0 0 0 iref vccd 0 tail_dac

IREF   0     iref 100u

* The DAC mirror gate takes tens of ns to charge from IREF alone, so it is
* pulled to a replica of the reference diode over the first 1.5 ns.
XREP   rep   rep 0 0 sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
IREP   0     rep  100u
BKICK  0     iref I = {kick}*50m*(v(rep) - v(iref))*(1 - u(time - 1.5n))

* The pair's collectors sit on VCC with no tank, so it cannot oscillate and its
* emitters give TAIL the level of the receiver. VTAIL reads the tail current.
XPAIR  vccp  vccp ptail dmp vccp 0 sro_pair
VTAIL  ptail tail 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
CSMP   smp   0    20f
CSMPB  smpb  0    20f
CQCK   qck   0    10f

* comparator on its own supply, inputs held on 150 fF
VHP    hps   0    0.505
VHN    hns   0    0.495
RHP    hps   hp   10k
RHN    hns   hn   10k
CHP    hp    0    150f
CHN    hn    0    150f
XCMP   hp hn stb dec vccd vddc 0 comparator
CDEC   dec   0    10f

.option method=gear reltol=1e-4

.control
save v(swg) v(swgb) v(dmp) v(smp) v(smpb) v(stb) v(qck) i(VTAIL)
+ v(vccq) v(vddq) i(VCCQ) i(VDDQ) i(VDDC) i(VCCD)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.e1) v(xdut.o2p) v(xdut.o2n) v(xdut.e2)

foreach run 1 2
  if $run = 1
    set tag = ""
    alterparam freq = 1g
    let per = 1n
    let tstop = 10n
    let wa = 0.42
    let wb = 0.3
  else
    set tag = "f2g_"
    alterparam freq = 2g
    let per = 0.5n
    let tstop = 7n
    let wa = 0.25
    let wb = 0.1
  end
  reset
  tran 1p $&tstop 0 1p uic

  let itail = i(VTAIL)
  let kb = floor(tstop/per + 0.5) - 3
  let t0 = kb*per
  let te = t0 + 2*per
  meas tran vcc max v(vccq) from=$&t0 to=$&te
  meas tran vdl max v(vddq) from=$&t0 to=$&te

  * --------------------------------------------------------------------------
  * Switch gate and tail levels
  * --------------------------------------------------------------------------
  * The tail turns off in the first half of each period, after QCKP rises
  * through QCKN. Every edge search starts 0.25 of a period ahead of that
  * crossing, so a fall that leads the gate's midpoint is still found.
  meas tran swg_high_v max v(swg) from=$&t0 to=$&te
  meas tran swg_low_v  min v(swg) from=$&t0 to=$&te
  meas tran imax max itail from=$&t0 to=$&te
  meas tran imin min itail from=$&t0 to=$&te
  let toggles = 0
  if (swg_high_v - swg_low_v) gt 0.5*vcc
    if (imax - imin) gt 0.5e-3
      let ts = t0 - 0.25*per
      let ic = imin + 0.15*(imax - imin)
      meas tran fc when itail=ic fall=1 td=$&ts
      meas tran rc when itail=ic rise=1 td=$&fc
      let w1 = fc - wa*per
      let w2 = fc - wb*per
      let w3 = rc - wa*per
      let w4 = rc - wb*per
      meas tran ion  avg itail from=$&w1 to=$&w2
      meas tran ioff avg itail from=$&w3 to=$&w4
      let swing = ion - ioff
      if swing gt 0.5e-3
        let toggles = 1
      end
    end
  end
  echo "{$tag}toggles = $&toggles"
  echo "{$tag}swg_high_v = $&swg_high_v"
  echo "{$tag}swg_low_v = $&swg_low_v"

  if toggles
    let tail_on_ma = ion*1e3
    let tail_off_ma = ioff*1e3
    echo "{$tag}tail_on_ma = $&tail_on_ma"
    echo "{$tag}tail_off_ma = $&tail_off_ma"
    let i10 = ioff + 0.1*swing
    let i50 = ioff + 0.5*swing
    let i90 = ioff + 0.9*swing

    * Fall nearest the crossing, then the next rise and fall. The on level is
    * read early in the on-phase, and each fall is its last crossing before the
    * tail is off, because the switch gates' kicks dip the tail just before it.
    let wf = fc - 0.2*per
    meas tran f50 when itail=i50 fall=LAST from=$&wf to=$&fc
    let wf = f50 - 0.3*per
    meas tran f90 when itail=i90 fall=LAST from=$&wf to=$&f50
    meas tran f10 when itail=i10 fall=1 td=$&f50
    meas tran r50 when itail=i50 rise=1 td=$&f10
    meas tran r10 when itail=i10 rise=LAST from=$&f10 to=$&r50
    meas tran r90 when itail=i90 rise=1 td=$&r50
    meas tran fd when itail=ic fall=1 td=$&r90
    let wf = fd - 0.2*per
    meas tran h50 when itail=i50 fall=LAST from=$&wf to=$&fd
    let tf = fc - 0.2*per
    let tail_fall_ps = (f10 - f90)*1e12
    let tail_rise_ps = (r90 - r10)*1e12
    let tail_duty_pct = 100*(h50 - r50)/per

    * clock crossings: QCKN rises through QCKP at (k+0.5) periods
    let lon = r50/per - 0.5
    let lon = (lon - floor(lon))*per
    let loff = f50/per
    let loff = (loff - floor(loff))*per
    let latency_on_ps = lon*1e12
    let latency_off_ps = loff*1e12
    echo "{$tag}tail_duty_pct = $&tail_duty_pct"
    echo "{$tag}latency_on_ps = $&latency_on_ps"
    echo "{$tag}latency_off_ps = $&latency_off_ps"
    echo "{$tag}tail_fall_ps = $&tail_fall_ps"
    echo "{$tag}tail_rise_ps = $&tail_rise_ps"

    * tail off through the tone change at 0.75 of the period
    let toff_from = (f10/per - floor(f10/per))*per
    let toff_to = (r10/per - floor(f10/per))*per
    let tail_off_from_ns = toff_from*1e9
    let tail_off_to_ns = toff_to*1e9
    echo "{$tag}tail_off_from_ns = $&tail_off_from_ns"
    echo "{$tag}tail_off_to_ns = $&tail_off_to_ns"

    * edges and clock timing at 1 GHz only; at 2 GHz the limiter need only toggle
    if $run = 1
      * ------------------------------------------------------------------------
      * Switch gates, 10 to 90 % of the rails
      * ------------------------------------------------------------------------
      let v10 = 0.1*vcc
      let v90 = 0.9*vcc
      meas tran sgf90 when v(swg)=v90 fall=1 td=$&tf
      meas tran sgf10 when v(swg)=v10 fall=1 td=$&sgf90
      meas tran sgr10 when v(swg)=v10 rise=1 td=$&sgf10
      meas tran sgr90 when v(swg)=v90 rise=1 td=$&sgr10
      meas tran sbr10 when v(swgb)=v10 rise=1 td=$&tf
      meas tran sbr90 when v(swgb)=v90 rise=1 td=$&sbr10
      meas tran sbf90 when v(swgb)=v90 fall=1 td=$&sbr90
      meas tran sbf10 when v(swgb)=v10 fall=1 td=$&sbf90
      let swg_fall_ps = (sgf10 - sgf90)*1e12
      let swg_rise_ps = (sgr90 - sgr10)*1e12
      let swgb_fall_ps = (sbf10 - sbf90)*1e12
      let swgb_rise_ps = (sbr90 - sbr10)*1e12
      echo "{$tag}swg_fall_ps = $&swg_fall_ps"
      echo "{$tag}swg_rise_ps = $&swg_rise_ps"
      echo "{$tag}swgb_fall_ps = $&swgb_fall_ps"
      echo "{$tag}swgb_rise_ps = $&swgb_rise_ps"

      * ------------------------------------------------------------------------
      * Damper, sample switch, strobe and logic clock against the tail
      * ------------------------------------------------------------------------
      let l50 = 0.5*vdl
      meas tran dmp_up when v(dmp)=l50 rise=1 td=$&tf
      meas tran dmp_down when v(dmp)=l50 fall=1 td=$&dmp_up
      meas tran smp_down when v(smp)=l50 fall=1 td=$&tf
      meas tran stb_up when v(stb)=l50 rise=1 td=$&tf
      meas tran qck_up when v(qck)=l50 rise=1 td=$&f50
      let dmp_after_fall_ps = (dmp_up - f10)*1e12
      let dmp_before_rise_ps = (r10 - dmp_down)*1e12
      let smp_minus_mid_fall_ps = (smp_down - f50)*1e12
      let stb_after_smp_ps = (stb_up - smp_down)*1e12
      let qck_minus_on_start_ps = (qck_up - r50)*1e12
      echo "{$tag}dmp_after_fall_ps = $&dmp_after_fall_ps"
      echo "{$tag}dmp_before_rise_ps = $&dmp_before_rise_ps"
      echo "{$tag}smp_minus_mid_fall_ps = $&smp_minus_mid_fall_ps"
      echo "{$tag}stb_after_smp_ps = $&stb_after_smp_ps"
      echo "{$tag}qck_minus_on_start_ps = $&qck_minus_on_start_ps"
    end
  end

  * --------------------------------------------------------------------------
  * Supply currents over two periods
  * --------------------------------------------------------------------------
  meas tran ivcc avg i(VCCQ) from=$&t0 to=$&te
  meas tran ivdd avg i(VDDQ) from=$&t0 to=$&te
  meas tran ivddc avg i(VDDC) from=$&t0 to=$&te
  meas tran iccd avg i(VCCD) from=$&t0 to=$&te
  let ivcc_ma = -ivcc*1e3
  let ivdd_ma = -ivdd*1e3
  let ivdd_comparator_ma = -ivddc*1e3
  let ivcc_dac_ma = -iccd*1e3
  echo "{$tag}ivcc_ma = $&ivcc_ma"
  echo "{$tag}ivdd_ma = $&ivdd_ma"
  echo "{$tag}ivdd_comparator_ma = $&ivdd_comparator_ma"
  echo "{$tag}ivcc_dac_ma = $&ivcc_dac_ma"

  * largest collector-emitter voltage over the whole run
  let vce = vecmax(v(xdut.o1n) - v(xdut.e1))
  let vce = max(vce, vecmax(v(xdut.o1p) - v(xdut.e1)))
  let vce = max(vce, vecmax(v(xdut.o2n) - v(xdut.e2)))
  let vce_max_v = max(vce, vecmax(v(xdut.o2p) - v(xdut.e2)))
  echo "{$tag}vce_max_v = $&vce_max_v"
  write quench_{$run}.raw v(swg) v(swgb) v(dmp) v(smp) v(smpb) v(stb) v(qck) i(VTAIL)
end
.endc
.end
