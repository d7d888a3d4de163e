Coeda supply current awake and in power-down

* ------------------------------------------------------------------
* current.sp   VDD current at code 128 and in power-down
* ------------------------------------------------------------------

.include ../cells/coeda.spice

* KLU takes about a third off the run time, with the same figures.
.option klu

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset and power-down
* ------------------------------------------------------------------

* Three clock sources in series, each at 0 V outside its burst. The
* 1 MHz clock runs awake to 12 us, the 50 MHz clock from 12.02 us into
* power-down, and the 1 MHz clock again from 13.5 us. PD rises at 12.25 us
* and RST_N falls at 16 us.
VCLK   sclk   sfast  PULSE(0 {vdd} 1.5u 1n 1n 0.499u 1u 11)
VCLKF  sfast  sslow  PULSE(0 {vdd} 12.02u 1n 1n 9n 20n 29)
VCLKS  sslow  0      PULSE(0 {vdd} 13.5u 1n 1n 0.499u 1u 6)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 1.3u 0 1.301u {vdd} 16u {vdd} 16.001u 0)
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 12.25u 0 12.251u {vdd})
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k

* ------------------------------------------------------------------
* Code
* ------------------------------------------------------------------

* CODE moves on falling CLK edges, half a period from the sampling edge.
* It holds 128, alternates 127 and 128 at 1 MHz, counts from 130 to 132
* at 1 MHz, holds 132 for four periods at 50 MHz, counts on to 136 at
* 50 MHz, alternates again at 50 MHz, and holds 128 in power-down.
VCODE7 scode7 0      PWL(0 {vdd}
+                    7u {vdd} 7.001u 0  8u 0 8.001u {vdd}
+                    12.19u {vdd} 12.191u 0  12.21u 0 12.211u {vdd}  12.23u {vdd} 12.231u 0  12.25u 0 12.251u {vdd})
VCODE6 scode6 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE5 scode5 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE4 scode4 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE3 scode3 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    12.17u 0 12.171u {vdd}
+                    12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE2 scode2 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    11u 0 11.001u {vdd}
+                    12.17u {vdd} 12.171u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE1 scode1 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    9u 0 9.001u {vdd}  11u {vdd} 11.001u 0
+                    12.13u 0 12.131u {vdd}  12.17u {vdd} 12.171u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)
VCODE0 scode0 0      PWL(0 0
+                    7u 0 7.001u {vdd}  8u {vdd} 8.001u 0
+                    10u 0 10.001u {vdd}  11u {vdd} 11.001u 0
+                    12.11u 0 12.111u {vdd}  12.13u {vdd} 12.131u 0  12.15u 0 12.151u {vdd}  12.17u {vdd} 12.171u 0
+                    12.19u 0 12.191u {vdd}  12.21u {vdd} 12.211u 0  12.23u 0 12.231u {vdd}  12.25u {vdd} 12.251u 0)

RC7    scode7 code7  1k
RC6    scode6 code6  1k
RC5    scode5 code5  1k
RC4    scode4 code4  1k
RC3    scode3 code3  1k
RC2    scode2 code2  1k
RC1    scode1 code1  1k
RC0    scode0 code0  1k

* ------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.control
save i(VDD) i(VREFH) i(VREFL)
tran 20n 19u

* Each window starts and ends on a falling CLK edge and spans whole
* periods of its pattern. An average runs from the first to the last time
* point inside its window, and the simulator always keeps one on an edge.
* Ends between time points drop part of a step, 1 % over four periods at
* 50 MHz.

* The ramp windows cover codes 130 to 132 at 1 MHz and 132 to 136 at
* 50 MHz. Both move two bits a code, one up and one down, as a whole
* 256-code ramp does. A whole ramp at 50 MHz reads up to 0.3 % lower at
* 64 times the clock periods, and a window across the carry from 127 to
* 128 reads 18 % higher. The toggle windows cover one 127, 128 pair each.

