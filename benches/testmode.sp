Coeda test mode at 1 MHz against the DC transfer curve

* ------------------------------------------------------------------
* testmode.sp   Every code at ATEST against its DC value
* ------------------------------------------------------------------

.include ../cells/coeda.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------

VDD    vdd    0      PWL(0 0 1u {vdd})
VREFH  refh   0      0.8
RREFH  refh   vrefh  20
VREFL  refl   0      0.2
RREFL  refl   vrefl  20

* ------------------------------------------------------------------
* Clock, reset and test mode
* ------------------------------------------------------------------

* TEST rises at 5.5 us and code 0 is presented at once. The
* synchroniser lets the counter step from the edge of 8 us, so code n
* is presented from (7 + n) us and held until the next edge.
VCLK   sclk   0      PULSE(0 {vdd} 1u 1n 1n 0.499u 1u)
RCLK   sclk   clk    1k
VRST   srst   0      PWL(0 0 2.3u 0 2.301u {vdd})
RRST   srst   rst_n  1k
VPD    spd    0      0
RPD    spd    pd     1k
VTEST  stest  0      PWL(0 0 5.5u 0 5.501u {vdd})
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
* Macro and tester load
* ------------------------------------------------------------------

XDUT   vdd 0 vrefh vrefl clk rst_n pd test code7 code6 code5 code4 code3 code2 code1 code0 out atest done coeda
CLOAD  out    0      2p
RATE   atest  0      1meg
CATE   atest  0      24p

* ------------------------------------------------------------------
* Reference core for the DC value of OUT at each code
* ------------------------------------------------------------------

VCODE  code   0      0
B7     s7     0      V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
B6     s6     0      V = {vdd} * (floor(v(code) / 64)  - 2 * floor(v(code) / 128))
B5     s5     0      V = {vdd} * (floor(v(code) / 32)  - 2 * floor(v(code) / 64))
B4     s4     0      V = {vdd} * (floor(v(code) / 16)  - 2 * floor(v(code) / 32))
B3     s3     0      V = {vdd} * (floor(v(code) / 8)   - 2 * floor(v(code) / 16))
B2     s2     0      V = {vdd} * (floor(v(code) / 4)   - 2 * floor(v(code) / 8))
B1     s1     0      V = {vdd} * (floor(v(code) / 2)   - 2 * floor(v(code) / 4))
B0     s0     0      V = {vdd} * (floor(v(code))       - 2 * floor(v(code) / 2))
R7     s7     d7     1k
R6     s6     d6     1k
R5     s5     d5     1k
R4     s4     d4     1k
R3     s3     d3     1k
R2     s2     d2     1k
R1     s1     d1     1k
R0     s0     d0     1k
VREFHR refhr  0      0.8
RREFHR refhr  vrefhr 20
VREFLR reflr  0      0.2
RREFLR reflr  vreflr 20
VDDR   vddr   0      {vdd}
VOFF   soff   0      0
RPDAR  soff   pdar   1k
RTENR  soff   tenr   1k
XREF   vddr 0 vrefhr vreflr d7 d6 d5 d4 d3 d2 d1 d0 pdar tenr outref atestref coeda_analog
CLOADR outref 0      2p
RATER  atestref 0    1meg
CATER  atestref 0    24p

* KLU cuts the run time of this 265 us transient by about a quarter.
* In the kit's compatibility mode every .dc point is solved as a new
* operating point, so noopiter skips the plain Newton that always fails
* there and goes straight to gmin stepping, at half the time and with the
* same values.
.option klu noopiter

.control
save v(outref) v(atest)
dc VCODE 0.5 255.5 1
let dc_out = v(outref)
* Keep the maximum step at its default. At 100 ns the sequencer's counter
* skipped codes at ff (27 to 31, 35 to 39), and the bench read 9.1 LSB.
tran 20n 265u

let lsb = 0.6 / 272
let first_edge = 7e-6
let worst = 0
let worst_code = 0
let index = 0
echo "code,atest_v,dc_v" > testmode.csv
while index < 256
  let sample = first_edge + (index + 1) * 1e-6 - 10e-9
  meas tran level find v(atest) at=$&sample
  let reference = dc1.dc_out[index]
  echo "$&index,$&level,$&reference" >> testmode.csv
  let error = abs(level - reference) / lsb
  if error > worst
    let worst = error
    let worst_code = index
  end
  let index = index + 1
end
let code_err_lsb = worst
print code_err_lsb worst_code
.endc
