Coeda wake-up glitch at code 0

* ------------------------------------------------------------------
* wakezero.sp   Excursion of OUT after PD release at code 0
* ------------------------------------------------------------------

.include ../cells/coeda_cosim.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset, code 0 and power-down
* ------------------------------------------------------------------

* Code 0 is registered before PD rises at 4 us. PD falls at 18.003 us,
* 3 ns after a rising clock edge, after a 14 us sleep.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      PWL(0 0 4u 0 4.001u {vdd} 18.003u {vdd} 18.004u 0)
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k
VLOW   slow   0      0
RC7    slow   code7  1k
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

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda_cosim
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

* The maximum step is 20 ns, as in the benches with a 20 ns print step.
* The 5 ns that the print step set before cost the run about twice the
* time, and moved wake_glitch_lsb by no more than 0.004 LSB at any corner.
.option klu

.control
save v(out)
tran 5n 24u 0 20n
let lsb = 0.6 / 272
let ideal = 0.2
meas tran final avg v(out) from=23u to=24u
meas tran peak max v(out) from=18.003u to=24u
meas tran dip min v(out) from=18.003u to=24u

* The excursion is taken above the lower of the settled and the ideal
* level, so an output that settles high still shows as a glitch.
let base = final
if ideal < final
  let base = ideal
end
let wake_glitch_lsb = (peak - base) / lsb
let zero_level_lsb = abs(final - ideal) / lsb
let dip_lsb = (final - dip) / lsb
print wake_glitch_lsb zero_level_lsb dip_lsb
wrdata wakezero.txt v(out)
.endc
