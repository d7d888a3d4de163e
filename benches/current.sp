Coeda supply current awake and in power-down

* ------------------------------------------------------------------
* current.sp   VDD current at code 128 and in power-down
* ------------------------------------------------------------------

.include ../cells/coeda.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset, code 128 and power-down
* ------------------------------------------------------------------

* The 1 MHz clock stops after 39 pulses, and a 50 MHz clock in series
* with it runs from 40 us, still in power-down.
VCLK   sclk   sfast  PULSE(0 {vdd} 1u 1n 1n 0.499u 1u 39)
VCLKF  sfast  0      PULSE(0 {vdd} 40u 1n 1n 9n 20n)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 20.3u 0 20.301u {vdd})
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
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
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.control
save i(VDD) i(VREFL)
tran 20n 44u
meas tran active avg i(VDD) from=15u to=20u
meas tran asleep avg i(VDD) from=32u to=39.9u
meas tran asleep_fast avg i(VDD) from=41u to=44u
meas tran refl_asleep avg i(VREFL) from=32u to=39.9u
let idd_active_ua = -active * 1e6
let idd_pd_ua = -asleep * 1e6
let idd_pd_50mhz_ua = -asleep_fast * 1e6
* Reference current is not counted in VDD, but the power-down draw from
* VREFL (XM6 held at Vgs = VREFL) is printed so the datasheet can state it.
let irefl_pd_ua = -refl_asleep * 1e6
print idd_active_ua idd_pd_ua idd_pd_50mhz_ua irefl_pd_ua
.endc
