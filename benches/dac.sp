* ----------------------------------------------------------------------------
* dac.sp   tail DAC current per code and nonlinearity
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* The tail node is held one VBE under vcc, where the pair's emitters sit, so
* the output legs see the headroom that they have in the macro.

.param band_sel = 7            $ band 7 draws the largest current
.param code_sel = 0
.param vcc_level = {vdd}        $ the range switch's gate is driven from vcc
.param vbe      = 0.9          $ pair VBE at the DAC's output

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vcc      vcc_s    0        {vdd}
rcc      vcc_s    vcc      0.2
vddl     vddl_s   0        {vddl}
rddl     vddl_s   vddl     0.5
iref     vcc      iref     100u
rref     vcc      iref     200k
vtail    tail_s   0        {vdd - vbe}
rtail    tail_s   tail     1

* ----------------------------------------------------------------------------
* Band and code inputs
* ----------------------------------------------------------------------------

vband0   band0    0        {vddl * (band_sel % 2)}
vband1   band1    0        {vddl * (floor(band_sel / 2) % 2)}
vband2   band2    0        {vddl * (floor(band_sel / 4) % 2)}
vcode0   code0    0        {vddl * (code_sel % 2)}
vcode1   code1    0        {vddl * (floor(code_sel / 2) % 2)}
vcode2   code2    0        {vddl * (floor(code_sel / 4) % 2)}
vcode3   code3    0        {vddl * (floor(code_sel / 8) % 2)}
vcode4   code4    0        {vddl * (floor(code_sel / 16) % 2)}
vcode5   code5    0        {vcc_level * (1 - floor(code_sel / 32) % 2)}

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------

xdac     tail  iref  nbias  code0  code1  code2  code3  code4  code5
+        band0  band1  band2  vcc  vddl  0                    tail_dac

.control
set num_threads=1
option noinit

* KLU, because the array's units are each their own devices here
option klu

* ----------------------------------------------------------------------------
* Current per code
* ----------------------------------------------------------------------------

* The tail node is held, so each leg's current depends only on the gate
* line, and a code's current is code 0's plus the steps of its bits. Each
* range runs code 0, its five single bits and code 31, and the other codes
* are built from the bits. The direct code 31 checks the sum.

compose measured values 0 1 2 4 8 16 31 32 33 34 36 40 48 63
let direct = vector(14) * 0
let slot = 0
while slot < 14
  let code = measured[slot]
  alterparam code_sel = $&code
  reset
  op
  let direct[slot] = -i(vtail)
  destroy all
  let slot = slot + 1
end

let currents = vector(64) * 0
let code = 0
while code < 64
  let base = 7 * floor(code / 32)
  let value = direct[base]
  let rest = code % 32
  let bit = 0
  while bit < 5
    if floor(rest / 2^bit) % 2 = 1
      let value = value + direct[base + bit + 1] - direct[base]
    end
    let bit = bit + 1
  end
  let currents[code] = value
  let code = code + 1
end

let sum_error = max(abs(currents[31] - direct[6]), abs(currents[63] - direct[13]))
let sum_error_ua = sum_error * 1e6
echo "sum_error_ua = $&sum_error_ua"

* ----------------------------------------------------------------------------
* Nonlinearity in each range, and the step between the ranges
* ----------------------------------------------------------------------------
* Each range's LSB is its own end-point slope. The overlap of the ranges is
* the lower range's code 31 less the upper range's code 0, in the lower
* range's LSB. The search needs it at 0 or above, or the currents between
* the two codes cannot be reached.

let lsb_low  = (currents[31] - currents[0]) / 31
let lsb_high = (currents[63] - currents[32]) / 31
if lsb_low <= 0 or lsb_high <= 0
  echo "dac: current does not rise with the code"
  echo "dnl_lsb = 99"
  quit 1
end

let dnl_worst = 0
let code = 0
while code < 63
  if code < 31
    let dnl = abs((currents[code + 1] - currents[code]) / lsb_low - 1)
  else
    let dnl = abs((currents[code + 1] - currents[code]) / lsb_high - 1)
  end
  if code <> 31 and dnl > dnl_worst
    let dnl_worst = dnl
  end
  let code = code + 1
end
let overlap = (currents[31] - currents[32]) / lsb_low

let i_code0  = currents[0] * 1000
let i_code32 = currents[32] * 1000
let i_code63 = currents[63] * 1000
let lsb_ua   = lsb_low * 1e6
let ratio    = currents[32] / currents[0]
echo "i_code0_ma = $&i_code0"
echo "i_code32_ma = $&i_code32"
echo "i_code63_ma = $&i_code63"
echo "lsb_ua = $&lsb_ua"
echo "range_ratio = $&ratio"
echo "range_overlap_lsb = $&overlap"
echo "dnl_lsb = $&dnl_worst"
.endc
.end
