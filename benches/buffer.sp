Coeda extracted buffer loop gain into 2 pF and into the tester branch

* ------------------------------------------------------------------
* buffer.sp   Extracted buffer phase margin and unity-gain frequency
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice
.include ../cells/coeda_tmux.spice

* ------------------------------------------------------------------
* Supplies, references and inputs
* ------------------------------------------------------------------

VDD    vdd     0       {vdd}
VREFL  refl    0       0.2
RREFL  refl    vrefl   20
VPD    spd     0       0
RPD    spd     pda     1k
VTEN   sten    0       {vdd}
RTEN   sten    ten     1k

* One unit of the ladder's own resistor stands in for its output
* resistance (16R/17), 6 % high, and follows the corner.
VIN    sin     0       0.2
XRINL  sin     inpl    0       sky130_fd_pr__res_high_po_5p73 L=240
XRINT  sin     inpt    0       sky130_fd_pr__res_high_po_5p73 L=240

* ------------------------------------------------------------------
* Buffer into 2 pF
* ------------------------------------------------------------------

XBIASL vdd 0 pda ibl                                coeda_bias
XOPL   vdd 0 inpl innl outl ibl pda vrefl           coeda_opamp
CLOADL outl    0       2p

* Loop-gain probe: 1 GH closes the loop at DC, 1 F injects the AC.
LPRBL  outl    innl    1g
CPRBL  innl    acl     1
VACL   acl     0       0 ac 1

* ------------------------------------------------------------------
* Buffer into 2 pF and the tester branch through the mux
* ------------------------------------------------------------------

XBIAST vdd 0 pda ibt                                coeda_bias
XOPT   vdd 0 inpt innt outt ibt pda vrefl           coeda_opamp
CLOADT outt    0       2p
XMUX   vdd 0 ten outt atest                         coeda_tmux
CATE   atest   0       24p
RATE   atest   0       1meg

LPRBT  outt    innt    1g
CPRBT  innt    act     1
VACT   act     0       0 ac 1

* ------------------------------------------------------------------
* Sweep of input levels
* ------------------------------------------------------------------

.control
set num_threads=1
save outl innl outt innt
let pm_load   = 360
let pm_tester = 360
let ugf_worst = 1e12

foreach level 0.2 0.48 0.7625
  alter vin dc = $level
  op
  ac dec 50 10 1g

  let loop_load    = -v(outl) / v(innl)
  let loop_tester  = -v(outt) / v(innt)
  let mag_load     = db(loop_load)
  let mag_tester   = db(loop_tester)
  let phase_load   = 180 / pi * cph(loop_load)
  let phase_tester = 180 / pi * cph(loop_tester)

  * Reset before each run, because a failed meas keeps its old value.
  * A phase of -180 gives a margin of 0, so a missing crossing fails.
  let unity_load_hz          = 0
  let phase_load_first_deg   = -180
  let phase_load_last_deg    = -180
  let phase_tester_first_deg = -180
  let phase_tester_last_deg  = -180
  meas ac unity_load_hz when mag_load=0 fall=1

  * A loop gain that comes back up through 0 dB is judged at both crossings.
  meas ac phase_load_first_deg   find phase_load   when mag_load=0   fall=1
  meas ac phase_load_last_deg    find phase_load   when mag_load=0   fall=last
  meas ac phase_tester_first_deg find phase_tester when mag_tester=0 fall=1
  meas ac phase_tester_last_deg  find phase_tester when mag_tester=0 fall=last

  let margin_load_first   = 180 + phase_load_first_deg
  let margin_load_last    = 180 + phase_load_last_deg
  let margin_tester_first = 180 + phase_tester_first_deg
  let margin_tester_last  = 180 + phase_tester_last_deg

  * Worst over the levels
  if margin_load_first < pm_load
    let pm_load = margin_load_first
  end
  if margin_load_last < pm_load
    let pm_load = margin_load_last
  end
  if margin_tester_first < pm_tester
    let pm_tester = margin_tester_first
  end
  if margin_tester_last < pm_tester
    let pm_tester = margin_tester_last
  end
  if unity_load_hz < ugf_worst
    let ugf_worst = unity_load_hz
  end
  echo "INP $level V: margin $&margin_load_first deg into 2 pF, $&margin_tester_first deg into the tester branch"
end

let ugf_mhz = ugf_worst / 1e6
echo "pm_tester_deg = $&pm_tester"
echo "pm_load_deg = $&pm_load"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
