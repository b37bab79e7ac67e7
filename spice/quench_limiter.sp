* ============================================================================
* quench_limiter.sp   quench clock limiter and switch drivers
* ============================================================================

.subckt quench_limiter QCKP QCKN SWG SWGB DMP SMP SMPB STB QCK VCC VDD VSS

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The bases are biased from the first stage's common resistor, a quiet node,
* so no divider has to charge the coupling caps after power-up.
XCINP  QCKP  inp         cap_cmim w=8u l=8u
XCINN  QCKN  inn         cap_cmim w=8u l=8u
XRINP  inp   top1  VSS rppd w=1u l=19u ; 5 k, 0.5 ns with the coupling cap
XRINN  inn   top1  VSS rppd w=1u l=19u

* ----------------------------------------------------------------------------
* Limiting stages
* ----------------------------------------------------------------------------
* The tails are resistors. The stages only have to limit, and the converters
* behind them are AC-coupled, so the swing may follow the rail and the corner.
XRCM1  VCC   top1  VSS rppd w=2u l=4.5u ; drops the second stage's bases by 0.15 V
XRL1P  top1  o1p   VSS rppd w=1u l=5.5u ; 0.3 V swing
XRL1N  top1  o1n   VSS rppd w=1u l=5.5u
XQ1P   o1n   inp   e1    VSS npn13G2 Nx=1
XQ1N   o1p   inn   e1    VSS npn13G2 Nx=1
XRT1   e1    VSS   VSS rppd w=1u l=10.6u ; 2.8 k, 220 uA from 0.6 V at tt

XRL2P  VCC   o2p   VSS rppd w=1u l=5u ; 0.4 V swing
XRL2N  VCC   o2n   VSS rppd w=1u l=5u
XQ2P   o2n   o1p   e2    VSS npn13G2 Nx=1
XQ2N   o2p   o1n   e2    VSS npn13G2 Nx=1
XRT2   e2    VSS   VSS rppd w=1u l=5.9u ; 1.5 k, 330 uA from 0.5 V at tt

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Each polarity is AC-coupled into an inverter that biases itself at its own
* threshold, so the two chains are identical and the duty needs no trim.
* The pull-down is a thin-oxide stack under an hv cascode whose gate sits on
* VCC, so the gate falls fast at no cost in switched gate charge. Its lower
* device waits for an RC copy of the pre-driver that the other switch gate
* kicks up as it rises. The falling gate therefore follows the rising one,
* and the tail turns off when the other switch can already take the current.
XCA    o2n   ia          cap_cmim w=10u l=10u
XRA    a1    ia    VSS rppd w=0.5u l=40u ; about 20 k
XNA1   a1    ia    VSS   VSS   sg13_lv_nmos  w=3u   l=0.13u ng=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XPA1   a1    ia    VDD   VDD   sg13_lv_pmos  w=6u   l=0.13u ng=2  as=2.04p ad=1.02p ps=13.36u pd=6.68u
XNA2   a2    a1    VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u ng=2  as=2.04p ad=1.02p ps=13.36u pd=6.68u
XPA2   a2    a1    VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u ng=4  as=3.06p ad=2.04p ps=20.04u pd=13.36u
XNA3   a3    a2    VSS   VSS   sg13_lv_nmos  w=24u  l=0.13u ng=8  as=5.1p  ad=4.08p ps=33.4u  pd=26.72u
XPA3   a3    a2    VDD   VDD   sg13_lv_pmos  w=48u  l=0.13u ng=16 as=9.18p ad=8.16p ps=60.12u pd=53.44u
XPA4   SWG   a3    VCC   VCC   sg13_hv_pmos  w=160u l=0.45u ng=32 as=32.3p ad=30.4p ps=182.9u pd=172.2u ; thick oxide on VCC, gate driven 0 to VDD
XNA4   SWG   VCC   ma    VSS   sg13_hv_nmos  w=200u l=0.45u ng=40 as=39.9p ad=38p   ps=226u   pd=215.2u ; cascode, 20 mA at full gate drive
XNA5   ma    a3    ka    VSS   sg13_lv_nmos  w=48u  l=0.13u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u ; off at once when a3 falls
XNA6   ka    da    VSS   VSS   sg13_lv_nmos  w=64u  l=0.13u ng=16 as=12.2p ad=10.9p ps=78.12u pd=69.44u
XRDA   a3    da    VSS rppd w=0.5u l=3u ; 1.6 k into the gate and XCDA
XCDA   SWGB  da          cap_cmim w=8u l=8u

XCB    o2p   ib          cap_cmim w=10u l=10u
XRB    b1    ib    VSS rppd w=0.5u l=40u
* rest keeper: with the clock stopped both chains bias at mid. At tt and ff
* each final stack then holds its gate near 0.15 V, neither switch conducts,
* ND and the bit nodes fall to 0 V, and the first growth after a rest draws
* their charge through the pair. While SWG rests low, XPBK feeds 1.5 to 7 uA
* into ib, and XRB turns that into a drop of b1 that outweighs an offset of
* 60 mV or more at XNB2's gate, so SWGB rests on and the DAC current keeps
* its path. At ss SWG rests at 0.7 V or more, SWGB high, so the current
* flows through both switches and XPBK is nearly off. Running, SWG
* averages 0.75 V or more; XRKS and XCKS (5 ns) hold XPBK's gate there,
* within 0.4 V of VDD, and it is off.
XRKS   SWG   rs    VSS rppd w=0.5u l=100u
XCKS   rs    VSS         cap_cmim w=8u l=8u
XPBK   ib    rs    VDD   VDD   sg13_hv_pmos  w=0.5u l=0.45u ng=1  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNB1   b1    ib    VSS   VSS   sg13_lv_nmos  w=3u   l=0.13u ng=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XPB1   b1    ib    VDD   VDD   sg13_lv_pmos  w=6u   l=0.13u ng=2  as=2.04p ad=1.02p ps=13.36u pd=6.68u
XNB2   b2    b1    VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u ng=2  as=2.04p ad=1.02p ps=13.36u pd=6.68u
XPB2   b2    b1    VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u ng=4  as=3.06p ad=2.04p ps=20.04u pd=13.36u
XNB3   b3    b2    VSS   VSS   sg13_lv_nmos  w=24u  l=0.13u ng=8  as=5.1p  ad=4.08p ps=33.4u  pd=26.72u
XPB3   b3    b2    VDD   VDD   sg13_lv_pmos  w=48u  l=0.13u ng=16 as=9.18p ad=8.16p ps=60.12u pd=53.44u
XPB4   SWGB  b3    VCC   VCC   sg13_hv_pmos  w=160u l=0.45u ng=32 as=32.3p ad=30.4p ps=182.9u pd=172.2u
XNB4   SWGB  VCC   mb    VSS   sg13_hv_nmos  w=200u l=0.45u ng=40 as=39.9p ad=38p   ps=226u   pd=215.2u
XNB5   mb    b3    kb    VSS   sg13_lv_nmos  w=48u  l=0.13u ng=12 as=9.52p ad=8.16p ps=60.76u pd=52.08u
XNB6   kb    db    VSS   VSS   sg13_lv_nmos  w=64u  l=0.13u ng=16 as=12.2p ad=10.9p ps=78.12u pd=69.44u
XRDB   b3    db    VSS rppd w=0.5u l=3u
XCDB   SWG   db          cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* Sample, strobe and logic clock
* ----------------------------------------------------------------------------
* SMPB is sensed from SWG itself, so SMP falls once the tail switch's gate is
* down and follows the tail's fall at every corner. QCK is the same signal as
* SMP and is taken from its driver through a short resistor.
* XRHS and the sense gate delay SMP by about 30 ps, because at ff_cold the
* output keeps growing after the tail's mid-fall and a search on an earlier
* sample calibrates the output pulse 3 dB high. The delay leaves DMP only a
* glitch at ss_cold, where SMP now falls after the early on-phase begins.
XRHS   SWG   hs    VSS rppd w=1u l=4u
XNSN   SMPB  hs    VSS   VSS   sg13_hv_nmos  w=24u  l=0.45u ng=3  as=6.08p ad=6.08p ps=33.52u pd=33.52u ; thick oxide, its gate sees VCC
XPSN   SMPB  b3    VDD   VDD   sg13_lv_pmos  w=8u   l=0.13u ng=2  as=2.72p ad=1.36p ps=17.36u pd=8.68u ; loses to XNSN while SWG is high
XNSP   SMP   SMPB  VSS   VSS   sg13_lv_nmos  w=6u   l=0.13u ng=3  as=1.36p ad=1.36p ps=9.36u  pd=9.36u
XPSP   SMP   SMPB  VDD   VDD   sg13_lv_pmos  w=12u  l=0.13u ng=6  as=2.72p ad=2.04p ps=18.72u pd=14.04u
XNST   STB   SMP   VSS   VSS   sg13_lv_nmos  w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XPST   STB   SMP   VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XRQK   SMP   QCK   VSS rppd w=2u l=1u

* ----------------------------------------------------------------------------
* Damper gate
* ----------------------------------------------------------------------------
* NOR of the early on-phase and of SMP, so DMP rises after the tail's fall and
* falls before the switch gates move.
XNDA   DMP   b3    VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XNDB   DMP   SMP   VSS   VSS   sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XPDA   dm    b3    VDD   VDD   sg13_lv_pmos  w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XPDB   DMP   SMP   dm    VDD   sg13_lv_pmos  w=4u   l=0.13u ng=1  as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWSWG  SWG   VSS 10f
CWSWGB SWGB  VSS 10f
CWSMP  SMP   VSS 3f
CWSMPB SMPB  VSS 3f
CWSTB  STB   VSS 3f
CWDMP  DMP   VSS 3f
CWQCK  QCK   VSS 3f

.ends quench_limiter
