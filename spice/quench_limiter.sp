* ============================================================================
* quench_limiter.sp   quench clock limiter and switch drivers
* ============================================================================

.subckt quench_limiter QCKP QCKN SWG SWGB DMP SMP SMPB STB QCK VCC VDD VSS

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The bases are biased from the first stage's common resistor, a quiet node,
* so no divider has to charge the coupling caps after power-up.
XCINP  QCKP  inp         cap_cmim w=8u  l=8u
XCINN  QCKN  inn         cap_cmim w=8u  l=8u
XRINP  inp   top1  VSS   rppd     w=1u  l=19u ; 5 k, 0.5 ns with the coupling cap
XRINN  inn   top1  VSS   rppd     w=1u  l=19u

* ----------------------------------------------------------------------------
* Limiting stages
* ----------------------------------------------------------------------------
XRCM1  VCC   top1  VSS   rppd     w=2u  l=4.5u ; drops the second stage's bases by 0.15 V
XRL1P  top1  o1p   VSS   rppd     w=1u  l=5.5u ; 0.3 V swing
XRL1N  top1  o1n   VSS   rppd     w=1u  l=5.5u
XQ1P   o1n   inp   e1    VSS      npn13G2 Nx=1
XQ1N   o1p   inn   e1    VSS      npn13G2 Nx=1
XRT1   e1    VSS   VSS   rppd     w=1u  l=10.6u ; 2.8 k, 220 uA from 0.6 V at tt

XRL2P  VCC   o2p   VSS   rppd     w=1u  l=5u ; 0.4 V swing
XRL2N  VCC   o2n   VSS   rppd     w=1u  l=5u
XQ2P   o2n   o1p   e2    VSS      npn13G2 Nx=1
XQ2N   o2p   o1n   e2    VSS      npn13G2 Nx=1
XRT2   e2    VSS   VSS   rppd     w=1u  l=5.9u ; 1.5 k, 330 uA from 0.5 V at tt

* ----------------------------------------------------------------------------
* Converters and pre-drivers
* ----------------------------------------------------------------------------
* Each polarity is AC-coupled into an inverter biased at its own threshold
* and two more inverters, so both chains are alike and the duty needs no trim.
* The last pull-up is weaker than its pull-down. A gate driver therefore turns
* on its pull-up at once but its pull-down a little later, and each switch
* gate starts to fall only after the other one has started to rise.
XCA    o2n   ia          cap_cmim w=10u l=10u
XRA    a1    ia    VSS   rppd     w=0.5u l=40u ; about 20 k
XNA1   a1    ia    VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XPA1   a1    ia    VDD   VDD   sg13_lv_pmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.36u  pd=8.68u
XNA2   a2    a1    VSS   VSS   sg13_lv_nmos  w=10u   l=0.13u ng=2  as=3.4p   ad=1.7p   ps=21.36u  pd=10.68u
XPA2   a2    a1    VDD   VDD   sg13_lv_pmos  w=20u   l=0.13u ng=5  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u
XNA3   xa    a2    VSS   VSS   sg13_lv_nmos  w=32u   l=0.13u ng=8  as=6.8p   ad=5.44p  ps=43.4u   pd=34.72u
XPA3   xa    a2    VDD   VDD   sg13_lv_pmos  w=40u   l=0.13u ng=10 as=8.16p  ad=6.8p   ps=52.08u  pd=43.4u ; 40 um against 32 um, so xa rises slower than it falls

XCB    o2p   ib          cap_cmim w=10u l=10u
XRB    b1    ib    VSS   rppd     w=0.5u l=40u
XNB1   b1    ib    VSS   VSS   sg13_lv_nmos  w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XPB1   b1    ib    VDD   VDD   sg13_lv_pmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.36u  pd=8.68u
XNB2   b2    b1    VSS   VSS   sg13_lv_nmos  w=10u   l=0.13u ng=2  as=3.4p   ad=1.7p   ps=21.36u  pd=10.68u
XPB2   b2    b1    VDD   VDD   sg13_lv_pmos  w=20u   l=0.13u ng=5  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u
XNB3   xb    b2    VSS   VSS   sg13_lv_nmos  w=32u   l=0.13u ng=8  as=6.8p   ad=5.44p  ps=43.4u   pd=34.72u
XPB3   xb    b2    VDD   VDD   sg13_lv_pmos  w=40u   l=0.13u ng=10 as=8.16p  ad=6.8p   ps=52.08u  pd=43.4u

