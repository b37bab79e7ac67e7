* core_devices.sp -- npn13G2 Vbe and sg13_hv_nmos threshold at the core's bias

* pair device, npn13G2 Nx=3, at VCE = VCC - 0.7 V
VCE   c  0 {vdd-0.7}
VBE   b  0 0.85
XQ1   c  b  0 0 npn13G2 Nx=3

* hv nMOS, W/L = 54u/1u as in a DAC unit, at VDS = 0.1 V
VDS   d  0 0.1
VGS   g  0 0.8
XM1   d  g  0 0 sg13_hv_nmos w=54u l=1u ng=4 as=14.31e-12 ad=10.26e-12 ps=83.12u pd=55.52u

.control
dc VBE 0.6 1.05 1m
let ic = -i(VCE)
meas dc vbe_pair_440u find v(b) when ic=440u
meas dc vbe_pair_1m   find v(b) when ic=1m

* constant-current threshold, 0.1 uA per square
dc VGS 0.3 1.3 1m
let id = -i(VDS)
meas dc vth_hv find v(g) when id=5.4u

* DAC unit gate voltage at 110 uA in saturation
alter VDS dc=0.8
dc VGS 0.3 1.3 1m
let id = -i(VDS)
meas dc vgs_unit_110u find v(g) when id=110u
.endc
.end
