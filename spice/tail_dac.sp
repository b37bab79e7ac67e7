* =============================================================================
* tail_dac.sp  --  quench steering switch over the 5-bit tail DAC
* =============================================================================

.subckt tail_dac TAIL SWG SWGB CODE4 CODE3 CODE2 CODE1 CODE0 IREF VCC VSS

* reference gain of eight
* The unit gates add up to about 3 pF. Fed from IREF alone the first cut's
* 1 um units took some 70 ns to settle after power-up, so the units are 0.5 um
* long and IREF is mirrored up eight times first.
XMR0  IREF IREF VSS VSS sg13_hv_nmos w=12u l=0.5u ng=2 as=3.06e-12 ad=2.04e-12 ps=18.12u pd=12.68u
XMR1  PD   IREF VSS VSS sg13_hv_nmos w=96u l=0.5u ng=8 as=21.4e-12 ad=16.3e-12 ps=124.6u pd=100.6u
XMP0  PD   PD   VCC VCC sg13_hv_pmos w=160u l=0.45u ng=16 as=27.2e-12 ad=27.2e-12 ps=180u pd=180u
XMP1  NG   PD   VCC VCC sg13_hv_pmos w=160u l=0.45u ng=16 as=27.2e-12 ad=27.2e-12 ps=180u pd=180u

* reference diode at 800 uA; 148/0.5 um puts code 16 at the tail current the pair
* was sized for, with the units at their lower drain voltage
XMD   NG   NG   VSS VSS sg13_hv_nmos w=148u l=0.5u ng=16 as=39.8e-12 ad=28.1e-12 ps=242.6u pd=153.9u

* steering switch, on-phase to TAIL, quench to VCC
XMSW  TAIL GS   ND  VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8e-12 ad=60.8e-12 ps=352.76u pd=332.16u
XMSWB VCC  GSB  ND  VSS sg13_hv_nmos w=320u l=0.45u ng=32 as=63.8e-12 ad=60.8e-12 ps=352.76u pd=332.16u

* gate resistors; with the gate capacitance they add the second pole of the tail edge
XRGS  SWG  GS   VSS rppd w=2u l=0.7u
XRGSB SWGB GSB  VSS rppd w=2u l=0.7u

* base current, 16 units
XMB1   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB2   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB3   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB4   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB5   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB6   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB7   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB8   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB9   ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB10  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB11  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB12  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB13  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB14  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB15  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMB16  ND   NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u

* bit 4, 16 units behind their own switches
XMU4_1  U4_1  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_1  ND   CODE4 U4_1  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_2  U4_2  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_2  ND   CODE4 U4_2  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_3  U4_3  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_3  ND   CODE4 U4_3  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_4  U4_4  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_4  ND   CODE4 U4_4  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_5  U4_5  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_5  ND   CODE4 U4_5  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_6  U4_6  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_6  ND   CODE4 U4_6  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_7  U4_7  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_7  ND   CODE4 U4_7  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_8  U4_8  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_8  ND   CODE4 U4_8  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_9  U4_9  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_9  ND   CODE4 U4_9  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_10 U4_10 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_10 ND   CODE4 U4_10 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_11 U4_11 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_11 ND   CODE4 U4_11 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_12 U4_12 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_12 ND   CODE4 U4_12 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_13 U4_13 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_13 ND   CODE4 U4_13 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_14 U4_14 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_14 ND   CODE4 U4_14 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_15 U4_15 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_15 ND   CODE4 U4_15 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU4_16 U4_16 NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS4_16 ND   CODE4 U4_16 VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u

* bit 3, 8 units behind their own switches
XMU3_1  U3_1  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_1  ND   CODE3 U3_1  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_2  U3_2  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_2  ND   CODE3 U3_2  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_3  U3_3  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_3  ND   CODE3 U3_3  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_4  U3_4  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_4  ND   CODE3 U3_4  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_5  U3_5  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_5  ND   CODE3 U3_5  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_6  U3_6  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_6  ND   CODE3 U3_6  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_7  U3_7  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_7  ND   CODE3 U3_7  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU3_8  U3_8  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS3_8  ND   CODE3 U3_8  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u

* bit 2, 4 units behind their own switches
XMU2_1  U2_1  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS2_1  ND   CODE2 U2_1  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU2_2  U2_2  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS2_2  ND   CODE2 U2_2  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU2_3  U2_3  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS2_3  ND   CODE2 U2_3  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU2_4  U2_4  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS2_4  ND   CODE2 U2_4  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u

* bit 1, 2 units behind their own switches
XMU1_1  U1_1  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS1_1  ND   CODE1 U1_1  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u
XMU1_2  U1_2  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS1_2  ND   CODE1 U1_2  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u

* bit 0, one unit behind its own switch
XMU0_1  U0_1  NG   VSS VSS sg13_hv_nmos w=27u l=0.5u ng=2 as=7.16e-12 ad=5.13e-12 ps=41.56u pd=27.76u
XMS0_1  ND   CODE0 U0_1  VSS sg13_hv_nmos w=30u l=0.45u ng=2 as=5.7e-12 ad=10.2e-12 ps=30.76u pd=61.36u

* estimated wire loads
XWND  ND   VSS cparasitic c=30f
XWREF NG   VSS cparasitic c=30f
XWT   TAIL VSS cparasitic c=4f
XWG   SWG  VSS cparasitic c=6f
XWGB  SWGB VSS cparasitic c=6f

.ends tail_dac
