quench limiter testbench over the tail DAC
* ============================================================================
* quench_tb.sp   quench limiter driving the tail DAC from a supply ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, ramped from zero
* ----------------------------------------------------------------------------
VCCQ   vccq  0 pwl(0 0 2n {vdd})
VCCD   vccd  0 pwl(0 0 2n {vdd})
VDDQ   vddq  0 pwl(0 0 2n {vdd_logic})
VCODE  code4 0 pwl(0 0 2n {vdd_logic})

* ----------------------------------------------------------------------------
* Quench clock from 2 x 50 ohm, 0.4 Vpp differential
* ----------------------------------------------------------------------------
VQP    qsp   0 dc 0 sin(0  0.1 1g 0 0 0)
VQN    qsn   0 dc 0 sin(0 -0.1 1g 0 0 0)
RQP    qsp   qckp 50
RQN    qsn   qckn 50

* ----------------------------------------------------------------------------
* Device under test and its tail DAC at code 16
* ----------------------------------------------------------------------------
XDUT   qckp qckn swg swgb qck vccq vddq 0 quench_limiter
XDAC   tail swg swgb code4 0 0 0 0 iref vccd 0 tail_dac

IREF   0     iref 100u

* The DAC mirror gate takes tens of ns to charge from IREF alone. For the edge
* runs it is pulled to a replica of the reference diode over the first 1.5 ns,
* and the 100 uA source holds it afterwards. kick = 0 leaves IREF alone.
.param kick = 1
XREP   rep   rep 0 0 sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
IREP   0     rep  100u
BKICK  0     iref I = {kick}*50m*(v(rep) - v(iref))*(1 - u(time - 1.5n))

* The tail is held at the pair's emitter level, and VTAIL reads its current.
VTSET  tset  0    0.3
VTAIL  tset  tail 0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
CSTB   swg   0 7f
CQCK   qck   0 20f

.option method=gear reltol=1e-4

.control
save v(swg) v(swgb) v(qck) i(VTAIL) i(VCCQ) i(VDDQ) v(xdac.nd) v(iref)
+ v(xdut.o1p) v(xdut.o1n) v(xdut.e1) v(xdut.o2p) v(xdut.o2n) v(xdut.e2)

