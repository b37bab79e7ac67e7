Tail DAC start-up from a supply ramp
* ============================================================================
* core_startup.sp   tail current settling after power-up
* ============================================================================

vvcc    vcc   0  pwl(0 0 2n {vdd})
bref    0  iref_src  i = 100u * (temper + 273.15) / 300.15 * min(time / 2n, 1)
viref   iref_src  iref  0
vswg    swg   0  pwl(0 0 2n {vdd})
vswgb   swgb  0  0
vcode4  code4 0  pwl(0 0 2n {vdd_logic})
vtail   tail_src 0 0.3
vtailm  tail_src tail 0
xdac    tail swg swgb code4 0 0 0 0 iref vcc 0 tail_dac

.control
tran 10p 30n 0 10p uic
set wr_singlescale
wrdata startup.dat v(xdac.ng) v(xdac.pd) i(vtailm) v(iref)
meas tran i_end avg i(vtailm) from=28n to=30n
meas tran t_settle when i(vtailm)='0.99*i_end' rise=1
let i_end_ma = i_end * 1e3
let t_settle_ns = t_settle * 1e9
meas tran v_iref avg v(iref) from=28n to=30n
echo "tail_ma = $&i_end_ma"
echo "tail_settle_ns = $&t_settle_ns"
echo "iref_pin_v = $&v_iref"
.endc
.end
