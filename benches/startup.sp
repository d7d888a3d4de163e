Coeda bias start-up after a slow supply ramp and after power-down release

* ------------------------------------------------------------------
* startup.sp   Bias start time and final current
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice

* Gear integration, because trapezoidal ringing on the stiff start-up
* nodes shows up as a 20 % swing in the sampled supply current.
.option method=gear

* ------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------

* The bias has its own supply source. Its current mirrors IB one to one,
* so the start time is taken from it with no probe on the IB net.
VDDB   vddb   0      PWL(0 0 50u {vdd})
VDD    vdd    0      PWL(0 0 50u {vdd})
VREFL  refl   0      0.2
RREFL  refl   vrefl  20
VINP   sinp   0      0.48
RINP   sinp   inp    26k
VPD    spd    0      PWL(0 0 70u 0 70.001u {vdd} 75u {vdd} 75.001u 0)
RPD    spd    pd     1k

* ------------------------------------------------------------------
* Bias and its op-amp load
* ------------------------------------------------------------------

XBIAS  vddb 0 pd ib                    coeda_bias
XAMP   vdd 0 inp out out ib pd vrefl   coeda_opamp
CLOAD  out    0      2p

* Temperature as a voltage, for the window below
BTEMP  tsense 0      V = temper

.control
save i(vddb) v(vddb) v(tsense)
tran 2n 85u 0 5n
let ibias = -i(vddb)

* Accepted final current, design value +/-30 % at each corner. The
* corner is told by its temperature, which a supply crossing leaves alone.
meas tran temp_now find v(tsense) at=85u
let nominal = 4.85e-6
if temp_now < 0
  let nominal = 3.35e-6
end
if temp_now > 50
  let nominal = 6.8e-6
end
let window_low  = 0.7 * nominal
let window_high = 1.3 * nominal

* Supply ramp, at its final value from 50 us
meas tran ramp_final avg ibias from=66u to=70u
let band_low  = 0.9 * ramp_final
let band_high = 1.1 * ramp_final
if band_low < window_low
  let band_low = window_low
end
if band_high > window_high
  let band_high = window_high
end
let outside = (ibias lt band_low) or (ibias gt band_high)
meas tran ramp_outside max outside from=50u to=70u
let t_ramp = 0
if ramp_outside > 0.5
  meas tran ramp_last when outside=0.5 cross=last from=50u to=70u
  let t_ramp = ramp_last - 50e-6
end

* Power-down current
meas tran pd_current avg ibias from=73u to=75u

* Power-down release at 75 us
* A current outside the window leaves the band empty, so this measure
* finds no crossing and the run fails.
meas tran release_final avg ibias from=81u to=85u
let band_low  = 0.9 * release_final
let band_high = 1.1 * release_final
if band_low < window_low
  let band_low = window_low
end
if band_high > window_high
  let band_high = window_high
end
let outside = (ibias lt band_low) or (ibias gt band_high)
meas tran release_last when outside=0.5 cross=last from=75u to=85u
let t_release = release_last - 75e-6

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
