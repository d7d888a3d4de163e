Coeda test mode reference: OUT's DC value at each code

* ------------------------------------------------------------------
* testmode_ref.sp   DC transfer curve of coeda_analog for the testmode bench
* ------------------------------------------------------------------
* coeda.testmode adds the corner's models and the cells after the title
* line and runs this deck beside the test-mode transients. The analog
* part alone is swept here: with the sequencer's latches in the same
* matrix every DC point needs gmin stepping through the whole macro.

* ------------------------------------------------------------------
* Supplies and references, as in the transient
* ------------------------------------------------------------------

VDDR   vddr   0      {vdd}
VREFHR refhr  0      0.8
RREFHR refhr  vrefhr 20
VREFLR reflr  0      0.2
RREFLR reflr  vreflr 20

* ------------------------------------------------------------------
* Code bits from the swept source, each through 1 kohm as from the tester
* ------------------------------------------------------------------

VCODE  code   0      0
B7     s7     0      V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
B6     s6     0      V = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
B5     s5     0      V = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
B4     s4     0      V = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
B3     s3     0      V = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
B2     s2     0      V = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
B1     s1     0      V = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
B0     s0     0      V = {vdd} * (floor(v(code))       - 2 * floor(v(code) / 2))
R7     s7     d7     1k
R6     s6     d6     1k
R5     s5     d5     1k
R4     s4     d4     1k
R3     s3     d3     1k
R2     s2     d2     1k
R1     s1     d1     1k
R0     s0     d0     1k

* ------------------------------------------------------------------
* Analog part awake, with the transient's loads. The test mux is open,
* so that the reference is OUT itself and the mux's drop into the tester
* counts in the error.
* ------------------------------------------------------------------

VOFF   soff   0      0
RPDAR  soff   pdar   1k
RTENR  soff   tenr   1k
XREF   vddr 0 vrefhr vreflr d7 d6 d5 d4 d3 d2 d1 d0 pdar tenr outref atestref coeda_analog
CLOADR outref 0      2p
RATER  atestref 0    1meg
CATER  atestref 0    24p

* noopiter for the reason given in the sweep bench. No KLU here: with it,
* gmin stepping failed at 48 of the 256 codes at ss, which then fell back
* to a transient operating point (450 s against 112 s without it).
.option noopiter

.control
save v(outref)
dc VCODE 0.5 255.5 1
wrdata testmode_ref.txt v(outref)
.endc
