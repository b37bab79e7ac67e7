* =============================================================================
* sro_pair.sp  --  cross-coupled npn13G2 pair with feedback capacitors
* =============================================================================

.subckt sro_pair TP TN TAIL VCC VSS

* base bias, VCC - 0.2 V
XRB1  VCC  VB   VSS rppd     w=0.5u l=3.85u
XRB2  VB   VSS  VSS rppd     w=0.5u l=25u
XCB   VB   VSS      cap_cmim w=10u  l=10u

* base feeds
XRBP  VB   BP   VSS rppd     w=0.5u l=3.85u
XRBN  VB   BN   VSS rppd     w=0.5u l=3.85u

* feedback capacitors, opposite collector to base
XCFP  TN   BP       cap_cmim w=8.8u l=8.8u
XCFN  TP   BN       cap_cmim w=8.8u l=8.8u

* tank capacitance; it sets the low tank impedance that bounds the saturated swing
XCX   TP   TN       cap_cmim w=9u   l=9u

* pair, four instances per side
XQP1  TP   BP   EP1 VSS npn13G2 Nx=3
XQP2  TP   BP   EP2 VSS npn13G2 Nx=3
XQP3  TP   BP   EP3 VSS npn13G2 Nx=3
XQP4  TP   BP   EP4 VSS npn13G2 Nx=3
XQN1  TN   BN   EN1 VSS npn13G2 Nx=3
XQN2  TN   BN   EN2 VSS npn13G2 Nx=3
XQN3  TN   BN   EN3 VSS npn13G2 Nx=3
XQN4  TN   BN   EN4 VSS npn13G2 Nx=3

* emitter degeneration
XREP1 EP1  TAIL VSS rppd     w=8u l=0.5u
XREP2 EP2  TAIL VSS rppd     w=8u l=0.5u
XREP3 EP3  TAIL VSS rppd     w=8u l=0.5u
XREP4 EP4  TAIL VSS rppd     w=8u l=0.5u
XREN1 EN1  TAIL VSS rppd     w=8u l=0.5u
XREN2 EN2  TAIL VSS rppd     w=8u l=0.5u
XREN3 EN3  TAIL VSS rppd     w=8u l=0.5u
XREN4 EN4  TAIL VSS rppd     w=8u l=0.5u

* estimated wire loads
XWTP  TP   VSS cparasitic c=4f
XWTN  TN   VSS cparasitic c=4f
XWBP  BP   VSS cparasitic c=2f
XWBN  BN   VSS cparasitic c=2f
XWT   TAIL VSS cparasitic c=4f

.ends sro_pair
