* ============================================================================
* quench_limiter.sp   quench clock limiter, switch driver and QCK
* ============================================================================
.subckt quench_limiter QCKP QCKN SWG SWGB QCK VCC VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* tail reference
XRREF  VCC   nref  VSS rppd w=1u l=69u ; 18 k, about 55 uA into the unit
XMREF  nref  nref  VSS   VSS sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tail unit, short L so nref settles in about 1 ns

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The bases are biased from the first stage's common resistor, a quiet node,
* so no divider has to charge the coupling caps after power-up.
XCINP  QCKP  inp         cap_cmim w=8u l=8u ; 0.1 pF, small so the bases charge within a few ns
XCINN  QCKN  inn         cap_cmim w=8u l=8u
XRINP  inp   top0  VSS rppd w=1u l=19u ; 5 k from top0, 0.5 ns with the coupling cap
XRINN  inn   top1  VSS rppd w=1u l=19u ; to top1, so the input sees the offset across XROFS

* ----------------------------------------------------------------------------
* First limiting stage
* ----------------------------------------------------------------------------
XRCM1  VCC   top0  VSS rppd w=2u l=3.35u ; sets the base level near 1.3 V
XROFS  top0  top1  VSS rppd w=2u l=0.95u ; about 35 mV input offset, stretches the on command
XRL1P  top1  o1p   VSS rppd w=1u l=5u ; 0.3 V swing at 4 units
XRL1N  top1  o1n   VSS rppd w=1u l=5u
XQ1P   o1n   inp   e1    VSS npn13G2 Nx=1
XQ1N   o1p   inn   e1    VSS npn13G2 Nx=1
XMT1   e1    nref  VSS   VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; 4 units, about 220 uA

* ----------------------------------------------------------------------------
* Second limiting stage
* ----------------------------------------------------------------------------
XRCM2  VCC   top2  VSS rppd w=2u l=14.6u ; drops the outputs to about 0.95 V for the nMOS pair
XRL2P  top2  o2p   VSS rppd w=1u l=4.1u ; 0.25 V swing at 4 units
XRL2N  top2  o2n   VSS rppd w=1u l=4.1u
XQ2P   o2n   o1p   e2    VSS npn13G2 Nx=1
XQ2N   o2p   o1n   e2    VSS npn13G2 Nx=1
XMT2   e2    nref  VSS   VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; 4 units

* ----------------------------------------------------------------------------
* CML to CMOS on VDD
* ----------------------------------------------------------------------------
* Current-mirror comparator, one output per polarity, DC coupled.
XMCP   dp    o2p   ec    VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; lv pair, gates at the CML level
XMCN   dn    o2n   ec    VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMTC   ec    nref  VSS   VSS sg13_lv_nmos w=8u l=0.3u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u ; 4 units from VDD

XPDP   dp    dp    VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; diode
XPDN   dn    dn    VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XPOP   cp    dp    VDD   VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; x2 pull-up
XPON   cn    dn    VDD   VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XPMP   mp    dp    VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; x1 into the nMOS diode
XPMN   mn    dn    VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XNDP   mp    mp    VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode
XNDN   mn    mn    VSS   VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNOP   cn    mp    VSS   VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; x2 pull-down
XNON   cp    mn    VSS   VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Both chains are identical, so rise and fall skew cancels in the gate crossing.
* The last stage is thick oxide on VCC and shifts the 1.2 V drive up to the rail.
XNG1   g1    cn    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPG1   g1    cn    VDD   VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XNG2   g2    g1    VSS   VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u ; drives about 0.2 pF of driver gate
XPG2   g2    g1    VDD   VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XNG3   SWG   g2    VSS   VSS sg13_hv_nmos w=32u l=0.45u ng=4 as=9.12p ad=6.08p ps=50.28u pd=33.52u ; thick oxide, about 3 mA pull-down from a 1.2 V gate
XPG3   SWG   g2    VCC   VCC sg13_hv_pmos w=64u l=0.45u ng=8 as=15.2p ad=12.16p ps=83.8u pd=67.04u ; thick oxide; off with its gate at VDD

XNB1   b1    cp    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB1   b1    cp    VDD   VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XNB2   b2    b1    VSS   VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XPB2   b2    b1    VDD   VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.12p ad=4.08p ps=38.04u pd=25.36u
XNB3   SWGB  b2    VSS   VSS sg13_hv_nmos w=32u l=0.45u ng=4 as=9.12p ad=6.08p ps=50.28u pd=33.52u
XPB3   SWGB  b2    VCC   VCC sg13_hv_pmos w=64u l=0.45u ng=8 as=15.2p ad=12.16p ps=83.8u pd=67.04u

* ----------------------------------------------------------------------------
* QCK buffer
* ----------------------------------------------------------------------------
XNQ1   q1    g1    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQ1   q1    g1    VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNQ2   QCK   q1    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 fF load
XPQ2   QCK   q1    VDD   VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* dummy load on the SWGB chain
XNQD   qd    b1    VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPQD   qd    b1    VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSWG  SWG   VSS 10f
CWSWGB SWGB  VSS 10f
CWQCK  QCK   VSS 5f

.ends quench_limiter
