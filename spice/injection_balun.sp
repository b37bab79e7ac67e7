* =============================================================================
* injection_balun.sp  --  RF input balun and cascodes into the tank
* =============================================================================

.subckt injection_balun RFIN TP TN VCC VSS

* -----------------------------------------------------------------------------
* Input
* -----------------------------------------------------------------------------
* The common-base emitter terminates RFIN, so no resistor takes half the
* input power. XRT only holds the pad at ground for DC.
XRT   RFIN VSS  VSS rppd     w=0.5u l=10u
XCCE  RFIN EI       cap_cmim w=12u  l=12u
XCCB  RFIN BI       cap_cmim w=12u  l=12u

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* replica at 0.2 mA over 0.15 V; both input devices hang from its base level
XRR1  VCC  VBB  VSS rppd     w=0.5u l=4.79u
XQR   VBB  VBB  ER  VSS npn13G2 Nx=1
XRR2  ER   VSS  VSS rppd     w=0.5u l=1.19u
XCBB  VBB  VSS      cap_cmim w=12u  l=12u
XRBI  VBB  BI   VSS rppd     w=0.5u l=7.5u

* -----------------------------------------------------------------------------
* Balun
* -----------------------------------------------------------------------------
* Common base into TN at 0.45 mA, about 1/gm = 55 ohm against the source.
XQB   CB   VBB  EI  VSS npn13G2 Nx=1
XRE   EI   VSS  VSS rppd     w=1u   l=0.8u

* Common emitter into TP at 1.4 mA, in antiphase with the common base. The
* 0.4 pF across the emitter resistor keeps the 60 GHz degeneration small.
XQI   CI   BI   EE  VSS npn13G2 Nx=2
XREE  EE   VSS  VSS rppd     w=4u   l=0.75u
XCE1  EE   VSS      cap_cmim w=14u  l=14u
XCE2  EE   VSS      cap_cmim w=14u  l=14u

* Common gates at VCC. The bulk sits at VSS, so the threshold rises about
* 0.2 V at the source level. 16 um keeps the busier source near 0.56 V at
* ss_cold, 0.4 V under the npn base. Both are the same size so TP and TN see
* the same drain capacitance, because any imbalance turns the common-mode
* edges of the tail and the damper into a differential kick.
XMCI  TP   VCC  CI  VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u
XMCB  TN   VCC  CB  VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24e-12 ad=3.04e-12 ps=26.12u pd=17.52u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* From the extraction of the drawn core at tt, rounded. The common gates'
* drain and source straps couple each tank side to its own cascode node.
XWTPCI TP   CI   cparasitic c=5.7f
XWTNCB TN   CB   cparasitic c=5.8f
XWCICB CI   CB   cparasitic c=4.0f
XWCI   CI   VSS  cparasitic c=3.4f
XWCB   CB   VSS  cparasitic c=3.7f
XWCIVB CI   VBB  cparasitic c=2.3f
XWCBEI CB   EI   cparasitic c=1.5f
XWBI   BI   VSS  cparasitic c=5.1f
XWBIVB BI   VBB  cparasitic c=2.3f
XWBIEE BI   EE   cparasitic c=1.4f
XWEI   EI   VSS  cparasitic c=5.0f
XWEE   EE   VSS  cparasitic c=14.4f
XWVBB  VBB  VSS  cparasitic c=7.6f
XWIN   RFIN VSS  cparasitic c=9.9f
XWINBI RFIN BI   cparasitic c=1.5f
XWINEI RFIN EI   cparasitic c=1.2f

.ends injection_balun
