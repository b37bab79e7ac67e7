comparator block testbench
* ============================================================================
* comparator_tb.sp   comparator decisions, delay, current and offset
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDD    vdd   0  {vdd_logic}
VCC    vcc   0  {vdd}

* ----------------------------------------------------------------------------
* Strobe, 1 GHz on the VCC level from 200 ohm
* ----------------------------------------------------------------------------
* The fall takes 135 ps from 80 to 20 %, the slowest switch-gate edge, at
* 50 % duty as the switch gate runs.
* Falling mid-levels at 0.81 ns plus whole nanoseconds.
VSTRB  strbs 0  pulse({vdd} 0 0.2n 100p 225p 337p 1n)
RSTRB  strbs strb 200
VSTRBB strbbs 0 pulse(0 {vdd} 0.0n 100p 225p 537p 1n)
RSTRBB strbbs strbb 200

* ----------------------------------------------------------------------------
* Inputs, common mode 0.5 V from 300 ohm and 10 fF
* ----------------------------------------------------------------------------
* The difference steps 300 ps after each falling strobe: -20 mV for the first
* decision, then +1, -1, +2, -2, +5, -5, +20, -20 mV. From 10 ns it ramps from
* -5 to +5 mV over 40 periods for the offset.
VINP   inps  0  pwl(0 0.490  1.05n 0.490  1.06n 0.5005  2.05n 0.5005  2.06n 0.4995
+                 3.05n 0.4995  3.06n 0.501  4.05n 0.501  4.06n 0.499  5.05n 0.499  5.06n 0.5025
+                 6.05n 0.5025  6.06n 0.4975  7.05n 0.4975  7.06n 0.510  8.05n 0.510  8.06n 0.490
+                 9.05n 0.490  9.06n 0.4975  10n 0.4975  50n 0.5025)
VINN   inns  0  pwl(0 0.510  1.05n 0.510  1.06n 0.4995  2.05n 0.4995  2.06n 0.5005
+                 3.05n 0.5005  3.06n 0.499  4.05n 0.499  4.06n 0.501  5.05n 0.501  5.06n 0.4975
+                 6.05n 0.4975  6.06n 0.5025  7.05n 0.5025  7.06n 0.490  8.05n 0.490  8.06n 0.510
+                 9.05n 0.510  9.06n 0.5025  10n 0.5025  50n 0.4975)
RINP   inps  inp  300
RINN   inns  inn  300
CINP   inp   0    10f
CINN   inn   0    10f

* ----------------------------------------------------------------------------
* Device under test and load
* ----------------------------------------------------------------------------
XDUT   inp inn strb strbb dec vcc vdd 0 comparator
CDEC   dec   0    10f

.option method=gear reltol=1e-4

.control
save v(strbs) v(strb) v(dec) v(vdd) i(VDD)
tran 1p 51n 0 2p

meas tran strb_high max v(strbs)
meas tran vdd_logic find v(vdd) at=1n
let strb_mid = strb_high/2
let dec_mid  = vdd_logic/2
let dec_high = 0.9*vdd_logic
let dec_low  = 0.1*vdd_logic

* ----------------------------------------------------------------------------
* Step sequence
* ----------------------------------------------------------------------------
* Signs of the eight steps, one for INP above INN.
let expect = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 0
let expect[4] = 1
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0

let errors = 0
let late = 0
let delay_max = 0
let settle_max = 0
let k = 0
while k < 8
  let t_from = (k + 1.5)*1e-9
  meas tran t_strobe when v(strb)=strb_mid rise=1 td=$&t_from
  let t_check = t_strobe + 950e-12
  let t_valid = t_strobe + 900e-12
  meas tran v_check find v(dec) at=$&t_check
  meas tran v_valid find v(dec) at=$&t_valid
  if (v_check gt dec_mid) ne expect[k]
    let errors = errors + 1
  end
  if expect[k] eq 1
    meas tran t_dec when v(dec)=dec_mid rise=1 td=$&t_strobe
    meas tran t_settle when v(dec)=dec_high rise=1 td=$&t_strobe
    if v_valid lt dec_high
      let late = late + 1
    end
  else
    meas tran t_dec when v(dec)=dec_mid fall=1 td=$&t_strobe
    meas tran t_settle when v(dec)=dec_low fall=1 td=$&t_strobe
    if v_valid gt dec_low
      let late = late + 1
    end
  end
  let delay = (t_dec - t_strobe)*1e12
  let settle = (t_settle - t_strobe)*1e12
  if delay gt delay_max
    let delay_max = delay
  end
  if settle gt settle_max
    let settle_max = settle
  end
  let k = k + 1
end

meas tran ivdd avg i(VDD) from=1.5n to=9.5n
let ivdd_ma = -ivdd*1e3

* ----------------------------------------------------------------------------
* Offset from the ramp
* ----------------------------------------------------------------------------
* The first high decision on the ramp and the one before it bracket the offset.
let flips = 0
let offset = 10
let last = 0
let k = 0
while k < 40
  let t_strobe = (k + 10.75)*1e-9
  let t_check = t_strobe + 950e-12
  meas tran v_check find v(dec) at=$&t_check
  let now = v_check gt dec_mid
  if now ne last
    let flips = flips + 1
    if flips eq 1
      let offset = -5 + 0.25*(k + 0.75) - 0.125
    end
  end
  let last = now
  let k = k + 1
end
let offset_abs = abs(offset)

echo "decision_errors = $&errors"
echo "late_decisions = $&late"
echo "decision_delay_max_ps = $&delay_max"
echo "settle_delay_max_ps = $&settle_max"
echo "ivdd_ma = $&ivdd_ma"
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
echo "offset_flips = $&flips"
.endc
.end
