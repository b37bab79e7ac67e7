* =============================================================================
* tail_dac.sp  --  quench steering switch over the 5-bit tail DAC
* =============================================================================

.subckt tail_dac TAIL SWG SWGB CODE4 CODE3 CODE2 CODE1 CODE0 IREF VCC VSS

* reference gain of eight
* The unit gates add up to about 5 pF. Fed from IREF alone the first cut's
* 1 um units took some 70 ns to settle after power-up, so the units are 0.5 um
* long and IREF is mirrored up eight times first.
XMR0  IREF IREF VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=3.06e-12 ad=2.04e-12 ps=18.12u pd=12.68u
XMR1  PD   IREF VSS VSS sg13_hv_nmos w=96u l=0.5u ng=8 as=21.4e-12 ad=16.3e-12 ps=124.6u pd=100.6u
XMP0  PD   PD   VCC VCC sg13_hv_pmos w=160u l=0.45u ng=16 as=27.2e-12 ad=27.2e-12 ps=180u pd=180u
XMP1  NG   PD   VCC VCC sg13_hv_pmos w=160u l=0.45u ng=16 as=27.2e-12 ad=27.2e-12 ps=180u pd=180u

* hot boost
* At 85 C the slow HBTs need about 1.7 times the PTAT current for the same
* gain, while tt and the cold corners need none. IREF across XRP gives a
* PTAT level that meets an npn13G2 Vbe just above 27 C at tt, and the
* excess over Vbe across XRE is mirrored 8.5 times into the reference diode,
* because the smaller feedback capacitors leave ss_hot near 26 dB at code 31.
* Nine times put 1.60 V across a pair HBT at ff, 1.58 V and 85 C with code
* 31 held. The level rises with rppd at res_wcs, which adds to the boost at
* ss_hot.
XMPR  VP   PD   VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 as=5.3p ad=3.8p ps=21.06u pd=20.76u
XRP   VP   VSS  VSS rppd     w=0.5u l=15.5u
XQB   YB   VP   EB  VSS npn13G2 Nx=1
XRE   EB   VSS  VSS rppd     w=1u   l=4.2u
XMPY  YB   YB   VCC VCC sg13_hv_pmos w=40u l=0.45u ng=4 as=8.86p ad=7.6p ps=43.82u pd=43.52u
XMPB  NG   YB   VCC VCC sg13_hv_pmos w=340u l=0.45u ng=34 as=65.6p ad=64.6p ps=356.4u pd=356u

* reference diode at 800 uA; a 10/0.5 um unit carries about 17 uA at tt,
* at a density that keeps the units saturated under the 0.2 V left at ss_hot
XMD   NG   NG   VSS VSS sg13_hv_nmos w=408u l=0.5u ng=24 as=80.07p ad=77.52p ps=417.4u pd=417.1u

* steering switch, on-phase to TAIL, quench to a replica of the pair's emitters
* Both drains sit at the same level, so the two halves are alike and the tail
* current splits evenly where SWG and SWGB cross.
XMSW  TAIL GS   ND  VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8e-12 ad=60.8e-12 ps=352.76u pd=332.16u
XMSWB NR   GSB  ND  VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8e-12 ad=60.8e-12 ps=352.76u pd=332.16u

* gate resistors, about 35 ohm; at 100 ohm the gate lagged SWG by some 50 ps
XRGS  SWG  GS   VSS rppd w=6u l=0.7u
XRGSB SWGB GSB  VSS rppd w=6u l=0.7u

* partial neutralization: each drain also sees the opposite gate, which
* offsets part of the kick that a rising gate gives its own off drain through
* the overlap capacitance (tail rise 103 to 64 ps at tt)
XCNT  GSB  TAIL     cap_cmim w=6u   l=6u
XCNR  GS   NR       cap_cmim w=6u   l=6u

* dump replica: the pair's base ratio, two npn13G2 of two emitters at the
* pair's current density and degeneration
XRRT  VCC  VBR  VSS rppd     w=0.5u l=7.7u
XRRB  VBR  VSS  VSS rppd     w=0.5u l=49.46u
XCRB  VBR  VSS      cap_cmim w=10u  l=10u
XQR1  VCC  VBR  ER1 VSS npn13G2 Nx=2
XQR2  VCC  VBR  ER2 VSS npn13G2 Nx=2
XRER1 ER1  NR   VSS rppd     w=32u  l=0.5u
XRER2 ER2  NR   VSS rppd     w=32u  l=0.5u

