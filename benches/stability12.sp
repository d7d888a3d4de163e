Coeda12 buffer loop gain into 2 pF and into the tester branch through coeda12_tmux

* ------------------------------------------------------------------
* stability12.sp   Buffer phase margin through the 12-bit mux
* ------------------------------------------------------------------

.include ../cells/coeda_bias.spice
.include ../cells/coeda_opamp.spice
.include ../cells/coeda12_tmux.spice

* ------------------------------------------------------------------
* Supplies, references and inputs
* ------------------------------------------------------------------

VDD    vdd     0       {vdd}
VREFL  refl    0       0.2
RREFL  refl    vrefl   1
VPD    spd     0       0
RPD    spd     pda     1k
VTEN   sten    0       {vdd}
RTEN   sten    ten     1k

* The 12-bit network's output resistance is 256R/273. One unit of the
* network's own resistor stands in for it, 7 % high, and follows the corner.
VIN    sin     0       0.2
XRINL  sin     inpl    0       sky130_fd_pr__res_high_po_5p73 L=240
XRINT  sin     inpt    0       sky130_fd_pr__res_high_po_5p73 L=240

* ------------------------------------------------------------------
* Copy with 2 pF on OUT
* ------------------------------------------------------------------

XBIASL vdd 0 pda ibl                                coeda_bias
XOPL   vdd 0 inpl innl outl ibl pda vrefl           coeda_opamp
CLOADL outl    0       2p

* Loop-gain probe: the inductor closes the loop at DC and the capacitor
* injects the AC. Keep them at 1 MH and 1 uF. The customary 1 GH and 1 F
* leave the AC matrix so ill-conditioned that the 2 pF copy's loop gain
* changed by 1 degree at its crossing with an edit to the other copy.
LPRBL  outl    innl    1meg
CPRBL  innl    acl     1u
VACL   acl     0       0 ac 1

* ------------------------------------------------------------------
* Copy with 2 pF and the tester branch through the 12-bit mux
* ------------------------------------------------------------------

XBIAST vdd 0 pda ibt                                coeda_bias
XOPT   vdd 0 inpt innt outt ibt pda vrefl           coeda_opamp
CLOADT outt    0       2p
XMUX   vdd 0 ten outt atest                         coeda12_tmux
CATE   atest   0       24p
RATE   atest   0       1meg

LPRBT  outt    innt    1meg
CPRBT  innt    act     1u
VACT   act     0       0 ac 1

* ------------------------------------------------------------------
* Sweep of input levels
* ------------------------------------------------------------------

.control
set num_threads=1
let pm_load      = 360
let pm_tester    = 360
let level_load   = 0
let level_tester = 0
let gain_worst   = 1000
let gbw_worst    = 1e12

foreach level 0.2 0.48 0.7625
  alter vin dc = $level
  ac dec 50 10 1g

  let loop_load    = -v(outl) / v(innl)
  let loop_tester  = -v(outt) / v(innt)
  let mag_load     = db(loop_load)
  let mag_tester   = db(loop_tester)
  let phase_load   = 180 / pi * cph(loop_load)
  let phase_tester = 180 / pi * cph(loop_tester)

  * Reset before each run, because a failed meas keeps its old value.
  * A phase of -180 gives a margin of 0, so a missing crossing fails.
  let gain_load_db           = 0
  let gain_tester_db         = 0
  let unity_load_hz          = 0
  let unity_tester_hz        = 0
  let phase_load_first_deg   = -180
  let phase_load_last_deg    = -180
  let phase_tester_first_deg = -180
  let phase_tester_last_deg  = -180
  meas ac gain_load_db    find mag_load   at=10
  meas ac gain_tester_db  find mag_tester at=10
  meas ac unity_load_hz   when mag_load=0   fall=1
  meas ac unity_tester_hz when mag_tester=0 fall=1

  * A loop gain that comes back up through 0 dB is judged at both crossings.
  meas ac phase_load_first_deg   find phase_load   when mag_load=0   fall=1
  meas ac phase_load_last_deg    find phase_load   when mag_load=0   fall=last
  meas ac phase_tester_first_deg find phase_tester when mag_tester=0 fall=1
  meas ac phase_tester_last_deg  find phase_tester when mag_tester=0 fall=last

  let margin_load_first   = 180 + phase_load_first_deg
  let margin_load_last    = 180 + phase_load_last_deg
  let margin_tester_first = 180 + phase_tester_first_deg
  let margin_tester_last  = 180 + phase_tester_last_deg
  let margin_load   = margin_load_first
  let margin_tester = margin_tester_first
  if margin_load_last < margin_load
    let margin_load = margin_load_last
  end
  if margin_tester_last < margin_tester
    let margin_tester = margin_tester_last
  end

  * Worst over the levels
  if margin_load < pm_load
    let pm_load    = margin_load
    let level_load = $level
  end
  if margin_tester < pm_tester
    let pm_tester    = margin_tester
    let level_tester = $level
  end
  if gain_load_db < gain_worst
    let gain_worst = gain_load_db
  end
  if gain_tester_db < gain_worst
    let gain_worst = gain_tester_db
  end
  if unity_load_hz < gbw_worst
    let gbw_worst = unity_load_hz
  end
  let unity_tester_mhz = unity_tester_hz / 1e6
  echo "INP $level V: margin $&margin_load deg into 2 pF, $&margin_tester deg into the tester branch, crossing at $&unity_tester_mhz MHz"

  * Loop gain and phase for the datasheet
  wrdata loop12_{$level}.txt mag_load phase_load mag_tester phase_tester
end

let gbw_mhz = gbw_worst / 1e6
echo "pm12_load_deg = $&pm_load"
echo "pm12_tester_deg = $&pm_tester"
echo "pm12_load_level_v = $&level_load"
echo "pm12_tester_level_v = $&level_tester"
echo "gain12_db = $&gain_worst"
echo "gbw12_mhz = $&gbw_mhz"
.endc

.end
