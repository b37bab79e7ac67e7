* ============================================================================
* comparator.sp   folded-cascode preamplifier, strobed latch and hold
* ============================================================================

.subckt comparator INP INN STB DEC VCC VDD VSS

* ----------------------------------------------------------------------------
* Cascode base bias
* ----------------------------------------------------------------------------
* Self-heating is off in every npn13G2 here (selft=0). With the thermal nodes
* the bench's operating point failed to converge at some common modes, and
* no device dissipates more than about 0.1 mW.
XRBIAS   VCC     vbase    VSS  rppd      w=0.5u  l=31.5u
XQBIAS   vbase   vbase    vdrop  VSS  npn13G2  Nx=1 selft=0
XRDROP   vdrop   VSS      VSS  rppd      w=0.5u  l=38u
XCBIAS   vbase   VSS      cap_cmim       w=6u    l=6u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* The held nodes see only the static pair. The npn cascodes keep the latch
* swing off the pair's drains, which holds the kick on the held difference to
* about 20 uV.
XRTAIL   VCC     tail     VSS  rppd      w=1u    l=9.7u
* 8 um2 a side for about 1 mV sigma across the pair
XMINP    foldp   INP      tail tail sg13_lv_pmos w=32u l=0.25u ng=8
+        as=5.78p ad=4.08p ps=10.9u pd=2.04u
XMINN    foldn   INN      tail tail sg13_lv_pmos w=32u l=0.25u ng=8
+        as=5.78p ad=4.08p ps=10.9u pd=2.04u

XRSINKP  foldp   VSS      VSS  rppd      w=2u    l=15.1u
XRSINKN  foldn   VSS      VSS  rppd      w=2u    l=15.1u
XQCASP   gainp   vbase    foldp  VSS  npn13G2  Nx=1 selft=0
XQCASN   gainn   vbase    foldn  VSS  npn13G2  Nx=1 selft=0
XRLOADP  VCC     gainp    VSS  rppd      w=2u    l=45.9u
XRLOADN  VCC     gainn    VSS  rppd      w=2u    l=45.9u

* level shift
* The followers' collectors are on VDD. On VCC a follower cut off by a
* saturated preamplifier saw its emitter kicked to -0.15 V by the latch, and
* 1.73 V across it at ff_cold.
XQSHIFTP VDD     gainp    shiftp VSS  npn13G2  Nx=1 selft=0
XQSHIFTN VDD     gainn    shiftn VSS  npn13G2  Nx=1 selft=0
XRSHIFTP shiftp  VSS      VSS  rppd      w=0.5u  l=19u
XRSHIFTN shiftn  VSS      VSS  rppd      w=0.5u  l=19u

* ----------------------------------------------------------------------------
* Latch, reset low while STB is low
* ----------------------------------------------------------------------------
* outp rises when INP is above INN. The pull-up pair is wide so that the
* resistor-fed top stays near 1.3 V at ff_cold with a 20 mV input.
XRTOP    VCC     top      VSS  rppd      w=2u    l=3.5u
XMPULP   outp    shiftp   top  top  sg13_lv_pmos w=8u l=0.13u ng=4
+        as=1.87p ad=1.02p ps=5.87u pd=1.02u
XMPULN   outn    shiftn   top  top  sg13_lv_pmos w=8u l=0.13u ng=4
+        as=1.87p ad=1.02p ps=5.87u pd=1.02u

XMCROSP  outp    outn     VSS  VSS  sg13_lv_nmos w=4u l=0.13u ng=2
+        as=1.36p ad=0.51p ps=5.36u pd=0.51u
XMCROSN  outn    outp     VSS  VSS  sg13_lv_nmos w=4u l=0.13u ng=2
+        as=1.36p ad=0.51p ps=5.36u pd=0.51u

* Each reset device sinks the whole pull-up current, so it is sized to hold
* both outputs below 0.15 V. A weaker reset left the cross pair half on and
* the latch repeated its last decision.
XMRESP   outp    reset    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=2
+        as=1.02p ad=0.383p ps=4.36u pd=0.51u
XMRESN   outn    reset    VSS  VSS  sg13_lv_nmos w=3u l=0.13u ng=2
+        as=1.02p ad=0.383p ps=4.36u pd=0.51u

* strobe inverter
* A saturated npn gives the inverted strobe without two more MOS. A larger
* speed-up capacitor stopped the transient at the falling edge at ss_hot.
XRSTB    STB     resetb   VSS  rppd      w=0.5u  l=4.5u
XCSTB    STB     resetb   cap_cmim       w=3u    l=3u
XQSTB    reset   resetb   VSS    VSS  npn13G2  Nx=1 selft=0
XRRESET  VDD     reset    VSS  rppd      w=0.5u  l=15.1u

* ----------------------------------------------------------------------------
* Hold latch
* ----------------------------------------------------------------------------
* The outputs rise from the reset level, so nMOS set devices are off for the
* whole reset and DEC holds until the next decision.
XMSETP   decb    outp     VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSETN   DEC     outn     VSS  VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
+        as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMHOLDP  DEC     decb     VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMHOLDN  decb    DEC      VDD  VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1
+        as=0.51p ad=0.51p ps=3.68u pd=3.68u

* about 100 kohm keepers for the low side
XRKEEPP  DEC     VSS      VSS  rhigh     w=0.5u  l=36u
XRKEEPN  decb    VSS      VSS  rhigh     w=0.5u  l=36u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWGAINP  gainp   VSS  2f
CWGAINN  gainn   VSS  2f
CWOUTP   outp    VSS  1f
CWOUTN   outn    VSS  1f
CWDEC    DEC     VSS  2f

.ends comparator