* base, 70 units in one device, since it is not trimmed
XMB     ND   NG    VSS  VSS sg13_hv_nmos w=696u l=0.5u ng=58 as=134p ad=132.2p ps=718.3u pd=718u

* Bit 4 adds a segment of 44 units and raises the weight of bits 0 to 3
* about 3.2 times. Below code 16 the fine step suits the steep gain of
* ff_cold and tt, and above it the larger step spans the 12 dB that ss_cold
* and ss_hot need.
XMU4_1  B4   NG    VSS  VSS sg13_hv_nmos w=222u l=0.5u ng=20 as=43.84p ad=42.18p ps=229.9u pd=229.6u
XMU4_2  B4   NG    VSS  VSS sg13_hv_nmos w=222u l=0.5u ng=20 as=43.84p ad=42.18p ps=229.9u pd=229.6u
XMS4    ND   C4D   B4   VSS sg13_hv_nmos w=240u l=0.45u ng=16 as=47.85p ad=45.6p ps=246.4u pd=246.1u

* CODE4 driver
* A kit buf_1 on VDD took about 10 ns to swing the 2 pF of the two CODE4
* switches, so the tail took five periods to follow a change of bit 4 at
* ss_hot. Two hv inverters on VCC drive them instead, and the VCC swing
* lets both switches be smaller.
XMI1N   C4B  CODE4 VSS  VSS sg13_hv_nmos w=48u l=0.45u ng=4 as=10.92p ad=9.12p ps=49.82u pd=49.52u
XMI1P   C4B  CODE4 VCC  VCC sg13_hv_pmos w=16u l=0.45u ng=2 as=4.24p ad=3.04p ps=17.06u pd=16.76u
XMI2N   C4D  C4B   VSS  VSS sg13_hv_nmos w=40u l=0.45u ng=4 as=9.1p ad=7.6p ps=41.82u pd=41.52u
XMI2P   C4D  C4B   VCC  VCC sg13_hv_pmos w=120u l=0.45u ng=12 as=24.3p ad=22.8p ps=124.9u pd=124.6u

* The second unit group of each bit (XMV) shares the bit's switch and
* returns through XMSB, which bit 4 turns on. One source switch stands in
* for four series switches; its drop costs the group up to 6 %, which the
* weight of the group allows for.
XMSB    SB   C4D   VSS  VSS sg13_hv_nmos w=320u l=0.45u ng=16 as=63.8p ad=60.8p ps=326.4u pd=326.1u

* A change of bit 4 turns many units on or off at once, and their channel
* charge pulls NG by about 20 mV at ff_cold. XCK returns about the same
* charge from the CODE4 edge, so NG needs less time to recover.
XCK     CODE4 NG        cap_cmim w=7u l=7u

* Bit switches are about 5.7 um for each unit behind them, so every bit
* drops the same voltage.
* bit 3
XMU3_1  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_2  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_3  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_4  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_5  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_6  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_7  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU3_8  B3   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMV3    B3   NG    SB   VSS  sg13_hv_nmos w=188u l=0.5u ng=16 as=37.48p ad=35.72p ps=194.4u pd=194.1u
XMS3    ND   CODE3 B3   VSS  sg13_hv_nmos w=150u l=0.45u ng=10 as=30.75p ad=28.5p ps=154.1u pd=153.8u

* bit 2
XMU2_1  B2   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU2_2  B2   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU2_3  B2   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU2_4  B2   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMV2    B2   NG    SB   VSS  sg13_hv_nmos w=94u l=0.5u ng=8 as=19.62p ad=17.86p ps=97.34u pd=97.04u
XMS2    ND   CODE2 B2   VSS  sg13_hv_nmos w=76u l=0.45u ng=4 as=17.29p ad=14.44p ps=77.82u pd=77.52u

* bit 1
XMU1_1  B1   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMU1_2  B1   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMV1    B1   NG    SB   VSS  sg13_hv_nmos w=47u l=0.5u ng=4 as=10.69p ad=8.93p ps=48.82u pd=48.52u
XMS1    ND   CODE1 B1   VSS  sg13_hv_nmos w=40u l=0.45u ng=2 as=10.6p ad=7.6p ps=41.06u pd=40.76u