* Awake at 1 MHz
meas tran active avg i(VDD) from=5u to=7u
meas tran toggle_slow avg i(VDD) from=7u to=9u
meas tran ramp_slow avg i(VDD) from=10u to=12u
let idd_active_ua = -active * 1e6
let idd_toggle_1mhz_ua = -toggle_slow * 1e6
let idd_ramp_1mhz_ua = -ramp_slow * 1e6

* Awake at 50 MHz
meas tran held_fast avg i(VDD) from=12.03u to=12.11u
meas tran ramp_fast avg i(VDD) from=12.11u to=12.19u
meas tran toggle_fast avg i(VDD) from=12.21u to=12.25u
let idd_held_50mhz_ua = -held_fast * 1e6
let idd_ramp_50mhz_ua = -ramp_fast * 1e6
let idd_toggle_50mhz_ua = -toggle_fast * 1e6

* Active current as a static term at a held code and a 1 MHz clock, a
* clock term per MHz of clock and a code term per MHz of code rate, the
* ramp at 50 MHz changing the code on every edge. The code rate at
* which a 50 MHz clock reaches 120 uA is zero where the held code at
* 50 MHz already draws 120 uA.
let idd_clock_ua_per_mhz = (idd_held_50mhz_ua - idd_active_ua) / 49
let idd_code_ua_per_mhz = (idd_ramp_50mhz_ua - idd_held_50mhz_ua) / 50
let code_rate_120ua_50mhz_mhz = (120 - idd_held_50mhz_ua) / idd_code_ua_per_mhz
if code_rate_120ua_50mhz_mhz < 0
  let code_rate_120ua_50mhz_mhz = 0
end

* 50 MHz in power-down, from 0.14 us after PD
meas tran asleep_fast avg i(VDD) from=12.39u to=12.59u
let idd_pd_50mhz_ua = -asleep_fast * 1e6

* Power-down windows of two whole clock periods, RST_N high then low
meas tran vdd_high avg i(VDD) from=14u to=16u
meas tran refh_high avg i(VREFH) from=14u to=16u
meas tran refl_high avg i(VREFL) from=14u to=16u
meas tran vdd_low avg i(VDD) from=17u to=19u
meas tran refh_low avg i(VREFH) from=17u to=19u
meas tran refl_low avg i(VREFL) from=17u to=19u

let idd_pd_rst_high_ua = -vdd_high * 1e6
let idd_pd_rst_low_ua = -vdd_low * 1e6
let idd_pd_ua = idd_pd_rst_high_ua
if idd_pd_rst_low_ua > idd_pd_ua
  let idd_pd_ua = idd_pd_rst_low_ua
end

* Each source counts by its magnitude, so a leak from VREFH into VREFL
* is seen even though it leaves the sum of the signed currents at zero.
let total_rst_high_ua = (abs(vdd_high) + abs(refh_high) + abs(refl_high)) * 1e6
let total_rst_low_ua = (abs(vdd_low) + abs(refh_low) + abs(refl_low)) * 1e6
let idd_pd_total_ua = total_rst_high_ua
if total_rst_low_ua > idd_pd_total_ua
  let idd_pd_total_ua = total_rst_low_ua
end

* Reference draw in power-down, RST_N high
let irefh_pd_ua = -refh_high * 1e6
let irefl_pd_ua = -refl_high * 1e6

print idd_active_ua idd_pd_ua idd_pd_rst_high_ua idd_pd_rst_low_ua idd_pd_50mhz_ua
print idd_pd_total_ua total_rst_high_ua total_rst_low_ua irefh_pd_ua irefl_pd_ua
print idd_toggle_1mhz_ua idd_toggle_50mhz_ua idd_ramp_1mhz_ua idd_held_50mhz_ua idd_ramp_50mhz_ua
print idd_clock_ua_per_mhz idd_code_ua_per_mhz code_rate_120ua_50mhz_mhz
.endc
