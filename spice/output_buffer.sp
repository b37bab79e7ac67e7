* ============================================================================
* output_buffer.sp   emitter followers with driven sinks
* ============================================================================

.subckt output_buffer TP TN OUTP OUTN VCC VSS

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* A follower into a capacitive load shows a negative input resistance at
* 60 GHz, worst at ff_cold. About 120 ohm in each base keeps it near
* -2 kohm there and positive at tt and the ss corners. Nx=2 leaves room in the
* tank load for the sink drive below.
XRGP    TP     BASEP  VSS  rppd      w=4u  l=1.6u
XRGN    TN     BASEN  VSS  rppd      w=4u  l=1.6u

XQP     VCC    BASEP  OUTP  VSS  npn13G2  Nx=2
XQN     VCC    BASEN  OUTN  VSS  npn13G2  Nx=2

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* Each sink base is driven from the opposite tank side through 12 fF, so a
* sink pulls hardest while its own output falls. A fixed sink must carry
* C*w*A, about 2.4 mA into 50 fF at 125 mV a side, or the falling edge
* slews. The driven sink also removes the 310 ohm resistor that loaded each
* output. Nx=1 keeps the collector load near 4 fF (7 fF for Nx=2).
XCKP    TN     SINKBP  cap_cmim  w=2.83u  l=2.83u
XCKN    TP     SINKBN  cap_cmim  w=2.83u  l=2.83u
XRBP    REF    SINKBP  VSS  rppd      w=1u  l=4u
XRBN    REF    SINKBN  VSS  rppd      w=1u  l=4u

XQSP    OUTP   SINKBP  SINKEP  VSS  npn13G2  Nx=1
XQSN    OUTN   SINKBN  SINKEN  VSS  npn13G2  Nx=1
XRSP    SINKEP VSS     VSS  rppd      w=4u  l=0.3u
XRSN    SINKEN VSS     VSS  rppd      w=4u  l=0.3u

* ----------------------------------------------------------------------------
* Sink reference
* ----------------------------------------------------------------------------
* About 0.18 mA, scaled up by the emitter resistor ratio to about 1.8 mA a
* sink at tt. The sink emitters sit only 50 to 90 mV above VSS, because at
* ss_cold the outputs swing down to about 0.38 V.
XRREF   VCC    REF     VSS  rppd      w=1u  l=10.5u
XQREF   REF    REF     EREF  VSS  npn13G2  Nx=1
XRER    EREF   VSS     VSS  rppd      w=1u  l=3.8u
XCREF   REF    VSS     cap_cmim  w=8u  l=8u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWTP    TP      VSS  2f
CWTN    TN      VSS  2f
CWOP    OUTP    VSS  3f
CWON    OUTN    VSS  3f
CWSBP   SINKBP  VSS  1f
CWSBN   SINKBN  VSS  1f
CWREF   REF     VSS  1f

.ends output_buffer
