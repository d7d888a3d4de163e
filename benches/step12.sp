Coeda12 full-scale step both ways into 2 pF

* ------------------------------------------------------------------
* step12.sp   Settling of code 0 to 4095 and back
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
* Clock, reset and codes
* ------------------------------------------------------------------

* Code 4095 is registered at 10 us and code 0 again at 15 us. Code 2047
* follows at 20 us and 2048 at 25 us, the carry of bit 11.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      0
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
VHIGH  shigh  0      PWL(0 0 9.5u 0 9.501u {vdd} 14.5u {vdd} 14.501u 0 24.5u 0 24.501u {vdd})
VLOW   slow   0      PWL(0 0 9.5u 0 9.501u {vdd} 14.5u {vdd} 14.501u 0 19.5u 0 19.501u {vdd} 24.5u {vdd} 24.501u 0)
RC11   shigh  code11 1k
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
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test
+      code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda12_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu

.control
save v(out) v(xdut.xanalog.vlad)
tran 10n 30u
let lsb = 0.6 / 4368
let rise_edge = 10e-6
let fall_edge = 15e-6
let window_end = 20e-6

* Levels against the ideal codes 0 and 4095
meas tran low avg v(out) from=9u to=9.9u
meas tran high avg v(out) from=14u to=14.9u
meas tran low_again avg v(out) from=19u to=19.9u
let low_error = abs(low - 0.2) / lsb
let high_error = abs(high - 0.2 - 4095 * lsb) / lsb
let low_again_error = abs(low_again - 0.2) / lsb
let step_level_lsb = low_error
if high_error > step_level_lsb
  let step_level_lsb = high_error
end
if low_again_error > step_level_lsb
  let step_level_lsb = low_again_error
end

* Settling of OUT to 0.5 LSB12 of its own level
let rising = (time gt rise_edge) * (time lt fall_edge)
let falling = (time gt fall_edge) * (time lt window_end)
let out_rise = abs(v(out) - high) gt 0.5 * lsb
let out_fall = abs(v(out) - low_again) gt 0.5 * lsb
let t_rise_us = (vecmax(out_rise * rising * time) - rise_edge) * 1e6
let t_fall_us = (vecmax(out_fall * falling * time) - fall_edge) * 1e6

* An output that settles at the wrong level has not made the step, so
* both times count their whole window.
if step_level_lsb > 16
  let t_rise_us = (fall_edge - rise_edge) * 1e6
  let t_fall_us = (window_end - fall_edge) * 1e6
end

* Network alone, at the ladder output
meas tran lad_low avg v(xdut.xanalog.vlad) from=9u to=9.9u
meas tran lad_high avg v(xdut.xanalog.vlad) from=14u to=14.9u
let lad_mark = lad_low + 0.632 * (lad_high - lad_low)
meas tran lad_cross when v(xdut.xanalog.vlad)=lad_mark rise=1 td=10u
let tau_net_ns = (lad_cross - rise_edge) * 1e9
let lad_rise = abs(v(xdut.xanalog.vlad) - lad_high) gt 0.5 * lsb
let t_net_rise_us = (vecmax(lad_rise * rising * time) - rise_edge) * 1e6
let span_v = high - low

* Carry from 2047 to 2048: largest distance of OUT from its settled level
* after the edge, and the time it takes to come back within 0.5 LSB12
let carry_edge = 25e-6
meas tran carry_final avg v(out) from=29u to=29.9u
let after_carry = time gt carry_edge
let carry_distance = abs(v(out) - carry_final) * after_carry
let carry_peak_mv = vecmax(carry_distance) * 1e3
let carry_away = carry_distance gt 0.5 * lsb
let carry_back_us = (vecmax(carry_away * time) - carry_edge) * 1e6
let carry_level_lsb = abs(carry_final - 0.2 - 2048 * lsb) / lsb
print t_rise_us t_fall_us step_level_lsb span_v
print tau_net_ns t_net_rise_us carry_peak_mv carry_back_us carry_level_lsb
wrdata step12.txt v(out)
.endc
