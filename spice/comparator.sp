* ============================================================================
* comparator.sp   double-tail latch comparator with SR hold
* ============================================================================
.subckt comparator INP INN STRB DEC VDD VSS

* ----------------------------------------------------------------------------
* Strobe receiver
* ----------------------------------------------------------------------------
* STRB swings on VCC, so only a thick-oxide gate sees it. The pull-up is always
* on and loses to the thick nMOS while STRB is high, so strbb starts to rise as
* soon as STRB falls through the hv threshold.
XNS1   strbb  STRB   VSS    VSS sg13_hv_nmos w=3u     l=0.45u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XPS1   strbb  VSS    VDD    VDD sg13_lv_pmos w=0.8u   l=0.13u  ng=1  as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u

* clock buffers
XNC1   clk    strbb  VSS    VSS sg13_lv_nmos w=2u     l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XPC1   clk    strbb  VDD    VDD sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XNC2   clkb   clk    VSS    VSS sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPC2   clkb   clk    VDD    VDD sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* First stage, integrates while clk is low
* ----------------------------------------------------------------------------
XMT1   tail1  clk    VDD    VDD sg13_lv_pmos w=8u     l=0.13u  ng=4  as=1.7p   ad=1.36p  ps=11.4u  pd=9.4u
XMIP   dp     INP    tail1  VDD sg13_lv_pmos w=12u    l=0.3u   ng=6  as=2.38p  ad=2.04p  ps=16.8u  pd=14.0u ; 3.6 um2 each, 1.6 mV sigma for the pair
XMIN   dn     INN    tail1  VDD sg13_lv_pmos w=12u    l=0.3u   ng=6  as=2.38p  ad=2.04p  ps=16.8u  pd=14.0u
XMRP   dp     clk    VSS    VSS sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRN   dn     clk    VSS    VSS sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Second stage, latches once dp and dn pass the nMOS threshold
* ----------------------------------------------------------------------------
* The side whose first-stage node rises more slowly discharges its output more
* slowly, so outp stays high when INP is above INN. Stage 1 holds dp and dn at
* ground through reset, so this stage needs no clocked tail of its own.
XMIP2  xp     dp     VSS    VSS sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMIN2  xn     dn     VSS    VSS sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLNP  outp   outn   xp     VSS sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLNN  outn   outp   xn     VSS sg13_lv_nmos w=3u     l=0.13u  ng=1  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLPP  outp   outn   VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMLPN  outn   outp   VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XMSP   outp   clkb   VDD    VDD sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN   outn   clkb   VDD    VDD sg13_lv_pmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* SR hold
* ----------------------------------------------------------------------------
* Each latch output drives one inverter only. A gate of the latch itself would
* load outp and outn by the held state and favour the last decision.
XNIP   set    outn   VSS    VSS sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XPIP   set    outn   VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XNIN   reset  outp   VSS    VSS sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XPIN   reset  outp   VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* set and reset pull the latch over directly, so no stacked pull-up sits in the path
XNSS   qb     set    VSS    VSS sg13_lv_nmos w=3u     l=0.13u  ng=2  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XNSR   q      reset  VSS    VSS sg13_lv_nmos w=3u     l=0.13u  ng=2  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XNKA   q      qb     VSS    VSS sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XPKA   q      qb     VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
XNKB   qb     q      VSS    VSS sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XPKB   qb     q      VDD    VDD sg13_lv_pmos w=1.5u   l=0.13u  ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u

* output
XND    DEC    qb     VSS    VSS sg13_lv_nmos w=1u     l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XPD    DEC    qb     VDD    VDD sg13_lv_pmos w=2u     l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWCLK  clk    VSS 3f
CWCLKB clkb   VSS 2f
CWDP   dp     VSS 1f
CWDN   dn     VSS 1f
CWOUTP outp   VSS 1f
CWOUTN outn   VSS 1f

.ends comparator
