* =============================================================================
* injection_balun.sp  --  RF input cascode and active balun into the tank
* =============================================================================

.subckt injection_balun RFIN TP TN VCC VSS

* input termination and coupling
XRT   RFIN VSS  VSS rppd     w=6u   l=1u
XCC   RFIN BI       cap_cmim w=12u  l=12u

* replica bias, 0.1 mA
XRR1  VCC  VBB  VSS rppd     w=0.5u l=8.1u
XQR   VBB  VBB  ER  VSS npn13G2 Nx=1
XRR2  ER   VSS  VSS rppd     w=0.5u l=5.25u
XCBB  VBB  VSS      cap_cmim w=12u  l=12u

* base feeds
XRBI  VBB  BI   VSS rppd     w=0.5u l=7.5u
XRBR  VBB  BR   VSS rppd     w=0.5u l=7.5u
XCBR  BR   VSS      cap_cmim w=12u  l=12u

* common-emitter pair and its tail
XQI   CI   BI   EB  VSS npn13G2 Nx=2
XQR2  CR   BR   EB  VSS npn13G2 Nx=2
XRT2  EB   VSS  VSS rppd     w=2u   l=1.7u

* common-gate cascodes, gates at VCC
XMCI  TN   VCC  CI  VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
XMCR  TP   VCC  CR  VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u

* estimated wire loads
XWBI  BI   VSS cparasitic c=2f
XWCI  CI   VSS cparasitic c=2f
XWCR  CR   VSS cparasitic c=2f
XWEB  EB   VSS cparasitic c=2f

.ends injection_balun
