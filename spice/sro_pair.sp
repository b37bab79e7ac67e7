* =============================================================================
* sro_pair.sp  --  cross-coupled npn13G2 pair with quench damper
* =============================================================================

.subckt sro_pair TP TN TAIL DMP VCC VSS

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
* One divider sets the bases near 0.86 VCC and the damper channel near 0.23 VCC.
XRB1  VCC  VB   VSS rppd     w=0.5u l=3.85u
XRB2  VB   VDB  VSS rppd     w=0.5u l=18.14u
XRB3  VDB  VSS  VSS rppd     w=0.5u l=6.59u
XCB   VB   VSS      cap_cmim w=10u  l=10u
XCDB  VDB  VSS      cap_cmim w=10u  l=10u

XRBP  VB   BP   VSS rppd     w=0.5u l=3.85u
XRBN  VB   BN   VSS rppd     w=0.5u l=3.85u

* -----------------------------------------------------------------------------
* Pair
* -----------------------------------------------------------------------------
* Feedback ratio Cf/(Cf+Cbe) under 0.5, so the tank swings further before the
* bases compress. At 6.0 um the calibrated receiver compressed 1 dB at -42 dBm
* at ss_cold; 5.4 um costs about 9 dB of gain at code 31 at the slow corners.
XCFP  TN   BP       cap_cmim w=5.4u  l=5.4u
XCFN  TP   BN       cap_cmim w=5.4u  l=5.4u

* tank capacitance, grown with the smaller Cf to hold the tank at 60 GHz; it
* keeps the tank near 170 ohm a side, which bounds the saturated swing at
* ff_cold and code 31
XCX   TP   TN       cap_cmim w=5.75u l=5.75u

* Two npn13G2 a side, not four. Four ran far below peak fT, and at ss_hot
* the tail needed nearly four times the current of tt for 30 dB; with two at
* twice the density it needs under three times.
XQP1  TP   BP   EP1 VSS npn13G2 Nx=1
XQP2  TP   BP   EP2 VSS npn13G2 Nx=1
XQN1  TN   BN   EN1 VSS npn13G2 Nx=1
XQN2  TN   BN   EN2 VSS npn13G2 Nx=1

* Each emitter resistor is split in two equal halves, so the receiver
* benches still read the tail current from the summed drops at EP1 to EN4.
XREP1 EP1  EP3  VSS rppd     w=32u l=0.5u
XREP3 EP3  TAIL VSS rppd     w=32u l=0.5u
XREP2 EP2  EP4  VSS rppd     w=32u l=0.5u
XREP4 EP4  TAIL VSS rppd     w=32u l=0.5u
XREN1 EN1  EN3  VSS rppd     w=32u l=0.5u
XREN3 EN3  TAIL VSS rppd     w=32u l=0.5u
XREN2 EN2  EN4  VSS rppd     w=32u l=0.5u
XREN4 EN4  TAIL VSS rppd     w=32u l=0.5u

* -----------------------------------------------------------------------------
* Quench damper
* -----------------------------------------------------------------------------
* A thin-oxide channel across the tank, AC-coupled so its source and drain sit
* at VDB and a 0 to VDD gate turns it fully on. One finger keeps both ends
* alike, so the channel charge stays common mode. 0.3 pF per side keeps the
* coupling reactance near 9 ohm at 60 GHz.
XCDP  TP   DP       cap_cmim w=14.1u l=14.1u
XCDN  TN   DN       cap_cmim w=14.1u l=14.1u
XRDP  VDB  DP   VSS rppd     w=0.5u  l=20u
XRDN  VDB  DN   VSS rppd     w=0.5u  l=20u
XMDMP DP   DMP  DN  VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04e-12 ad=2.04e-12 ps=12.68u pd=12.68u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* From the extraction of the drawn core at tt, rounded. The couplings between
* the tank, the bases and the damper nodes set the tank frequency and the
* feedback ratio, so they are kept as couplings, not lumped to ground.
XWTP   TP   VSS  cparasitic c=8.8f
XWTN   TN   VSS  cparasitic c=9.2f
XWTT   TP   TN   cparasitic c=4.0f
XWBP   BP   VSS  cparasitic c=5.6f
XWBN   BN   VSS  cparasitic c=4.5f
XWBB   BP   BN   cparasitic c=2.9f
XWTNBP TN   BP   cparasitic c=2.5f
XWTPBN TP   BN   cparasitic c=1.6f
XWTPBP TP   BP   cparasitic c=0.8f
XWTNBN TN   BN   cparasitic c=1.4f
XWDP   DP   VSS  cparasitic c=9.7f
XWDN   DN   VSS  cparasitic c=6.5f
XWDD   DP   DN   cparasitic c=9.9f
XWTPDP TP   DP   cparasitic c=1.5f
XWTNDN TN   DN   cparasitic c=1.7f
XWTNDP TN   DP   cparasitic c=0.8f
XWBNDN BN   DN   cparasitic c=2.4f
XWBPDP BP   DP   cparasitic c=0.7f
XWBNDP BN   DP   cparasitic c=0.8f
XWBPDN BP   DN   cparasitic c=0.6f
XWVB   VB   VSS  cparasitic c=7.6f
XWVDB  VDB  VSS  cparasitic c=6.8f
XWVV   VB   VDB  cparasitic c=2.1f

* emitters and the joints of the resistor halves
XWEP1  EP1  VSS  cparasitic c=6.6f
XWEP2  EP2  VSS  cparasitic c=6.6f
XWEN1  EN1  VSS  cparasitic c=6.6f
XWEN2  EN2  VSS  cparasitic c=6.6f
XWEP13 EP1  EP3  cparasitic c=3.9f
XWEP24 EP2  EP4  cparasitic c=3.9f
XWEN13 EN1  EN3  cparasitic c=3.9f
XWEN24 EN2  EN4  cparasitic c=3.9f
XWEP3  EP3  VSS  cparasitic c=11f
XWEP4  EP4  VSS  cparasitic c=11f
XWEN3  EN3  VSS  cparasitic c=11f
XWEN4  EN4  VSS  cparasitic c=11f
XWEP3T EP3  TAIL cparasitic c=4.1f
XWEP4T EP4  TAIL cparasitic c=4.1f
XWEN3T EN3  TAIL cparasitic c=4.1f
XWEN4T EN4  TAIL cparasitic c=4.1f

.ends sro_pair
