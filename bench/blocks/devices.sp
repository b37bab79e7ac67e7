* devices.sp   npn13G2 Vbe and MOS threshold sweep
* ============================================================================
* Vbe at the current densities used
* ============================================================================
vcc  vcc  0 {vdd}
ib1  0 b1 dc 1u
xq1  vcc b1 e1 0 npn13G2 Nx=1
ie1  e1 0 dc 0.25m
ib2  0 b2 dc 1u
xq2  vcc b2 e2 0 npn13G2 Nx=1
ie2  e2 0 dc 1m
ib3  0 b3 dc 1u
xq3  vcc b3 e3 0 npn13G2 Nx=1
ie3  e3 0 dc 0.5m
* ============================================================================
* constant-current thresholds, 100 nA * W/L, Vds = 0.6 V
* ============================================================================
vdh  dh 0 0.6
xmh  dh gh 0 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vgh  gh 0 0.7
vdl  dl 0 0.6
xml  dl gl 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vgl  gl 0 0.4
.control
op
let vbe_q25 = v(b1)-v(e1)
let vbe_1m = v(b2)-v(e2)
let vbe_500u = v(b3)-v(e3)
echo "vbe_250u_v = $&vbe_q25"
echo "vbe_500u_v = $&vbe_500u"
echo "vbe_1m_v = $&vbe_1m"
dc vgh 0.1 1.2 0.002
meas dc vth_hv_v when i(vdh)=-2.222u
dc vgl 0.1 1.0 0.002
meas dc vth_lv_v when i(vdl)=-7.692u
.endc
.end
