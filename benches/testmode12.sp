Coeda12 test mode at 1 MHz, a stretch of codes, sequencer in Icarus

* ------------------------------------------------------------------
* testmode12.sp   Analog macro on transistors through a few codes
* ------------------------------------------------------------------

* coeda.testmode12 adds the corner's models and the cells after the title
* line, with the routed sequencer in Icarus (coeda12_cosim) started at the
* segment's code, and the transient after this text. The supply ramps,
* RST_N is released and TEST rises at 5.5 us, and the counter steps from
* the edge of 8 us, each code for two periods.

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  1
VREFL  refl   0      0.2
RREFL  refl   vrefl  1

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
RC11   slow   code11 1k
RC10   slow   code10 1k
RC9    slow   code9  1k
RC8    slow   code8  1k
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

XDUT   vdd 0 vrefh vrefl clk rst_n pd test
+      code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda12_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu
