Coeda12 test mux on-resistance over the output span and off leakage

* ------------------------------------------------------------------
* tmux12.sp   12-bit test mux on-resistance and leakage
* ------------------------------------------------------------------

.include ../cells/coeda12_tmux.spice

* ------------------------------------------------------------------
* On: IN swept, OUT held 1 mV below it
* ------------------------------------------------------------------

* OUT sits below IN as the tester's 1 Mohm pulls it, and the mux's
* current returns through VDROP, so R = 1 mV / i(vdrop).
VDD      vdd      0       {vdd}
VIN      in       0       0.2
VDROP    in       out     1m
XON      vdd 0 vdd in out              coeda12_tmux

* ------------------------------------------------------------------
* Off in test and normal use: IN at the top of the span, OUT at the bottom
* ------------------------------------------------------------------

VDDOFF   vddoff   0       {vdd}
VINOFF   inoff    0       0.7625
VOUTOFF  outoff   0       0.2
XOFF     vddoff 0 0 inoff outoff       coeda12_tmux

* ------------------------------------------------------------------
* Off in power-down: IN parked at VREFL, OUT pulled to 0 by the tester
* ------------------------------------------------------------------

VDDPD    vddpd    0       {vdd}
VINPD    inpd     0       0.2
VOUTPD   outpd    0       0
XPD      vddpd 0 0 inpd outpd          coeda12_tmux

.control
set num_threads=1
save i(vdrop) in i(vinoff) i(voutoff) i(vddoff) i(vinpd) i(vddpd)

dc VIN 0.2 0.7625 2.5m

* On-resistance
let ron         = 1m / abs(i(vdrop))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_peak_v  = vecmax((ron ge ron_max_ohm) * in)

* Off leakage, the larger of the two terminals' currents
let leak_in     = abs(i(vinoff)[0])
let leak_out    = abs(i(voutoff)[0])
let off_leak_na = leak_in * 1e9
if leak_out > leak_in
  let off_leak_na = leak_out * 1e9
end
let off_supply_na = abs(i(vddoff)[0]) * 1e9

* Power-down, from VREFL through OUT and from VDD
let pd_leak_na   = abs(i(vinpd)[0]) * 1e9
let pd_supply_na = abs(i(vddpd)[0]) * 1e9

print ron_max_ohm ron_min_ohm ron_peak_v off_leak_na off_supply_na pd_leak_na pd_supply_na
.endc

.end
