Coeda bias start-up after a slow supply ramp and after power-down release

* ------------------------------------------------------------------
* startup.sp   Bias start time and final current
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice

* Gear integration, because trapezoidal ringing on the stiff start-up
* nodes shows up as a 20 % swing in the sampled supply current.
.option method=gear

* Supply ramp time, which the crossing runs lengthen to 1 ms
.param tramp = 50u

* ------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------

* The bias has its own supply source. Its current mirrors IB one to one,
* so the start time is taken from it with no probe on the IB net.
VDDB   vddb   0      PWL(0 0 {tramp} {vdd})
VDD    vdd    0      PWL(0 0 {tramp} {vdd})
VREFL  refl   0      0.2
RREFL  refl   vrefl  20
VINP   sinp   0      0.48
RINP   sinp   inp    26k
VPD    spd    0      PWL(0 0 {tramp + 20u} 0 {tramp + 20.001u} {vdd} {tramp + 25u} {vdd} {tramp + 25.001u} 0)
RPD    spd    pd     1k

* ------------------------------------------------------------------
* Bias and its op-amp load
* ------------------------------------------------------------------

XBIAS  vddb 0 pd ib                    coeda_bias
XAMP   vdd 0 inp out out ib pd vrefl   coeda_opamp
CLOAD  out    0      2p

* Temperature as a voltage, for the window below
BTEMP  tsense 0      V = temper
BRAMP  tsupply 0     V = {tramp}

.control
save i(vddb) v(vddb) v(tsense) v(tsupply)
op
let ramp_end = v(tsupply)
let run_end = ramp_end + 35e-6
tran 2n $&run_end 0 5n
let ibias = -i(vddb)
let ramp_end = v(tsupply)[0]
let run_end = ramp_end + 35e-6

* Windows after the ramp
let ramp_from   = ramp_end
let ramp_avg    = ramp_end + 16e-6
let pd_rise     = ramp_end + 20e-6
let pd_avg      = ramp_end + 23e-6
let release     = ramp_end + 25e-6
let release_avg = ramp_end + 31e-6

* Accepted final current, design value +/-30 % at each corner. The
* corner is told by its temperature, which a supply crossing leaves alone.
meas tran temp_now find v(tsense) at=$&release
let nominal = 4.85e-6
if temp_now < 0
  let nominal = 3.35e-6
end
if temp_now > 50
  let nominal = 6.8e-6
end
let window_low  = 0.7 * nominal
let window_high = 1.3 * nominal

* Supply ramp
meas tran ramp_final avg ibias from=$&ramp_avg to=$&pd_rise
let band_low  = 0.9 * ramp_final
let band_high = 1.1 * ramp_final
if band_low < window_low
  let band_low = window_low
end
if band_high > window_high
  let band_high = window_high
end
let outside = (ibias lt band_low) or (ibias gt band_high)
meas tran ramp_outside max outside from=$&ramp_from to=$&pd_rise
let t_ramp = 0
if ramp_outside > 0.5
  meas tran ramp_last when outside=0.5 cross=last from=$&ramp_from to=$&pd_rise
  let t_ramp = ramp_last - ramp_end
end

* Power-down current
meas tran pd_current avg ibias from=$&pd_avg to=$&release

* Power-down release
* A current outside the window leaves the band empty, so this measure
* finds no crossing and the run fails.
meas tran release_final avg ibias from=$&release_avg to=$&run_end
let band_low  = 0.9 * release_final
let band_high = 1.1 * release_final
if band_low < window_low
  let band_low = window_low
end
if band_high > window_high
  let band_high = window_high
end
let outside = (ibias lt band_low) or (ibias gt band_high)
meas tran release_last when outside=0.5 cross=last from=$&release to=$&run_end
let t_release = release_last - release

* Figures
let t_start_us = t_ramp * 1e6
if t_release > t_ramp
  let t_start_us = t_release * 1e6
end
let t_ramp_us    = t_ramp * 1e6
let t_release_us = t_release * 1e6
let ib_end_ua    = release_final * 1e6
let ib_ramp_ua   = ramp_final * 1e6
let pd_ua        = pd_current * 1e6
let ib_error_pct = abs(release_final - nominal) / nominal * 100
if abs(ramp_final - nominal) / nominal * 100 > ib_error_pct
  let ib_error_pct = abs(ramp_final - nominal) / nominal * 100
end
print t_start_us t_ramp_us t_release_us ib_end_ua ib_ramp_ua ib_error_pct pd_ua
.endc
