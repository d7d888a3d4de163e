Coeda test mode at 1 MHz, all 256 codes, sequencer in Icarus

* ------------------------------------------------------------------
* testmode_cosim.sp   Analog macro on transistors through every code
* ------------------------------------------------------------------
* coeda.testmode adds the corner's models and the cells after the title
* line, with the routed sequencer in Icarus (coeda_cosim), and the
* transient after this text.
*
* The stimulus is that of the first segment of testmode_run.sp. The supply
* ramps, RST_N is released and TEST rises at 5.5 us, code 0 is presented at
* once, the counter steps from the edge of 8 us, and code n is presented
* from (7 + n) us until the next edge.

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset and test mode, each through 1 kohm as from the tester
* ------------------------------------------------------------------

VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      0
RPD    spd    pd     1k
VTEST  stest  0      PWL(0 0 5.5u 0 5.501u {vdd})
RTEST  stest  test   1k
VLOW   slow   0      0
RC7    slow   code7  1k
RC6    slow   code6  1k
RC5    slow   code5  1k
RC4    slow   code4  1k
RC3    slow   code3  1k
RC2    slow   code2  1k
RC1    slow   code1  1k
RC0    slow   code0  1k

* ------------------------------------------------------------------
* Macro and tester load
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu
