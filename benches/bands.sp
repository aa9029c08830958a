* ----------------------------------------------------------------------------
* bands.sp   band edges at vtune 0.2 and 1.2 V, calibrated codes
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
vtune    vtune_s  0        {tune_sel}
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

* Capacitor corner, read by the control section to find the corner's codes
vcapkey  capkey   0        {cap_cpara}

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
.param tune_sel = 0.2
.param code_sel = 32

* Start near steady amplitude
* The imbalance is set on the varactor gates, which couple to the tank through
* capacitors. Set on the tank itself it would drive amperes through the coils
* in the operating point.
.ic v(xdut.xvar.vg1)={vddl + 0.35} v(xdut.xvar.vg2)={vddl - 0.35}

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Calibrated codes
* ----------------------------------------------------------------------------
* Each band is held at the code that the search ends on at this corner. The
* tank's frequency rises as its swing falls, through the pair's and the
* varactor's large-signal capacitance, and the first trial, code 32, which
* the macro holds for one clock only, swings 0.6 V at fast_cold and does not
* sustain oscillation at slow_hot.

.include band_codes.inc

* Corner, by supply, temperature and capacitor corner
let supply  = @vcc[dc]
let cap     = @vcapkey[dc]
let celsius = $temp
let row     = -1
let entry   = 0
while entry < band_code_corners
  if abs(band_code_vdd[entry] - supply) < 0.005
    if abs(band_code_temp[entry] - celsius) < 0.5
      if abs(band_code_cap[entry] - cap) < 0.005
        let row = entry
      end
    end
  end
  let entry = entry + 1
end

* ----------------------------------------------------------------------------
* Band edges
* ----------------------------------------------------------------------------
* Twenty periods are counted from the first crossing after 1.1 ns. The swing
* from 0.8 to 1.1 ns and during the count must agree within 2 mV, and band 7
* moves 3.5 MHz a mV of swing. The weakest tank takes about 0.8 ns to grow
* from the seed to its swing. Band 7 run to 6 ns at slow_hot read 12 MHz
* over the count, at its calibrated code and vtune 0.2 V, and to 3 ns at
* fast_cold 2 MHz over it.

let lows   = vector(8) * 0
let highs  = vector(8) * 0
let failed = 0
if row < 0
  echo "bands: no calibrated codes for $&supply V, $&celsius C, cap_cpara $&cap"
  let failed = 1
end

let band = 0
while band < 8
  if row < 0
    break
  end
  let code = band_code_table[8 * row + band]
  alterparam band_sel = $&band
  alterparam code_sel = $&code
  set index = $&band
  echo "code_b{$index} = $&code"

  let tune = 0.2
  while tune < 1.3
    alterparam tune_sel = $&tune
    reset

* reset loads the header's options again, gear at reltol 1e-4 without KLU,
* so the deck's own are set after it. Gear's numerical dispersion read
* band 7 at fast_cold 0.42 GHz low at a 0.4 ps step. Trapezoidal
* integration at 0.2 ps reads it 0.03 GHz under a run at 0.05 ps.
* KLU's operating point failed in band 7 at the fast corner with the default
* gmin of 1e-12 S, where the default solver converges. gmin is set to
* 1e-11 S, which gave that run the default solver's 56.78 GHz and 0.387 V.
    option method=trap reltol=1e-3 gmin=1e-11
    option klu
    tran 0.2p 1.55n 0 0.2p

* A failed meas keeps its previous value, so each result starts from a
* value that fails the run.
    let t_first       = -1
    let t_last        = -1
    let before_top    = -1
    let before_bottom = 0
    let during_top    = -1
    let during_bottom = 0
    meas tran t_first when v(xdut.c1)=v(xdut.c2) rise=1  td=1.1n
    meas tran t_last  when v(xdut.c1)=v(xdut.c2) rise=21 td=1.1n
    let freq  = -1
    let swing = -1
    let drift = 1
    if t_first > 0
      if t_last > t_first
        meas tran before_top    max v(xdut.c1) from=0.8n to=1.1n
        meas tran before_bottom min v(xdut.c1) from=0.8n to=1.1n
        meas tran during_top    max v(xdut.c1) from=1.1n to=$&t_last
        meas tran during_bottom min v(xdut.c1) from=1.1n to=$&t_last
        if before_top > before_bottom
          if during_top > during_bottom
            let freq  = 20 / (t_last - t_first) / 1e9
            let swing = (during_top - during_bottom) / 2
            let drift = swing - (before_top - before_bottom) / 2
          end
        end
      end
    end
    if abs(drift) > 2e-3
      let freq = -1
    end
    set measured = "$&freq"
    set settled  = "$&swing"
    set moved    = "$&drift"

* Results are kept in the constants plot, which outlives each transient.
    destroy all
    if $measured < 0
      let failed = 1
    end
    if tune < 0.5
      let lows[band] = $measured
      set edge = low
    else
      let highs[band] = $measured
      set edge = high
    end
    echo "amp_b{$index}_{$edge}_v = $settled"
    echo "drift_b{$index}_{$edge}_v = $moved"
    echo "f_b{$index}_{$edge}_ghz = $measured"
    let tune = tune + 1
  end
  let band = band + 1
end

* Overlap of adjacent bands
if failed > 0
  echo "f_low_ghz = -1"
  echo "f_high_ghz = -1"
  echo "overlap_min_pct = -1"
else
  let overlap_min = 1000
  let band = 0
  while band < 7
    let top    = min(highs[band], highs[band + 1])
    let bottom = max(lows[band], lows[band + 1])
    let width  = min(highs[band] - lows[band], highs[band + 1] - lows[band + 1])
    let share  = 100 * (top - bottom) / width
    if share < overlap_min
      let overlap_min = share
    end
    let band = band + 1
  end

  let f_low  = min(vecmin(lows), vecmin(highs))
  let f_high = max(vecmax(lows), vecmax(highs))
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "overlap_min_pct = $&overlap_min"
end
.endc
.end
