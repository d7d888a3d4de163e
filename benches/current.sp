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

* PD rises at 20.3 us. In power-down RST_N is high, then low from 32.3 us
* to 40.3 us, then high again. The 1 MHz clock stops after 41 pulses, and
* a 50 MHz clock in series with it runs from 42 us, still in power-down.
* Its current is averaged over ten whole periods from 42.2 us, because
* every 50 MHz edge costs the run as many steps as a whole 1 MHz period.
VCLK   sclk   sfast  PULSE(0 {vdd} 1u 1n 1n 0.499u 1u 41)
VCLKF  sfast  0      PULSE(0 {vdd} 42u 1n 1n 9n 20n)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd} 32.3u {vdd} 32.301u 0 40.3u 0 40.301u {vdd})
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
save i(VDD) i(VREFH) i(VREFL)
tran 20n 42.4u

* Awake, and 50 MHz in power-down
meas tran active avg i(VDD) from=15u to=20u
meas tran asleep_fast avg i(VDD) from=42.2u to=42.4u
let idd_active_ua = -active * 1e6
let idd_pd_50mhz_ua = -asleep_fast * 1e6

* Power-down windows of six whole clock periods, RST_N high then low
meas tran vdd_high avg i(VDD) from=25.9u to=31.9u
meas tran refh_high avg i(VREFH) from=25.9u to=31.9u
meas tran refl_high avg i(VREFL) from=25.9u to=31.9u
meas tran vdd_low avg i(VDD) from=33.9u to=39.9u
meas tran refh_low avg i(VREFH) from=33.9u to=39.9u
meas tran refl_low avg i(VREFL) from=33.9u to=39.9u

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
.endc
