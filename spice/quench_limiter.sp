* ============================================================================
* quench_limiter.sp   quench clock limiter, switch driver and QCK
* ============================================================================
.subckt quench_limiter QCKP QCKN SWG SWGB QCK VCC VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* base level of the first stage, about 1.27 V at 1.50 V
XRBT   VCC   nbias VSS rppd w=1u   l=17u
XRBB   nbias VSS   VSS rppd w=1u   l=97u      ; 45 uA divider
XCBIAS nbias VSS       cap_cmim w=10u l=10u

* tail reference, about 50 uA
XRREF  VCC   nref  VSS rppd w=1u   l=72u
XMREF  nref  nref  VSS VSS sg13_lv_nmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit of the tails

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
XCINP  QCKP  in1p      cap_cmim w=14u l=14u   ; 0.3 pF, 50 MHz corner with 10k
XCINN  QCKN  in1n      cap_cmim w=14u l=14u
XRINP  in1p  nbias VSS rppd w=1u   l=38u
XRINN  in1n  nbias VSS rppd w=1u   l=38u

* ----------------------------------------------------------------------------
* First limiting stage, 0.4 mA
* ----------------------------------------------------------------------------
XRCM1  VCC   top1  VSS rppd w=4u   l=2.8u     ; drops the next bases to 1.27 V
XRL1P  top1  out1p VSS rppd w=2u   l=5.5u     ; 0.3 V swing at 0.4 mA
XRL1N  top1  out1n VSS rppd w=2u   l=5.5u
XQ1P   out1p in1n  tail1 VSS npn13G2 Nx=1
XQ1N   out1n in1p  tail1 VSS npn13G2 Nx=1
XMT1   tail1 nref  VSS VSS sg13_lv_nmos w=8u  l=0.5u ng=4 as=1.7p ad=1.5p ps=12u pd=10u ; 8 units

* ----------------------------------------------------------------------------
* Second limiting stage, 0.5 mA
* ----------------------------------------------------------------------------
XRL2P  VCC   out2p VSS rppd w=2u   l=4.4u     ; 0.3 V swing at 0.5 mA
XRL2N  VCC   out2n VSS rppd w=2u   l=4.4u
XQ2P   out2p out1n tail2 VSS npn13G2 Nx=1
XQ2N   out2n out1p tail2 VSS npn13G2 Nx=1
XMT2   tail2 nref  VSS VSS sg13_lv_nmos w=10u l=0.5u ng=5 as=2.1p ad=1.9p ps=15u pd=13u ; 10 units

* ----------------------------------------------------------------------------
* CML to CMOS on VDD
* ----------------------------------------------------------------------------
* Each first inverter is held at its own trip point through the feedback resistor.
XCA    out2p a0        cap_cmim w=10u l=10u
XRFA   a0    a1    VSS rppd w=0.5u l=190u    ; 100k, 15 ns with the coupling cap
XNA1   a1    a0    VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPA1   a1    a0    VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u
XNA2   a2    a1    VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPA2   a2    a1    VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u

XCB    out2n b0        cap_cmim w=10u l=10u
XRFB   b0    b1    VSS rppd w=0.5u l=190u
XNB1   b1    b0    VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPB1   b1    b0    VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u
XNB2   b2    b1    VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPB2   b2    b1    VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* The last stage is thick oxide on VCC and shifts the 1.2 V drive up to the rail.
XNA3   a3    a2    VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u
XPA3   a3    a2    VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4 as=1.7p ad=1.5p ps=12u pd=10u
XNA4   a4    a3    VSS VSS sg13_hv_nmos w=24u  l=0.45u ng=12 as=4.9p ad=4.6p ps=34u pd=32u
XPA4   a4    a3    VCC VCC sg13_hv_pmos w=40u  l=0.45u ng=16 as=8.1p ad=7.6p ps=52u pd=49u
XRSA   a4    SWG   VSS rppd w=2u   l=1.5u     ; sets the gate edge with about 90 fF of gate

XNB3   b3    b2    VSS VSS sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u
XPB3   b3    b2    VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=4 as=1.7p ad=1.5p ps=12u pd=10u
XNB4   b4    b3    VSS VSS sg13_hv_nmos w=24u  l=0.45u ng=12 as=4.9p ad=4.6p ps=34u pd=32u
XPB4   b4    b3    VCC VCC sg13_hv_pmos w=40u  l=0.45u ng=16 as=8.1p ad=7.6p ps=52u pd=49u
XRSB   b4    SWGB  VSS rppd w=2u   l=1.5u

* ----------------------------------------------------------------------------
* QCK buffer on VDD
* ----------------------------------------------------------------------------
XNQ3   q3    a2    VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQ3   q3    a2    VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XNQ4   QCK   q3    VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XPQ4   QCK   q3    VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=2 as=1.0p ad=0.76p ps=6.0u pd=4.4u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSWG  SWG   VSS 10f
CWSWGB SWGB  VSS 10f
CWQCK  QCK   VSS 5f

.ends quench_limiter
