Coeda whole macro converting eight codes through its register

* ------------------------------------------------------------------
* function.sp   Total unadjusted error over eight codes
* ------------------------------------------------------------------

.include ../cells/coeda.spice

.param tcode = 3u

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset and modes
* ------------------------------------------------------------------

VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      0
RPD    spd    pd     1k
VTEST  stest  0      0
RTEST  stest  test   1k

* ------------------------------------------------------------------
* Codes 0, 1, 15, 16, 127, 128, 254, 255
* ------------------------------------------------------------------

* Each code is applied on a falling clock edge (4.5 us, then every
* 2 us), registered on the next rising one and read 1.4 us later.
VC7    sc7    0      PWL(0 0 14.5u 0 14.501u {vdd})
VC6    sc6    0      PWL(0 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC5    sc5    0      PWL(0 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC4    sc4    0      PWL(0 0 10.5u 0 10.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC3    sc3    0      PWL(0 0 8.5u 0 8.501u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC2    sc2    0      PWL(0 0 8.5u 0 8.501u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC1    sc1    0      PWL(0 0 8.5u 0 8.501u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 16.5u 0 16.501u {vdd})
VC0    sc0    0      PWL(0 0 6.5u 0 6.501u {vdd} 10.5u {vdd} 10.501u 0 12.5u 0 12.501u {vdd} 14.5u {vdd} 14.501u 0 18.5u 0 18.501u {vdd})
RC7    sc7    code7  1k
RC6    sc6    code6  1k
RC5    sc5    code5  1k
RC4    sc4    code4  1k
RC3    sc3    code3  1k
RC2    sc2    code2  1k
RC1    sc1    code1  1k
RC0    sc0    code0  1k

* ------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

.option klu

.control
save v(out)
tran 20n 21u
let lsb = 0.6 / 272
let codes = vector(8)
let codes[1] = 1
let codes[2] = 15
let codes[3] = 16
let codes[4] = 127
let codes[5] = 128
let codes[6] = 254
let codes[7] = 255
let worst = 0
let index = 0
while index < 8
  let sample = 6.4e-6 + 2e-6 * index
  meas tran level find v(out) at=$&sample
  let thiscode = codes[index]
  let error = abs(level - 0.2 - thiscode * lsb) / lsb
  if error > worst
    let worst = error
  end
  echo "code $&thiscode out $&level V error $&error LSB"
  let index = index + 1
end
let err_lsb = worst
print err_lsb
.endc
