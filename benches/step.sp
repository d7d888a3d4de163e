Coeda full-scale step both ways into 2 pF

* ------------------------------------------------------------------
* step.sp   Settling of code 0 to 255 and back
* ------------------------------------------------------------------

.include ../cells/coeda_cosim.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset and codes
* ------------------------------------------------------------------

* Code 255 is registered at 10 us and code 0 again at 15 us.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      0
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
VCODE  scode  0      PWL(0 0 9.5u 0 9.501u {vdd} 14.5u {vdd} 14.501u 0)
RC7    scode  code7  1k
RC6    scode  code6  1k
RC5    scode  code5  1k
RC4    scode  code4  1k
RC3    scode  code3  1k
RC2    scode  code2  1k
RC1    scode  code1  1k
RC0    scode  code0  1k

* ------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu

.control
save v(out) v(xdut.xanalog.vlad)
tran 10n 20u
let lsb = 0.6 / 272
let rise_edge = 10e-6
let fall_edge = 15e-6
let window_end = 20e-6

* Levels against the ideal codes 0 and 255
meas tran low avg v(out) from=9u to=9.9u
meas tran high avg v(out) from=14u to=14.9u
meas tran low_again avg v(out) from=19u to=19.9u
let low_error = abs(low - 0.2) / lsb
let high_error = abs(high - 0.2 - 255 * lsb) / lsb
let low_again_error = abs(low_again - 0.2) / lsb
let step_level_lsb = low_error
if high_error > step_level_lsb
  let step_level_lsb = high_error
end
if low_again_error > step_level_lsb
  let step_level_lsb = low_again_error
end

* Settling of OUT to 0.5 LSB of its own level
let rising = (time gt rise_edge) * (time lt fall_edge)
let falling = time gt fall_edge
let out_rise = abs(v(out) - high) gt 0.5 * lsb
let out_fall = abs(v(out) - low_again) gt 0.5 * lsb
let t_rise_us = (vecmax(out_rise * rising * time) - rise_edge) * 1e6
let t_fall_us = (vecmax(out_fall * falling * time) - fall_edge) * 1e6

* An output that settles at the wrong level, such as one with a stuck bit,
* has not made the step, so both times count their whole window.
if step_level_lsb > 3
  let t_rise_us = (fall_edge - rise_edge) * 1e6
  let t_fall_us = (window_end - fall_edge) * 1e6
end

* Network alone, at the ladder output
meas tran lad_low avg v(xdut.xanalog.vlad) from=9u to=9.9u
meas tran lad_high avg v(xdut.xanalog.vlad) from=14u to=14.9u
meas tran lad_low_again avg v(xdut.xanalog.vlad) from=19u to=19.9u
let lad_mark = lad_low + 0.632 * (lad_high - lad_low)
meas tran lad_cross when v(xdut.xanalog.vlad)=lad_mark rise=1 td=10u
let tau_net_ns = (lad_cross - rise_edge) * 1e9
let lad_rise = abs(v(xdut.xanalog.vlad) - lad_high) gt 0.5 * lsb
let lad_fall = abs(v(xdut.xanalog.vlad) - lad_low_again) gt 0.5 * lsb
let t_net_rise_us = (vecmax(lad_rise * rising * time) - rise_edge) * 1e6
let t_net_fall_us = (vecmax(lad_fall * falling * time) - fall_edge) * 1e6

let span_v = high - low
print t_rise_us t_fall_us step_level_lsb span_v
print tau_net_ns t_net_rise_us t_net_fall_us
wrdata step.txt v(out)
.endc
