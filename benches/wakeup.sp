Coeda wake-up from power-down at mid-scale

* ------------------------------------------------------------------
* wakeup.sp   Power-down release to 0.5 LSB at code 128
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

* PD rises at 10 us and falls at 20.3 us, between clock edges.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 10u 0 10.001u {vdd} 20.3u {vdd} 20.301u 0)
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
save v(out)
tran 10n 30u
let lsb = 0.6 / 272
let release = 20.3e-6
meas tran asleep avg v(out) from=19u to=20u
meas tran final avg v(out) from=29u to=30u
meas tran peak max v(out) from=20.3u to=25u
let band = abs(v(out) - final) gt 0.5 * lsb
let awake = time gt release
let last_out = vecmax(band * awake * time)
let t_wake_us = (last_out - release) * 1e6
let wake_level_lsb = abs(final - 0.2 - 128 * lsb) / lsb

* A macro that settles at the wrong level never woke, so its time is the
* whole window after release rather than the short approach to that level.
if wake_level_lsb > 3
  let t_wake_us = (30e-6 - release) * 1e6
end
let sleep_level_lsb = abs(asleep - 0.2) / lsb
let overshoot_lsb = (peak - final) / lsb
print t_wake_us wake_level_lsb sleep_level_lsb overshoot_lsb
wrdata wakeup.txt v(out)
.endc
