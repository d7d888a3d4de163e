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
* The transient starts at 0 V.
VDDB   vddb   0      DC {vdd} PWL(0 0 {tramp} {vdd})
VDD    vdd    0      DC {vdd} PWL(0 0 {tramp} {vdd})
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

* Ramp time as a voltage, for the control block
BRAMP  tsupply 0     V = {tramp}

* ------------------------------------------------------------------
* Bare core for the expected current
* ------------------------------------------------------------------

* The cell's beta multiplier alone, device for device, on its own supply.
* It has no start-up, output sink or power-down switch, and the cell
* under test is not part of it, so a fault in the cell or its layout
* leaves the expectation where it is; tests/test_bias_core.py holds the
* copy to the cell. The zero state is a solution too, so the nodeset
* starts the operating point in the conducting one.
.subckt bias_core VDD VSS
XMN1   vgn   vgn   VSS   VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2A  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2B  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2C  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2D  vgp   vgn   nr    VSS  sky130_fd_pr__nfet_01v8     W=2    L=2    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMP3   vgp   vgp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMP4   vgn   vgp   VDD   VDD  sky130_fd_pr__pfet_01v8_lvt W=8    L=2    ad=2.32  as=2.32  pd=16.58 ps=16.58
XR1    nr    VSS   VSS        sky130_fd_pr__res_high_po_0p69 l=65
.ends bias_core

VDDC   vddc   0      {vdd}
XCORE  vddc   0      bias_core
.nodeset v(xcore.vgn)=0.6 v(xcore.vgp)={vdd - 0.6}

.control
set num_threads=1
save i(vddb) i(vddc) v(tsupply)

* Expected current
* The transient leaves the operating point's plot behind, so the
* expected current is carried over in a variable.
op
let ramp_end = v(tsupply)
let run_end = ramp_end + 35e-6
let ib_expected = -i(vddc)
set ib_expected = $&ib_expected

* Ramp, power-down and release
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

* Power-down current
meas tran pd_current avg ibias from=$&pd_avg to=$&release

* Level window
* A core within twenty times the power-down leakage has fallen into its
* zero state, which is no expectation, so the window is closed.
let ib_expected = $ib_expected
let dead        = ib_expected lt 20 * pd_current
let level_low   = 0.7 * ib_expected
let level_high  = 1.3 * ib_expected
if dead
  let level_low  = 0
  let level_high = 0
end

* Settling is read from the last sample outside the band, so no search
* can fail and leave an earlier value behind. A final current outside
* the window never started, and takes the whole window after its event.

* Supply ramp
meas tran ramp_final avg ibias from=$&ramp_avg to=$&pd_rise
let ramp_band = abs(ibias - ramp_final) gt 0.1 * ramp_final
let ramp_span = (time ge ramp_from) and (time le pd_rise)
let ramp_last = vecmax(ramp_band * ramp_span * time)
let t_ramp = 0
if ramp_last > ramp_from
  let t_ramp = ramp_last - ramp_from
end
if (ramp_final < level_low) or (ramp_final > level_high)
  let t_ramp = pd_rise - ramp_from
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

* Start-up branch after start
* The bare core draws what the cell would without its start-up, so the
* cell's current above it is the start-up branch's, with whatever its
* injection pulls through the mirror. The larger event is kept.
let startup_ua = (release_final - ib_expected) * 1e6
if ramp_final > release_final
  let startup_ua = (ramp_final - ib_expected) * 1e6
end
print t_start_us t_ramp_us t_release_us ib_expected_ua ib_end_ua ib_ramp_ua ib_error_pct startup_ua pd_ua
.endc
