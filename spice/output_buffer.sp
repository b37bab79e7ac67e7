* ============================================================================
* output_buffer.sp   emitter followers from the tank to OUTP/OUTN
* ============================================================================

.subckt output_buffer TP TN OUTP OUTN VCC VSS

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* The 60 ohm base resistors take out most of the follower's negative input
* resistance at 60 GHz. Without them it is about -500 ohm a side, which would
* undamp the tank during quench. The peaking they add gains about 0.5 dB.
XRGP    TP   BASEP  VSS  rppd  w=4u  l=0.65u
XRGN    TN   BASEN  VSS  rppd  w=4u  l=0.65u

* Nx=4 is the knee of 60 GHz gain into about 50 fF.
XQP     VCC  BASEP  OUTP  VSS  npn13G2  Nx=4
XQN     VCC  BASEN  OUTN  VSS  npn13G2  Nx=4

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* Plain rppd, because it still sinks at the 0.53 V emitter level of ss_cold.
* 445 ohm gives 1.5 mA a side at tt. A side must pull about 50 fF down at
* 60 GHz, so each mA of sink carries about 50 mV a side before the falling
* edge slews, and slewing inflates the detector's reading.
XRP     OUTP VSS VSS  rppd  w=4u  l=6.6u
XRN     OUTN VSS VSS  rppd  w=4u  l=6.6u

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CWTP    TP    VSS  2f
CWTN    TN    VSS  2f
CWOP    OUTP  VSS  3f
CWON    OUTN  VSS  3f

.ends output_buffer
