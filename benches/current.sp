Coeda supply current awake and in power-down

* ------------------------------------------------------------------
* current.sp   VDD current at code 128 and in power-down
* ------------------------------------------------------------------

.include ../cells/coeda.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

* The second macro runs a 50 MHz clock through power-down alone and
* has its own supply source.
VDD    vdd    0      PWL(0 0 1u {vdd})
VDDF   vddf   0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset, code 128 and power-down
* ------------------------------------------------------------------

VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VCLKF  sclkf  0      PULSE(0 {vdd} 1u 1n 1n 9n 20n)
RCLKF  sclkf  clkf   1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
RRSTF  srst   rst_nf 1k
VPD    spd    0      PWL(0 0 20.3u 0 20.301u {vdd})
RPD    spd    pd     1k
VPDF   spdf   0      PWL(0 0 10.3u 0 10.301u {vdd})
RPDF   spdf   pdf    1k
VTEST  stest  0      0
RTEST  stest  test   1k
RTESTF stest  testf  1k
VHIGH  shigh  0      {vdd}
VLOW   slow   0      0
RC7    shigh  code7  1k
RC6    slow   code6  1k
RC5    slow   code5  1k
RC4    slow   code4  1k
RC3    slow   code3  1k
RC2    slow   code2  1k
RC1    slow   code1  1k
RC0    slow   code0  1k

* ------------------------------------------------------------------
* Macros and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

XFAST  vddf 0 vrefh vrefl clkf rst_nf pdf testf code7 code6 code5 code4 code3 code2 code1 code0 outf atestf donef coeda
CLOADF outf   0      2p
RATEF  atestf 0      1meg
CATEF  atestf 0      24p

.control
save i(VDD) i(VDDF)
tran 1n 40u 0 2n
meas tran active avg i(VDD) from=15u to=20u
meas tran asleep avg i(VDD) from=32u to=40u
meas tran asleep_fast avg i(VDDF) from=32u to=40u
let idd_active_ua = -active * 1e6
let idd_pd_ua = -asleep * 1e6
let idd_pd_50mhz_ua = -asleep_fast * 1e6
print idd_active_ua idd_pd_ua idd_pd_50mhz_ua
.endc