* bit 0
XMU0_1  B0   NG    VSS  VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=2.65p ad=1.9p ps=11.06u pd=10.76u
XMV0    B0   NG    SB   VSS  sg13_hv_nmos w=23.5u l=0.5u ng=2 as=6.228p ad=4.465p ps=24.56u pd=24.26u
XMS0    ND   CODE0 B0   VSS  sg13_hv_nmos w=20u l=0.45u ng=2 as=5.3p ad=3.8p ps=21.06u pd=20.76u

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
* From the extraction of the drawn core at tt, rounded. Couplings of 5 fF and
* more between signal nets are kept as couplings.
XWND   ND    VSS   cparasitic c=167f
XWNG   NG    VSS   cparasitic c=329f
XWNDNG ND    NG    cparasitic c=64f
XWNDNR ND    NR    cparasitic c=45f
XWNDT  ND    TAIL  cparasitic c=45f
XWNDB4 ND    B4    cparasitic c=34f
XWNDB3 ND    B3    cparasitic c=22f
XWNDB2 ND    B2    cparasitic c=12f
XWNDB1 ND    B1    cparasitic c=7f
XWNGSB NG    SB    cparasitic c=28f
XWNGB4 NG    B4    cparasitic c=18f
XWNGB3 NG    B3    cparasitic c=11f
XWNGB2 NG    B2    cparasitic c=6f
XWNGYB NG    YB    cparasitic c=12f
XWNGPD NG    PD    cparasitic c=6f
XWSB   SB    VSS   cparasitic c=57f
XWSBB3 SB    B3    cparasitic c=24f
XWSBB2 SB    B2    cparasitic c=14f
XWSBB1 SB    B1    cparasitic c=8f
XWSBB4 SB    B4    cparasitic c=7f
XWSBC4 SB    C4D   cparasitic c=10f
XWB4   B4    VSS   cparasitic c=67f
XWB3   B3    VSS   cparasitic c=28f
XWB2   B2    VSS   cparasitic c=13f
XWB1   B1    VSS   cparasitic c=8f
XWB0   B0    VSS   cparasitic c=11f
XWB32  B3    B2    cparasitic c=37f
XWB21  B2    B1    cparasitic c=36f
XWB10  B1    B0    cparasitic c=36f
XWC4D  C4D   VSS   cparasitic c=67f
XWC4B  C4B   VSS   cparasitic c=30f
XWC4DB C4D   C4B   cparasitic c=9f
XWC4DN C4D   B4    cparasitic c=7f
XWPD   PD    VSS   cparasitic c=79f
XWYB   YB    VSS   cparasitic c=60f
XWVP   VP    VSS   cparasitic c=13f
XWYBVP YB    VP    cparasitic c=32f
XWT    TAIL  VSS   cparasitic c=32f
XWTGS  TAIL  GS    cparasitic c=9f
XWNR   NR    VSS   cparasitic c=33f
XWNRGB NR    GSB   cparasitic c=10f
XWNRVB NR    VBR   cparasitic c=9f
XWGS   GS    VSS   cparasitic c=30f
XWGSB  GSB   VSS   cparasitic c=24f
XWGGB  GS    GSB   cparasitic c=5f
XWGSND GS    ND    cparasitic c=10f
XWGBND GSB   ND    cparasitic c=10f
XWG    SWG   VSS   cparasitic c=6f
XWGB   SWGB  VSS   cparasitic c=8f
XWSS   SWG   SWGB  cparasitic c=18f
XWGGBS SWG   GSB   cparasitic c=6f
XWVBR  VBR   VSS   cparasitic c=21f
XWREF  IREF  VSS   cparasitic c=17f
XWC4   CODE4 VSS   cparasitic c=21f
XWC3   CODE3 VSS   cparasitic c=11f
XWC2   CODE2 VSS   cparasitic c=5f
XWC1   CODE1 VSS   cparasitic c=3f
XWC0   CODE0 VSS   cparasitic c=3f
XWC32  CODE3 CODE2 cparasitic c=7f
XWC21  CODE2 CODE1 cparasitic c=8f
XWC10  CODE1 CODE0 cparasitic c=9f
XWER1  ER1   VSS   cparasitic c=7f
XWER2  ER2   VSS   cparasitic c=7f
XWER1N ER1   NR    cparasitic c=4.3f
XWER2N ER2   NR    cparasitic c=4.3f

.ends tail_dac
