Coeda12 wake-up from power-down at mid-scale

* ------------------------------------------------------------------
* wakeup12.sp   Power-down release to 0.5 LSB12 at code 2048
* ------------------------------------------------------------------

.include ../cells/coeda12_cosim.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  1
VREFL  refl   0      0.2
RREFL  refl   vrefl  1

* ------------------------------------------------------------------
* Clock, reset, codes and power-down
* ------------------------------------------------------------------

* Code 1024 is registered before PD rises at 4.5 us. Code 2048 is
* presented at 9.5 us, while the clock is gated, so the register still
* holds 1024 when PD falls. PD falls at 25.003 us, after a 20.5 us sleep
* and 3 ns after a rising clock edge.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 4.5u 0 4.501u {vdd} 25.003u {vdd} 25.004u 0)
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
VNEW   snew   0      PWL(0 0 9.5u 0 9.501u {vdd})
VOLD   sold   0      PWL(0 {vdd} 9.5u {vdd} 9.501u 0)
VLOW   slow   0      0
RC11   snew   code11 1k
RC10   sold   code10 1k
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
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test
+      code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda12_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu

.control
save v(out) v(vdd)
tran 10n 32u
let lsb = 0.6 / 4368
let release = 25.003e-6
let window_end = 32e-6

* Output levels
meas tran asleep avg v(out) from=24u to=25u
meas tran final avg v(out) from=31u to=32u
meas tran peak max v(out) from=25.003u to=30u
let band = abs(v(out) - final) gt 0.5 * lsb
let awake = time gt release
let last_out = vecmax(band * awake * time)
let t_wake_us = (last_out - release) * 1e6
let wake_level_lsb = abs(final - 0.2 - 2048 * lsb) / lsb

* A macro that settles at the wrong level never woke, so its time is the
* whole window after release.
if wake_level_lsb > 16
  let t_wake_us = (window_end - release) * 1e6
end
let sleep_level_lsb = abs(asleep - 0.2) / lsb
let overshoot_lsb = (peak - final) / lsb

print t_wake_us wake_level_lsb sleep_level_lsb overshoot_lsb
wrdata wakeup12.txt v(out)
.endc
