Coeda buffer loop gain into 2 pF and into the tester branch

* ------------------------------------------------------------------
* stability.sp   Buffer phase margin at three input levels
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

* The network's output resistance is 16R/17. One unit of the network's
* own resistor stands in for it, 6 % high, and follows the corner.
VIN    sin     0       0.2
XRINL  sin     inpl    0       sky130_fd_pr__res_high_po_5p73 L=240
XRINT  sin     inpt    0       sky130_fd_pr__res_high_po_5p73 L=240

* The buffer's input switch, its two devices as XMIS and XMISP of
* coeda_opamp with their gates as when the input is selected, and 1 mV
* across them at the input level
VSWA   swa     0       0.2
VSWB   swb     0       0.199
XSWN   swa     vdd     swb     0       sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58
XSWP   swa     0       swb     vdd     sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ------------------------------------------------------------------
* Copy with 2 pF on OUT
* ------------------------------------------------------------------

XBIASL vdd 0 pda ibl                                coeda_bias
XOPL   vdd 0 inpl innl outl ibl pda vrefl           coeda_opamp
CLOADL outl    0       2p

* Loop-gain probe: 1 GH closes the loop at DC, 1 F injects the AC.
LPRBL  outl    innl    1g
CPRBL  innl    acl     1
VACL   acl     0       0 ac 1

* ------------------------------------------------------------------
* Copy with 2 pF and the tester branch through the mux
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
let pm_load    = 360
let pm_tester  = 360
let gain_worst = 1000
let gbw_worst  = 1e12
let switch_worst = 0

foreach level 0.2 0.48 0.7625
  alter vin dc = $level
  alter vswa dc = $level
  alter vswb dc = $level - 1m
  op
  let switch_ohm = 1m / i(vswb)
  if switch_ohm > switch_worst
    let switch_worst = switch_ohm
  end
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
  let phase_load_first_deg   = -180
  let phase_load_last_deg    = -180
  let phase_tester_first_deg = -180
  let phase_tester_last_deg  = -180
  meas ac gain_load_db   find mag_load   at=10
  meas ac gain_tester_db find mag_tester at=10
  meas ac unity_load_hz  when mag_load=0 fall=1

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
  if gain_load_db < gain_worst
    let gain_worst = gain_load_db
  end
  if gain_tester_db < gain_worst
    let gain_worst = gain_tester_db
  end
  if unity_load_hz < gbw_worst
    let gbw_worst = unity_load_hz
  end
  echo "INP $level V: margin $&margin_load_first deg into 2 pF, $&margin_tester_first deg into the tester branch"

  * Loop gain and phase for the datasheet
  wrdata loop_{$level}.txt mag_load phase_load mag_tester phase_tester
end

let gbw_mhz = gbw_worst / 1e6
let switch_kohm = switch_worst / 1k
let switch_us   = 1e6 / switch_worst
echo "pm_load_deg = $&pm_load"
echo "pm_tester_deg = $&pm_tester"
echo "gain_db = $&gain_worst"
echo "gbw_mhz = $&gbw_mhz"
echo "switch_kohm = $&switch_kohm"
echo "switch_us = $&switch_us"
.endc

.end
