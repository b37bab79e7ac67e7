* ============================================================================
* comparator.sp   level-shifted StrongARM latch with SR hold
* ============================================================================

.subckt comparator INP INN STRB STRBB DEC VCC VDD VSS

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* pMOS followers lift the 0.35 to 0.6 V detector level by about 0.5 V, so an
* nMOS latch with its full gate drive can resolve within the quench half
* period. They run from VCC: from VDD their current sources ran out of
* headroom once the detector peaked near 0.6 V. 16 x 0.5 um each gives 0.8 mV
* sigma for the pair.
XMBIAS  pbias pbias VCC   VCC   sg13_lv_pmos  w=4u   l=0.5u  ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XRBIAS  pbias VSS   VSS   rppd          w=0.5u l=26u
XMSRCP  shp   pbias VCC   VCC   sg13_lv_pmos  w=4u   l=0.5u  ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSRCN  shn   pbias VCC   VCC   sg13_lv_pmos  w=4u   l=0.5u  ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMFOLP  VSS   INP   shp   shp   sg13_lv_pmos  w=16u  l=0.5u  ng=4
+       as=2.72p  ad=2.72p  ps=21.4u  pd=21.4u
XMFOLN  VSS   INN   shn   shn   sg13_lv_pmos  w=16u  l=0.5u  ng=4
+       as=2.72p  ad=2.72p  ps=21.4u  pd=21.4u

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* STRB and STRBB are the two switch-gate nodes, 0 V to VCC, so they reach
* only thick-oxide gates. They pull down the two sides of a thin-oxide latch
* on VDD: STRB high (quench) sets evaluation, STRBB high (on-phase) sets
* precharge. While both are high at the crossings the side already pulled
* low stays low, so the gates need not be complementary.
XMSETA  evn   STRB  VSS   VSS   sg13_hv_nmos  w=6u   l=0.45u ng=2
+       as=1.62p  ad=1.08p  ps=9.24u  pd=6.72u
XMSETB  evp   STRBB VSS   VSS   sg13_hv_nmos  w=6u   l=0.45u ng=2
+       as=1.62p  ad=1.08p  ps=9.24u  pd=6.72u
XMLDA   evn   evp   VDD   VDD   sg13_lv_pmos  w=0.5u l=0.13u ng=1
+       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMLDB   evp   evn   VDD   VDD   sg13_lv_pmos  w=0.5u l=0.13u ng=1
+       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* clock buffer, pre high while evaluating
* It is taken from evn, which the thick-oxide device pulls down, because evp
* rises only through the weak latch load.
XMCK1N  prea  evn   VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMCK1P  prea  evn   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMCK2N  preb  prea  VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMCK2P  preb  prea  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMCK3N  pre   preb  VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u ng=2
+       as=1.53p  ad=1.02p  ps=8.04u  pd=4.68u
XMCK3P  pre   preb  VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u ng=4
+       as=2.04p  ad=2.04p  ps=14.0u  pd=14.0u

* ----------------------------------------------------------------------------
* Latch, evaluates while pre is high
* ----------------------------------------------------------------------------
XMTAIL  tail  pre   VSS   VSS   sg13_lv_nmos  w=16u  l=0.13u ng=4
+       as=2.72p  ad=2.04p  ps=18.7u  pd=13.4u
XMINP   xp    shp   tail  VSS   sg13_lv_nmos  w=16u  l=0.13u ng=4
+       as=2.72p  ad=2.04p  ps=18.7u  pd=13.4u
XMINN   xn    shn   tail  VSS   sg13_lv_nmos  w=16u  l=0.13u ng=4
+       as=2.72p  ad=2.04p  ps=18.7u  pd=13.4u

* outp falls when INP is above INN
XMLNP   outp  outn  xp    VSS   sg13_lv_nmos  w=3u   l=0.13u ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLNN   outn  outp  xn    VSS   sg13_lv_nmos  w=3u   l=0.13u ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLPP   outp  outn  VDD   VDD   sg13_lv_pmos  w=3u   l=0.13u ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XMLPN   outn  outp  VDD   VDD   sg13_lv_pmos  w=3u   l=0.13u ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* precharge
XMPCOP  outp  pre   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMPCON  outn  pre   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMPCXP  xp    pre   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMPCXN  xn    pre   VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* SR hold
* ----------------------------------------------------------------------------
* Each latch output drives one equal inverter, so its load does not depend on
* the held state. The inverters trip near 0.4 V, below the common dip that
* both outputs make before they part, so only the winner sets the hold latch.
XMSPN   setp  outp  VSS   VSS   sg13_lv_nmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMSPP   setp  outp  VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSNN   setn  outn  VSS   VSS   sg13_lv_nmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMSNP   setn  outn  VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* q = nor(setn, qb), qb = nor(setp, q)
XMQP1   q1    setn  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMQP2   q     qb    q1    VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMQN1   q     setn  VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMQN2   q     qb    VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP1   qb1   setp  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMBP2   qb    q     qb1   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMBN1   qb    setp  VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBN2   qb    q     VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* output
XMD1N   decb  q     VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD1P   decb  q     VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMD2N   DEC   decb  VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMD2P   DEC   decb  VDD   VDD   sg13_lv_pmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSHP   shp   VSS  2f
CWSHN   shn   VSS  2f
CWPRE   pre   VSS  3f
CWOUTP  outp  VSS  1f
CWOUTN  outn  VSS  1f

.ends comparator
