* ============================================================================
* envelope_detector.sp   tracking HBT envelope detector and replica
* ============================================================================

.subckt envelope_detector OUTP OUTN VREF VDET VREP VCC VSS

* ----------------------------------------------------------------------------
* Base bias dividers
* ----------------------------------------------------------------------------
* REFP and REFN are two identical dividers, one with its VREF leg on VREF and
* one with it on VSS, so they differ by 0.6*Gr/G (Vos) whatever VCC is.
* BIAS is both dividers in parallel, built from the same units, so it sits at
* their mean and drops as much under the detector's two base currents as the
* replica mean does under its own. The VREF legs set Vos to 70.9 mV, which
* puts VREP on the VDET peak of a 100 mV burst at OUTP-OUTN.
XRAP    VCC   REFP  VSS  rppd  w=2u    l=19.38u
XRBP    REFP  VSS   VSS  rppd  w=2u    l=172.94u
XRRP    REFP  VREF  VSS  rppd  w=2u    l=130.2u
XRAN    VCC   REFN  VSS  rppd  w=2u    l=19.38u
XRBN    REFN  VSS   VSS  rppd  w=2u    l=172.94u
XRRN    REFN  VSS   VSS  rppd  w=2u    l=130.2u
XRAM1   VCC   BIAS  VSS  rppd  w=2u    l=19.38u
XRAM2   VCC   BIAS  VSS  rppd  w=2u    l=19.38u
XRBM1   BIAS  VSS   VSS  rppd  w=2u    l=172.94u
XRBM2   BIAS  VSS   VSS  rppd  w=2u    l=172.94u
XRRM1   BIAS  VREF  VSS  rppd  w=2u    l=130.2u
XRRM2   BIAS  VSS   VSS  rppd  w=2u    l=130.2u

* The divider units are 2 um wide: at 0.5 um the bases and their 450 fF
* coupling capacitors charged through BIAS in about 9 ns after power-up.

* bias filters
XCBP    REFP  VSS  cap_cmim  w=8u  l=8u
XCBN    REFN  VSS  cap_cmim  w=8u  l=8u
XCBM    BIAS  VSS  cap_cmim  w=8u  l=8u

* ----------------------------------------------------------------------------
* Detector pair
* ----------------------------------------------------------------------------
* 450 fF coupling keeps the loss to the bases near 0.4 dB against about 20 fF
* of base capacitance, since every dB lost here takes slope from the target.
XCCP    OUTP  BASEP  cap_cmim  w=17.3u  l=17.3u
XCCN    OUTN  BASEN  cap_cmim  w=17.3u  l=17.3u
XRDP    BIAS  BASEP  VSS  rppd  w=0.5u  l=9.46u
XRDN    BIAS  BASEN  VSS  rppd  w=0.5u  l=9.46u

XQDP1   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP2   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP3   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP4   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDN1   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN2   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN3   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN4   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------
XRRPB   REFP  REPB  VSS  rppd  w=0.5u  l=9.46u
XRRNB   REFN  RENB  VSS  rppd  w=0.5u  l=9.46u

XQRP1   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP2   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP3   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP4   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRN1   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN2   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN3   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN4   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* 40 uA reference mirrored 1:5 into each pair. 200 uA sets the tracking time
* constant near 8 ps against about 60 fF on the joint emitters.
XRREF   VCC   GATE  VSS  rppd  w=0.5u  l=50.3u
XMREF   GATE  GATE    VSS  VSS  sg13_lv_nmos  w=4u   l=0.5u  ng=1
+       as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMDET   DETECT  GATE  VSS  VSS  sg13_lv_nmos  w=20u  l=0.5u  ng=4
+       as=5.1p   ad=3.4p   ps=32u    pd=21.4u
XMREP   REPLICA GATE  VSS  VSS  sg13_lv_nmos  w=20u  l=0.5u  ng=4
+       as=5.1p   ad=3.4p   ps=32u    pd=21.4u

* ----------------------------------------------------------------------------
* Ripple filters
* ----------------------------------------------------------------------------
* 300 ohm into about 20 fF leaves roughly 1.4 mV pk-pk of 120 GHz ripple on
* VDET for about 6 ps of lag. The replica copies it to keep the loads equal.
XRFD    DETECT   VDET  VSS  rppd  w=1u  l=0.89u
XCFD    VDET     VSS   cap_cmim  w=2.6u  l=2.6u
XRFR    REPLICA  VREP  VSS  rppd  w=1u  l=0.89u
XCFR    VREP     VSS   cap_cmim  w=2.6u  l=2.6u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWCP    OUTP     VSS  3f
CWCN    OUTN     VSS  3f
CWBP    BASEP    VSS  2f
CWBN    BASEN    VSS  2f
CWDT    DETECT   VSS  3f
CWRP    REPLICA  VSS  3f
CWVD    VDET     VSS  1f
CWVR    VREP     VSS  1f

.ends envelope_detector
