* ============================================================================
* envelope_detector.sp   tracking HBT detector and replica, sampled
* ============================================================================

.subckt envelope_detector OUTP OUTN VREF SMP SMPB VDET VREP VCC VDD VSS

* ----------------------------------------------------------------------------
* Bias rail
* ----------------------------------------------------------------------------
* TOP is a Vbe multiplier (about 1.6 Vbe) fed from VCC, so the detector
* emitters sit between 0.33 and 0.39 V at every corner and the nMOS sample
* switches keep their drive. A divider from VCC moved them by 150 mV.
XRTOP   VCC   TOP   VSS  rppd  w=1u  l=4.8u
XQSH    TOP   MULT  VSS  VSS  npn13G2  Nx=1
XRM1    TOP   MULT  VSS  rppd  w=1u  l=91u
XRM2    MULT  VSS   VSS  rppd  w=1u  l=154u

* ----------------------------------------------------------------------------
* Base bias dividers
* ----------------------------------------------------------------------------
* REFP and REFN are identical dividers whose lower legs end on VREF and on
* VSS, so they differ by 0.6*Gr/(Ga+Gr) (Vos) whatever TOP is. BIAS is both
* in parallel, so it sits at their mean and drops under the two detector
* bases exactly as REFP or REFN drops under one replica base.
XRAP    TOP   REFP  VSS  rppd  w=1u  l=28.6u
XRRP    REFP  VREF  VSS  rppd  w=1u  l=170.6u
XRAN    TOP   REFN  VSS  rppd  w=1u  l=28.6u
XRRN    REFN  VSS   VSS  rppd  w=1u  l=170.6u
XRAM1   TOP   BIAS  VSS  rppd  w=1u  l=28.6u
XRRM1   BIAS  VREF  VSS  rppd  w=1u  l=170.6u
XRAM2   TOP   BIAS  VSS  rppd  w=1u  l=28.6u
XRRM2   BIAS  VSS   VSS  rppd  w=1u  l=170.6u

* bias filters
XCBT    TOP   VSS  cap_cmim  w=8u  l=8u
XCBP    REFP  VSS  cap_cmim  w=8u  l=8u
XCBN    REFN  VSS  cap_cmim  w=8u  l=8u
XCBM    BIAS  VSS  cap_cmim  w=8u  l=8u

* ----------------------------------------------------------------------------
* Detector pair
* ----------------------------------------------------------------------------
* 450 fF coupling keeps the loss to the bases near 0.4 dB against about
* 20 fF of base capacitance, since every dB lost here takes slope.
XCCP    OUTP  BASEP  cap_cmim  w=17.3u  l=17.3u
XCCN    OUTN  BASEN  cap_cmim  w=17.3u  l=17.3u
XRDP    BIAS  BASEP  VSS  rppd  w=1u  l=7.4u
XRDN    BIAS  BASEN  VSS  rppd  w=1u  l=7.4u

XQDP1   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP2   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP3   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDP4   VCC  BASEP  DETECT  VSS  npn13G2  Nx=1
XQDN1   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN2   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN3   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1
XQDN4   VCC  BASEN  DETECT  VSS  npn13G2  Nx=1

* 2 kohm sinks 200 uA at the 0.4 V rest level
XRSD    DETECT  VSS  VSS  rppd  w=1u  l=7.4u

* ----------------------------------------------------------------------------
* Replica pair
* ----------------------------------------------------------------------------
XRRPB   REFP  REPB  VSS  rppd  w=1u  l=7.4u
XRRNB   REFN  RENB  VSS  rppd  w=1u  l=7.4u

XQRP1   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP2   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP3   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRP4   VCC  REPB  REPLICA  VSS  npn13G2  Nx=1
XQRN1   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN2   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN3   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1
XQRN4   VCC  RENB  REPLICA  VSS  npn13G2  Nx=1

XRSR    REPLICA  VSS  VSS  rppd  w=1u  l=7.4u

* ----------------------------------------------------------------------------
* Sample switches and hold
* ----------------------------------------------------------------------------
* Each held node is the comparator input (about 42 fF) with no capacitor of
* its own. The switches have no MOS dummies, because a dummy's length
* mismatch nearly doubled the spread of the held difference. The 2 um MIM caps from
* SMPB return most of the hold step instead (held level 0.31 to 0.36 V).
* The gate resistors slow and delay the switch edge by about 10 ps, which
* centres the flat part of the held reading on the nominal SMP fall.
* VDD is not used inside the block.
XRGS    SMP      GATE   VSS  rppd  w=2u  l=1.6u
XRGSB   SMPB     GATEB  VSS  rppd  w=1u  l=2.4u

XMSDN   DETECT   GATE  VDET  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=1
+       as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u
XCKD    GATEB    VDET  cap_cmim  w=2u  l=2u

XMSRN   REPLICA  GATE  VREP  VSS  sg13_lv_nmos  w=12u  l=0.13u  ng=1
+       as=4.08p  ad=4.08p  ps=24.68u  pd=24.68u
XCKR    GATEB    VREP  cap_cmim  w=2u  l=2u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWCP    OUTP     VSS  3f
CWCN    OUTN     VSS  3f
CWBP    BASEP    VSS  2f
CWBN    BASEN    VSS  2f
CWDT    DETECT   VSS  3f
CWRP    REPLICA  VSS  3f
CWTOP   TOP      VSS  2f
CWVD    VDET     VSS  1f
CWVR    VREP     VSS  1f

.ends envelope_detector
