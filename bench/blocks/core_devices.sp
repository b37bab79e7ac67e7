* hv nmos density
VD  vd 0 0.3
VG  vg 0 0.8
XM1 vd vg 0 0 sg13_hv_nmos w=10u l=0.5u as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u
VD2 vd2 0 0.3
XM2 vd2 vg 0 0 sg13_hv_nmos w=10u l=1u as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u
.control
dc VG 0.5 1.3 0.01
let i1 = -i(VD)
let i2 = -i(VD2)
meas dc vgs5_20u find v(vg) when i1=20u
meas dc vgs5_50u find v(vg) when i1=50u
meas dc vgs5_100u find v(vg) when i1=100u
meas dc vgs10_20u find v(vg) when i2=20u
meas dc vgs10_50u find v(vg) when i2=50u
meas dc i5_at08 find i1 at=0.8
meas dc i10_at08 find i2 at=0.8
alter VG dc=0.8
dc VD 0 0.5 0.005
let i1 = -i(VD)
let isat = -i(VD)
meas dc i5_vd05 find i1 at=0.5
meas dc i5_vd02 find i1 at=0.2
meas dc i5_vd015 find i1 at=0.15
meas dc i5_vd01 find i1 at=0.1
.endc
.end
