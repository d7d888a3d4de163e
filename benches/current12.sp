Coeda12 supply current awake and in power-down

* ------------------------------------------------------------------
* current12.sp   VDD current at code 2048 and in power-down
* ------------------------------------------------------------------

.include ../cells/coeda12.spice

.option klu

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  1
VREFL  refl   0      0.2
RREFL  refl   vrefl  1

* ------------------------------------------------------------------
* Clock, reset, power-down and code
* ------------------------------------------------------------------

* The 1 MHz clock runs throughout. PD rises at 9.25 us and RST_N falls
* at 13.5 us. CODE moves on falling CLK edges: it holds 2048, turns to
* 2047 for one period at 7 us, and holds 2048 in power-down.
VCLK   sclk   0      PULSE(0 {vdd} 1.5u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 1.3u 0 1.301u {vdd} 13.5u {vdd} 13.501u 0)
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 9.25u 0 9.251u {vdd})
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
VHIGH  shigh  0      PWL(0 {vdd} 7u {vdd} 7.001u 0 8u 0 8.001u {vdd})
VLOW   slow   0      PWL(0 0 7u 0 7.001u {vdd} 8u {vdd} 8.001u 0)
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
+      code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda12
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.control
save i(VDD) i(VREFH) i(VREFL)
tran 20n 16u

* Each window starts and ends on a falling CLK edge and spans whole
* clock periods.
meas tran active avg i(VDD) from=5u to=7u
meas tran toggle avg i(VDD) from=7u to=9u
let idd_active_ua = -active * 1e6
let idd_toggle_1mhz_ua = -toggle * 1e6

* Power-down, RST_N high then low
meas tran vdd_high avg i(VDD) from=11u to=13u
meas tran refh_high avg i(VREFH) from=11u to=13u
meas tran refl_high avg i(VREFL) from=11u to=13u
meas tran vdd_low avg i(VDD) from=14u to=16u
meas tran refh_low avg i(VREFH) from=14u to=16u
meas tran refl_low avg i(VREFL) from=14u to=16u
let idd_pd_ua = -vdd_high * 1e6
if -vdd_low * 1e6 > idd_pd_ua
  let idd_pd_ua = -vdd_low * 1e6
end

* Each source counts by its magnitude, so a leak from VREFH into VREFL
* is seen even though it leaves the sum of the signed currents at zero.
let total_rst_high_ua = (abs(vdd_high) + abs(refh_high) + abs(refl_high)) * 1e6
let total_rst_low_ua = (abs(vdd_low) + abs(refh_low) + abs(refl_low)) * 1e6
let idd_pd_total_ua = total_rst_high_ua
if total_rst_low_ua > idd_pd_total_ua
  let idd_pd_total_ua = total_rst_low_ua
end
let irefh_pd_ua = -refh_high * 1e6
let irefl_pd_ua = -refl_high * 1e6
print idd_active_ua idd_toggle_1mhz_ua idd_pd_ua idd_pd_total_ua irefh_pd_ua irefl_pd_ua
.endc
