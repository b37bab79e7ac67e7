* ============================================================================
* comparator.sp   follower-input StrongARM with NAND hold latch
* ============================================================================

.subckt comparator INP INN STB DEC VCC VDD VSS

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------
* The followers keep their own wells on their sources, so the hold capacitors
* see mostly bootstrapped gate and their charge stays put through a decision.
XMBIAS  pbias pbias VDD   VDD   sg13_lv_pmos  w=2u   l=1u    ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XRBIAS  pbias VSS   VSS   rppd          w=0.5u l=62u
XMSRCP  shp   pbias VDD   VDD   sg13_lv_pmos  w=4u   l=1u    ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMSRCN  shn   pbias VDD   VDD   sg13_lv_pmos  w=4u   l=1u    ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* 16 x 0.5 um each for about 1.1 mV sigma across the pair
XMFOLP  VSS   INP   shp   shp   sg13_lv_pmos  w=16u  l=0.5u  ng=4
+       as=2.72p  ad=2.72p  ps=21.4u  pd=21.4u
XMFOLN  VSS   INN   shn   shn   sg13_lv_pmos  w=16u  l=0.5u  ng=4
+       as=2.72p  ad=2.72p  ps=21.4u  pd=21.4u

* ----------------------------------------------------------------------------
* Latch, evaluates while STB is high
* ----------------------------------------------------------------------------
XMTAIL  tail  STB   VSS   VSS   sg13_lv_nmos  w=8u   l=0.13u ng=2
+       as=1.53p  ad=1.02p  ps=8.04u  pd=4.68u
XMINP   xp    shp   tail  VSS   sg13_lv_nmos  w=16u  l=0.3u  ng=4
+       as=2.72p  ad=2.04p  ps=18.7u  pd=13.4u
XMINN   xn    shn   tail  VSS   sg13_lv_nmos  w=16u  l=0.3u  ng=4
+       as=2.72p  ad=2.04p  ps=18.7u  pd=13.4u

* outp falls when INP is above INN
XMLNP   outp  outn  xp    VSS   sg13_lv_nmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMLNN   outn  outp  xn    VSS   sg13_lv_nmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMLPP   outp  outn  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u
XMLPN   outn  outp  VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=2
+       as=1.02p  ad=0.68p  ps=6.04u  pd=4.68u

* reset, every internal node to VDD while STB is low
XMRSOP  outp  STB   VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRSON  outn  STB   VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRSXP  xp    STB   VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMRSXN  xn    STB   VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* DEC = nand(outp, decb), decb = nand(outn, DEC). Weak pull-ups put the trip
* point below the common dip of both latch outputs, and the latch output
* drives the nMOS next to VSS, so its load does not depend on the held state.
XMDN1   dx    outp  VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDN2   DEC   decb  dx    VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMDP1   DEC   outp  VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMDP2   DEC   decb  VDD   VDD   sg13_lv_pmos  w=0.5u l=0.13u ng=1
+       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMBN1   bx    outn  VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMBN2   decb  DEC   bx    VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1
+       as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMBP1   decb  outn  VDD   VDD   sg13_lv_pmos  w=1u   l=0.13u ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMBP2   decb  DEC   VDD   VDD   sg13_lv_pmos  w=0.5u l=0.13u ng=1
+       as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSHP   shp   VSS  2f
CWSHN   shn   VSS  2f
CWOUTP  outp  VSS  1f
CWOUTN  outn  VSS  1f
CWDEC   DEC   VSS  2f

.ends comparator