* plain: IREF alone; main: mirror gate preset. The 2 GHz case is left to the
* fast bench of the receiver.
foreach run 1 2
  if $run = 1
    set tag = "plain_"
    set freq = 1e9
    alterparam kick = 0
    reset
  end
  if $run = 2
    set tag = ""
    set freq = 1e9
    alterparam kick = 1
    reset
  end
  let tstop = 8n
  let per = 1/$freq
  tran 0.5p $&tstop 0 0.5p uic

  let itail = i(VTAIL)
  let vswg  = v(swg)
  let vqck  = v(qck)

  * tail current levels over the last two periods
  let t0 = tstop - 2*per
  meas tran ion  max itail from=$&t0 to=$&tstop
  meas tran ioff min itail from=$&t0 to=$&tstop
  let i20 = ioff + 0.2*(ion - ioff)
  let i50 = ioff + 0.5*(ion - ioff)
  let i80 = ioff + 0.8*(ion - ioff)

  * last whole period, from one rising midpoint to the next
  meas tran ra when itail=i50 rise=1 td=$&t0
  meas tran fa when itail=i50 fall=1 td=$&ra
  meas tran rb when itail=i50 rise=1 td=$&fa
  meas tran r20 when itail=i20 rise=1 td=$&t0
  meas tran r80 when itail=i80 rise=1 td=$&r20
  meas tran f80 when itail=i80 fall=1 td=$&r80
  meas tran f20 when itail=i20 fall=1 td=$&f80
  let tail_rise_ps = (r80 - r20)*1e12
  let tail_fall_ps = (f20 - f80)*1e12
  let tail_duty_pct = 100*(fa - ra)/(rb - ra)
  let tail_on_ma = ion*1e3
  let tail_off_ma = ioff*1e3

  * third period, to see that the start-up is over
  let t3 = 2*per
  meas tran r3 when itail=i50 rise=1 td=$&t3
  meas tran f3 when itail=i50 fall=1 td=$&r3
  meas tran rr3 when itail=i50 rise=1 td=$&f3
  let tail_duty_p3_pct = 100*(f3 - r3)/(rr3 - r3)
  let t3e = 3*per
  meas tran ion3 max itail from=$&t3 to=$&t3e
  let tail_on_p3_ma = ion3*1e3

  * switch gates and the DAC common node
  meas tran swg_high_v max vswg from=$&t0 to=$&tstop
  meas tran swg_low_v  min vswg from=$&t0 to=$&tstop
  meas tran swgb_high_v max v(swgb) from=$&t0 to=$&tstop
  meas tran swgb_low_v  min v(swgb) from=$&t0 to=$&tstop
  meas tran nd_min_v min v(xdac.nd) from=$&t0 to=$&tstop
  meas tran nd_max_v max v(xdac.nd) from=$&t0 to=$&tstop
  let g50 = 0.5*(swg_high_v + swg_low_v)
  meas tran ga when vswg=g50 rise=1 td=$&t0
  meas tran gb when vswg=g50 fall=1 td=$&ga
  meas tran gc when vswg=g50 rise=1 td=$&gb
  let swg_duty_pct = 100*(gb - ga)/(gc - ga)

  * QCK against the rising switch gate
  meas tran qck_high_v max vqck from=$&t0 to=$&tstop
  let q50 = 0.5*qck_high_v
  meas tran qa when vqck=q50 rise=1 td=$&t0
  meas tran qb when vqck=q50 fall=1 td=$&qa
  meas tran qc when vqck=q50 rise=1 td=$&qb
  let qck_duty_pct = 100*(qb - qa)/(qc - qa)
  let dq = qa - ga
  if dq > per/2
    let dq = dq - per
  end
  if dq < -per/2
    let dq = dq + per
  end
  let qck_minus_swg_ps = dq*1e12

  * supply currents over the last two periods
  meas tran ivcc avg i(VCCQ) from=$&t0 to=$&tstop
  meas tran ivdd avg i(VDDQ) from=$&t0 to=$&tstop
  let ivcc_ma = -ivcc*1e3
  let ivdd_ma = -ivdd*1e3

  * largest collector-emitter voltage over the whole run
  let vce = vecmax(v(xdut.o1n) - v(xdut.e1))
  let vce = max(vce, vecmax(v(xdut.o1p) - v(xdut.e1)))
  let vce = max(vce, vecmax(v(xdut.o2n) - v(xdut.e2)))
  let vce_max_v = max(vce, vecmax(v(xdut.o2p) - v(xdut.e2)))

  echo "{$tag}tail_rise_ps = $&tail_rise_ps"
  echo "{$tag}tail_fall_ps = $&tail_fall_ps"
  echo "{$tag}tail_duty_pct = $&tail_duty_pct"
  echo "{$tag}tail_on_ma = $&tail_on_ma"
  echo "{$tag}tail_off_ma = $&tail_off_ma"
  echo "{$tag}tail_duty_p3_pct = $&tail_duty_p3_pct"
  echo "{$tag}tail_on_p3_ma = $&tail_on_p3_ma"
  echo "{$tag}swg_high_v = $&swg_high_v"
  echo "{$tag}swg_low_v = $&swg_low_v"
  echo "{$tag}swgb_high_v = $&swgb_high_v"
  echo "{$tag}swgb_low_v = $&swgb_low_v"
  echo "{$tag}swg_duty_pct = $&swg_duty_pct"
  echo "{$tag}nd_min_v = $&nd_min_v"
  echo "{$tag}nd_max_v = $&nd_max_v"
  echo "{$tag}qck_duty_pct = $&qck_duty_pct"
  echo "{$tag}qck_minus_swg_ps = $&qck_minus_swg_ps"
  echo "{$tag}ivcc_ma = $&ivcc_ma"
  echo "{$tag}ivdd_ma = $&ivdd_ma"
  echo "{$tag}vce_max_v = $&vce_max_v"
  meas tran iref_end_v find v(iref) at=$&tstop
  echo "{$tag}iref_end_v = $&iref_end_v"
  write quench_{$run}.raw v(swg) v(swgb) v(qck) i(VTAIL) v(xdac.nd) v(iref)
end
.endc
.end
