Coeda extracted bias start-up after a slow supply ramp and after power-down release

* ------------------------------------------------------------------
* bias.sp   Extracted bias start time and final current
* ------------------------------------------------------------------

* The buffer is included for its bias mirror, which is the real load
* on IB: the PMOS diode and every mirror gate it drives.
.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice

* Gear integration, because trapezoidal ringing on the stiff start-up
* nodes shows up as a 20 % swing in the sampled supply current.
.option method=gear

.param tramp = 50u

* ------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------

* The bias has its own supply, whose current is the two reference
* branches and so tracks IB with no probe on the IB net. The DC values
* only set the operating point behind the expected current; the
* transient starts from 0 V.
VDDB   vddb   0      DC {vdd} PWL(0 0 {tramp} {vdd})
VDD    vdd    0      DC {vdd} PWL(0 0 {tramp} {vdd})
VREFL  refl   0      0.2
RREFL  refl   vrefl  20
VINP   sinp   0      0.48
RINP   sinp   inp    26k

* Power-down for 5 us, 20 us after the ramp, with 1 ns edges
VPD    spd    0      PWL(0 0 {tramp + 20u} 0 {tramp + 20.001u} {vdd} {tramp + 25u} {vdd} {tramp + 25.001u} 0)
RPD    spd    pd     1k

* ------------------------------------------------------------------
* Bias and its load
* ------------------------------------------------------------------

XBIAS  vddb 0 pd ib                    coeda_bias
XAMP   vdd 0 inp out out ib pd vrefl   coeda_opamp
CLOAD  out    0      2p

BRAMP  tsupply 0     V = {tramp}

.control
set num_threads=1
save i(vddb) v(tsupply)

* Expected current
* The operating point's plot is left behind by the transient, so its
* current is kept in a string variable.
op
let ib_expected = -i(vddb)
set ib_expected = $&ib_expected

* Ramp, power-down and release
let run_end = v(tsupply) + 35e-6
tran 2n $&run_end 0 5n
let ibias = -i(vddb)
let ramp_end = v(tsupply)[0]
let run_end  = ramp_end + 35e-6

* Windows after the ramp
let ramp_avg    = ramp_end + 16e-6
let pd_rise     = ramp_end + 20e-6
let pd_avg      = ramp_end + 23e-6
let release     = ramp_end + 25e-6
let release_avg = ramp_end + 31e-6

* Power-down current
meas tran pd_current avg ibias from=$&pd_avg to=$&release

* Level window
* An operating point under twenty times the power-down leakage is a
* reference that never started, not an expectation, so the window
* closes and both events take their whole span.
let ib_expected = $ib_expected
let dead        = ib_expected lt 20 * pd_current
let level_low   = 0.7 * ib_expected
let level_high  = 1.3 * ib_expected
if dead
  let level_low  = 0
  let level_high = 0
end

* Settling is the last sample outside 10 % of the event's own final
* current, found without a search that could fail and keep an old
* value.

* Supply ramp
meas tran ramp_final avg ibias from=$&ramp_avg to=$&pd_rise
let ramp_band = abs(ibias - ramp_final) gt 0.1 * ramp_final
let ramp_span = (time ge ramp_end) and (time le pd_rise)
let ramp_last = vecmax(ramp_band * ramp_span * time)
let t_ramp = 0
if ramp_last > ramp_end
  let t_ramp = ramp_last - ramp_end
end
if (ramp_final < level_low) or (ramp_final > level_high)
  let t_ramp = pd_rise - ramp_end
end

* Power-down release
meas tran release_final avg ibias from=$&release_avg to=$&run_end
let release_band = abs(ibias - release_final) gt 0.1 * release_final
let release_span = time ge release
let release_last = vecmax(release_band * release_span * time)
let t_release = 0
if release_last > release
  let t_release = release_last - release
end
if (release_final < level_low) or (release_final > level_high)
  let t_release = run_end - release
end

* Figures
let t_start_us = t_ramp * 1e6
if t_release > t_ramp
  let t_start_us = t_release * 1e6
end
let t_ramp_us      = t_ramp * 1e6
let t_release_us   = t_release * 1e6
let ib_expected_ua = ib_expected * 1e6
let ib_end_ua      = release_final * 1e6
let ib_ramp_ua     = ramp_final * 1e6
let pd_ua          = pd_current * 1e6
let ib_error_pct   = abs(release_final - ib_expected) / ib_expected * 100
if abs(ramp_final - ib_expected) / ib_expected * 100 > ib_error_pct
  let ib_error_pct = abs(ramp_final - ib_expected) / ib_expected * 100
end
if dead
  let ib_error_pct = 100
end
print t_start_us t_ramp_us t_release_us ib_expected_ua ib_end_ua ib_ramp_ua ib_error_pct pd_ua
.endc

.end