* ----------------------------------------------------------------------------
* Switch gate drivers
* ----------------------------------------------------------------------------
* Each pull-down returns through a diode-connected npn, so a switch gate stops
* near one Vbe (0.6 to 0.8 V) instead of VSS. The gates then cross near 1.1 V,
* where both switches still conduct and the DAC's drain node holds, and less
* charge is taken from VCC. The npn also keeps the thin-oxide switch below it
* under VCC less a Vbe.
XPA4   SWG   xa    VCC   VCC   sg13_hv_pmos  w=200u  l=0.45u ng=20 as=41.8p  ad=38p    ps=228.4u  pd=207.6u ; thick oxide on VCC, gate driven 0 to VDD
XQDA   SWG   SWG   ka    VSS   npn13G2 Nx=8 ; eight emitters keep the knee low
XNA4   ka    xa    VSS   VSS   sg13_lv_nmos  w=20u   l=0.13u ng=5  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u ; sets the fall; wider pulls the crossing low

XPB4   SWGB  xb    VCC   VCC   sg13_hv_pmos  w=200u  l=0.45u ng=20 as=41.8p  ad=38p    ps=228.4u  pd=207.6u
XQDB   SWGB  SWGB  kb    VSS   npn13G2 Nx=8
XNB4   kb    xb    VSS   VSS   sg13_lv_nmos  w=20u   l=0.13u ng=5  as=4.08p  ad=4.08p  ps=26.04u  pd=26.04u

* ----------------------------------------------------------------------------
* Sample, strobe and logic clock
* ----------------------------------------------------------------------------
* SMPB is held low by a thick-oxide copy of the tail switch on SWG and pulled
* up against it through the quench. The pull-up wins once SWG has fallen to
* about 0.6 V above the switch's source, where the tail current is half gone,
* so SMP follows the tail's fall. QCK is taken from SMP through a short
* resistor.
XNSN   SMPB  SWG   VSS   VSS   sg13_hv_nmos  w=20u   l=0.45u ng=2  as=7.6p   ad=3.8p   ps=41.52u  pd=20.76u ; thick oxide, its gate sees VCC
XPSN   SMPB  a2    VDD   VDD   sg13_lv_pmos  w=8u    l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.36u  pd=8.68u ; ratioed against XNSN
XNSP   SMP   SMPB  VSS   VSS   sg13_lv_nmos  w=6u    l=0.13u ng=2  as=2.04p  ad=1.02p  ps=13.36u  pd=6.68u
XPSP   SMP   SMPB  VDD   VDD   sg13_lv_pmos  w=6u    l=0.13u ng=2  as=2.04p  ad=1.02p  ps=13.36u  pd=6.68u
XNST   STB   SMP   VSS   VSS   sg13_lv_nmos  w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XPST   STB   SMP   VDD   VDD   sg13_lv_pmos  w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
XRQK   SMP   QCK   VSS   rppd     w=2u  l=1u

* ----------------------------------------------------------------------------
* Damper gate
* ----------------------------------------------------------------------------
* DMP falls as soon as xb rises, ahead of the switch gates, and rises only
* once SMP has fallen. Its pull-up is fed from xa, so the two never fight.
XNDM   DMP   xb    VSS   VSS   sg13_lv_nmos  w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XPDM   DMP   SMP   xa    VDD   sg13_lv_pmos  w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSWG  SWG   VSS   10f
CWSWGB SWGB  VSS   10f
CWSMP  SMP   VSS   3f
CWSMPB SMPB  VSS   3f
CWSTB  STB   VSS   3f
CWDMP  DMP   VSS   3f
CWQCK  QCK   VSS   3f

.ends quench_limiter
