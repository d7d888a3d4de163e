Coeda12 output noise at codes 0, 2048 and 4095

* ------------------------------------------------------------------
* noise12.sp   Output noise density and total at three codes
* ------------------------------------------------------------------

.include ../cells/coeda12_analog.spice

* ------------------------------------------------------------------
* Unit resistor alone
* ------------------------------------------------------------------

IUNIT  0      unit   dc 10u ac 1
XUNIT  unit   0      0      sky130_fd_pr__res_high_po_5p73 L=240
BTEMP  temp   0      V = temper

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

* VREFH carries the unit AC source that .noise takes as its input.
VDD    vdd    0      {vdd}
VREFH  refh   0      dc 0.8 ac 1
RREFH  refh   vrefh  1
VREFL  refl   0      0.2
RREFL  refl   vrefl  1

* ------------------------------------------------------------------
* Code bits, set by the control block
* ------------------------------------------------------------------

VD11   s11   0      0
VD10   s10   0      0
VD9    s9    0      0
VD8    s8    0      0
VD7    s7    0      0
VD6    s6    0      0
VD5    s5    0      0
VD4    s4    0      0
VD3    s3    0      0
VD2    s2    0      0
VD1    s1    0      0
VD0    s0    0      0
R11    s11   d11   1k
R10    s10   d10   1k
R9     s9    d9    1k
R8     s8    d8    1k
R7     s7    d7    1k
R6     s6    d6    1k
R5     s5    d5    1k
R4     s4    d4    1k
R3     s3    d3    1k
R2     s2    d2    1k
R1     s1    d1    1k
R0     s0    d0    1k

* ------------------------------------------------------------------
* Modes: awake, test pin open
* ------------------------------------------------------------------

VPDA   spda   0      0
RPDA   spda   pda    1k
VTEN   sten   0      0
RTEN   sten   ten    1k

* ------------------------------------------------------------------
* Core and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 pda ten out atest
+      coeda12_analog
CLOAD  out    0      2p
RTEST  atest  0      1meg
CTEST  atest  0      24p

* KLU gives wrong noise spectra, so the deck asks for Sparse 1.3.
.option sparse

.control
set num_threads=1

* Results live in the constant plot, which every later plot can read.
let supply     = 0
let kelvin_op  = 0
let unit_ohm   = 0
let unit_ratio = 0
let density    = 0
let total      = 0
let worst_uv   = 0
let lsb_volt   = 0.6 / 4368

* ------------------------------------------------------------------
* Unit resistor against 4kTR
* ------------------------------------------------------------------

op
set operating = $curplot
setplot const
let supply    = {$operating}.v(vdd)
let kelvin_op = {$operating}.v(temp) + 273.15
let unit_ohm  = {$operating}.v(unit) / 10u

noise v(unit) iunit dec 20 100 1meg
setplot previous
set spectrum = $curplot
setplot const

* Index 20 of the sweep is 1 kHz.
let density    = {$spectrum}.onoise_spectrum[20]
let unit_ratio = density^2 / (4 * boltz * kelvin_op * unit_ohm)
let unit_kohm  = unit_ohm / 1k
echo "unit_kohm = $&unit_kohm"
echo "unit_noise_ratio = $&unit_ratio"

* Every later figure rests on the resistors' thermal noise, so the run
* stops with an error when the unit's is missing or wrong. The test is
* written so that a nan fails it too.
if not (unit_ratio >= 0.9 and unit_ratio <= 1.1)
  echo "Error: res_high_po unit noise is $&unit_ratio of 4kTR"
  quit 1
end

* ------------------------------------------------------------------
* Output noise at each code
* ------------------------------------------------------------------

foreach code 0 2048 4095
  foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
    let weight = 2^$bit
    let level  = supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vd$bit dc = $&level
  end

  noise v(out) vrefh dec 20 100 1meg
  set integrated = $curplot
  setplot previous
  set spectrum = $curplot
  setplot const

  * Indices 20, 40 and 60 are 1, 10 and 100 kHz.
  let density_1k   = {$spectrum}.onoise_spectrum[20] * 1e9
  let density_10k  = {$spectrum}.onoise_spectrum[40] * 1e9
  let density_100k = {$spectrum}.onoise_spectrum[60] * 1e9
  let total        = {$integrated}.onoise_total
  let total_uv     = total * 1e6
  let total_lsb    = total / lsb_volt
  echo "noise_c{$code}_1k_nv = $&density_1k"
  echo "noise_c{$code}_10k_nv = $&density_10k"
  echo "noise_c{$code}_100k_nv = $&density_100k"
  echo "noise_c{$code}_uv = $&total_uv"
  echo "noise_c{$code}_lsb = $&total_lsb"
  if total_uv > worst_uv
    let worst_uv = total_uv
  end

  * Network share, taken at VLAD, where the buffer adds almost nothing
  if $code = 2048
    noise v(xdut.vlad) vrefh dec 20 100 1meg
    set integrated = $curplot
    setplot const
    let network     = {$integrated}.onoise_total
    let network_uv  = network * 1e6
    let network_pct = 100 * (network / total)^2
    let buffer_uv   = 0
    if network < total
      let buffer_uv = sqrt(total^2 - network^2) * 1e6
    end
    echo "noise_c2048_network_uv = $&network_uv"
    echo "noise_c2048_buffer_uv = $&buffer_uv"
    echo "noise_c2048_network_pct = $&network_pct"
  end
end

* ------------------------------------------------------------------
* Worst code
* ------------------------------------------------------------------

let worst_lsb = worst_uv * 1e-6 / lsb_volt
echo "noise_uv = $&worst_uv"
echo "noise_lsb = $&worst_lsb"
.endc

.end
