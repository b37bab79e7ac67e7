* ============================================================================
* harness.inc   bench hold, RF source and loads shared by the benches
* ============================================================================

* ----------------------------------------------------------------------------
* Quench hold of the bench's stimulus
* ----------------------------------------------------------------------------
* A slot's tone and codes are set once a period and applied by this
* bench-side master and slave when QCK next falls, so each slot starts at
* the beginning of a quench at every corner, whatever the limiter's latency.
* The master tracks while QCK is high, the slave while it is low, through a
* buffer so the two hold capacitors share no charge.
.subckt quench_hold in out qck
smaster in       held     qck  0    hold_high
cmaster held     0        1p
ebuffer buffered 0        held 0    1
sslave  buffered out      0    qck  hold_low
cslave  out      0        1p
.ends quench_hold
.model hold_high sw(vt=0.5 vh=0.05 ron=1 roff=1e12)
.model hold_low  sw(vt=-0.5 vh=0.05 ron=1 roff=1e12)

* ----------------------------------------------------------------------------
* RF input through 50 ohm; each bench drives rf_open
* ----------------------------------------------------------------------------
rrf     rf_open  rfin  50

* ----------------------------------------------------------------------------
* Receiver and its loads
* ----------------------------------------------------------------------------
xdut    rfin qckp qckn iref vref code4 code3 code2 code1 code0
+       dec qck outp outn vcc vdd 0 lemqa
coutp   outp  0  20f
coutn   outn  0  20f
* logic input pins on DEC and QCK
cdec    dec  0  5f
cqck    qck  0  5f
