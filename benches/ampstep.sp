* ----------------------------------------------------------------------------
* ampstep.sp   tank amplitude per tail code in one band
* ----------------------------------------------------------------------------

.include ../spice/lisvo_analog.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vcc      vcc_s    0        {vdd}
rcc      vcc_s    vcc      0.2
vddl     vddl_s   0        {vddl}
rddl     vddl_s   vddl     0.5
iref     vcc      iref     100u
rref     vcc      iref     200k
vtune    vtune_s  0        0.7
rtune    vtune_s  vtune    1k
vthn     thn_s    0        {vdd - 0.427}
rthn     thn_s    thn      1k
vthp     thp_s    0        {vdd - 0.1}
rthp     thp_s    thp      1k

* ----------------------------------------------------------------------------
* Band and code inputs
* ----------------------------------------------------------------------------

vband0   band0_s  0        {vddl * (band_sel % 2)}
vband1   band1_s  0        {vddl * (floor(band_sel / 2) % 2)}
vband2   band2_s  0        {vddl * (floor(band_sel / 4) % 2)}
rband0   band0_s  band0    100
rband1   band1_s  band1    100
rband2   band2_s  band2    100

vcode0   code0_s  0        {vddl * (code_sel % 2)}
vcode1   code1_s  0        {vddl * (floor(code_sel / 2) % 2)}
vcode2   code2_s  0        {vddl * (floor(code_sel / 4) % 2)}
vcode3   code3_s  0        {vddl * (floor(code_sel / 8) % 2)}
vcode4   code4_s  0        {vddl * (floor(code_sel / 16) % 2)}
vcode5   code5_s  0        {vddl * (floor(code_sel / 32) % 2)}
rcode0   code0_s  code0    100
rcode1   code1_s  code1    100
rcode2   code2_s  code2    100
rcode3   code3_s  code3    100
rcode4   code4_s  code4    100
rcode5   code5_s  code5    100

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

xdut     vcc 0 vddl iref vtune thn thp band0 band1 band2
+        code0 code1 code2 code3 code4 code5 cmp outp outn     lisvo_analog
xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u
xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u
xcmpload cmp_b    cmp      vddl   0     sg13g2_buf_1
xcmpwire cmp_b    0        cparasitic   c=2f

.param band_sel = 0
.param code_sel = 0
.csparam band_now = {band}

* ----------------------------------------------------------------------------
* Tank seed
* ----------------------------------------------------------------------------
* Kick the inner tank nodes with 21 fC at 20 ps, a bench stimulus. A seed on
* the varactor gates starts band 0 at 8 mV with the detector on the tank, and
* code 0 then needs 2 ns to settle.

ikick    xdut.c2  xdut.c1  pulse(0 3m 20p 2p 2p 5p 1)

.control
set num_threads=1
option noinit

* Integrate by the trapezoidal rule. Gear at 0.4 ps damps the tank numerically
* and reads the amplitude at code 0 4% low.
option method=trap reltol=1e-3

* KLU and the measured vector only, for run time
option klu
save v(xdut.c1)

* ----------------------------------------------------------------------------
* Codes and results
* ----------------------------------------------------------------------------
* One band a run, from the rows' band.

* Adjacent pairs at both ends and the middle of each range. Codes 31 and 32
* are not neighbours in current, since the ranges overlap.
compose codes values 0 1 15 16 30 31 32 33 47 48 62 63
compose pairs values 0 2 4 6 8 10

let amps       = vector(12) * 0
let failed     = 0
let settle_max = 0
let band       = band_now
set band_name  = $&band
alterparam band_sel = $&band

* ----------------------------------------------------------------------------
* Amplitude per code
* ----------------------------------------------------------------------------

let slot = 0
while slot < 12
  let code = codes[slot]
  alterparam code_sel = $&code
  reset
  tran 0.4p 1.0n 0 0.4p

* Read the swing from 0.6 ns, when the kicked tank has settled, and compare
* the window's halves to show what settling is left. Preset each measure to
* -1, because a failed measure keeps any earlier value.
  let swing       = -1
  let swing_early = -1
  let swing_late  = -1
  meas tran swing       pp v(xdut.c1) from=0.6n to=1.0n
  meas tran swing_early pp v(xdut.c1) from=0.6n to=0.8n
  meas tran swing_late  pp v(xdut.c1) from=0.8n to=1.0n
  let amp   = -1
  let drift = 0
  if swing > 0
    if swing_early > 0
      if swing_late > 0
        let amp   = swing / 2
        let drift = 500 * abs(swing_late - swing_early)
      end
    end
  end
  set measured = "$&amp"
  set drifted  = "$&drift"

* Results are kept in the constants plot, which outlives each transient.
  destroy all
  let amps[slot] = $measured
  if $measured < 0
    let failed = 1
  end
  if $drifted > settle_max
    let settle_max = $drifted
  end
  set code_name = $&code
  echo "amp_b{$band_name}_c{$code_name}_v = $measured"
  let slot = slot + 1
end

* ----------------------------------------------------------------------------
* Steps between adjacent codes
* ----------------------------------------------------------------------------

let step_max = 0
let pair     = 0
while pair < 6

* Step per pair
  let first = pairs[pair]
  let low   = amps[first]
  let high  = amps[first + 1]
  let step = 1000 * (high - low)
  if failed > 0
    let step = -1
  end
  let code_low  = codes[first]
  let code_high = codes[first + 1]
  set low_name  = $&code_low
  set high_name = $&code_high
  echo "step_b{$band_name}_c{$low_name}_c{$high_name}_mv = $&step"

* Largest by magnitude
  if abs(step) > step_max
    let step_max = abs(step)
  end
  let pair = pair + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if failed > 0
  let step_max   = -1
  let settle_max = -1
end
echo "step_max_b{$band_name}_mv = $&step_max"
let figure = amps[0]
echo "amp_code0_b{$band_name}_v = $&figure"
let figure = amps[6]
echo "amp_code32_b{$band_name}_v = $&figure"
let figure = amps[11]
echo "amp_code63_b{$band_name}_v = $&figure"
echo "settle_max_mv = $&settle_max"
.endc
.end
