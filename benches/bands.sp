* ----------------------------------------------------------------------------
* bands.sp   band edges at vtune 0.2 and 1.2 V, first trial code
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
vcode5   code5_s  0        {vddl}
rcode5   code5_s  code5    100
rcode0   code0    0        10k
rcode1   code1    0        10k
rcode2   code2    0        10k
rcode3   code3    0        10k
rcode4   code4    0        10k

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

* Start near steady amplitude
* The imbalance is set on the varactor gates, which couple to the tank through
* capacitors. Set on the tank itself it would drive amperes through the coils
* in the operating point.
.ic v(xdut.xvar.vg1)={vddl + 0.35} v(xdut.xvar.vg2)={vddl - 0.35}

.control
set num_threads=1
option noinit

* Trapezoidal integration at reltol 1e-3 gave the settled amplitude within
* 0.2 % of gear at 1e-4 in 0.6 of the time. Gear damps the tank numerically.
option method=trap reltol=1e-3

* KLU and the measured vectors only, for run time
option klu
save v(xdut.c1) v(xdut.c2)

let lows   = vector(8) * 0
let highs  = vector(8) * 0
let failed = 0
let band   = 0
while band < 8
  alterparam band_sel = $&band

* Crossings are counted from about 0.6 ns, after the tail mirrors settle,
* over twenty periods.
  let tune = 0.2
  while tune < 1.3
    alterparam tune_sel = $&tune
    reset
    tran 0.4p 1.2n 0 0.4p
    let t_first = -1
    let t_last  = -1
    meas tran t_first when v(xdut.c1)=v(xdut.c2) rise=40
    meas tran t_last  when v(xdut.c1)=v(xdut.c2) rise=60
    let freq = -1
    if t_first > 0
      if t_last > t_first
        let freq = 20 / (t_last - t_first) / 1e9
      end
    end
    set measured = "$&freq"

* Results are kept in the constants plot, which outlives each transient.
    destroy all
    if $measured < 0
      let failed = 1
    end
    if tune < 0.5
      let lows[band] = $measured
    else
      let highs[band] = $measured
    end
    let tune = tune + 1
  end

  set index = $&band
  let edge = lows[band]
  echo "f_b{$index}_low_ghz = $&edge"
  let edge = highs[band]
  echo "f_b{$index}_high_ghz = $&edge"
  let band = band + 1
end

* Overlap of adjacent bands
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

if failed > 0
  echo "f_low_ghz = -1"
  echo "f_high_ghz = -1"
  echo "overlap_min_pct = -1"
else
  let f_low  = min(vecmin(lows), vecmin(highs))
  let f_high = max(vecmax(lows), vecmax(highs))
  echo "f_low_ghz = $&f_low"
  echo "f_high_ghz = $&f_high"
  echo "overlap_min_pct = $&overlap_min"
end
.endc
.end
