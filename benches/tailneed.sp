* ----------------------------------------------------------------------------
* tailneed.sp   tank amplitude against an ideal tail current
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

vband0   band0    0        {vddl * (band_sel % 2)}
vband1   band1    0        {vddl * (floor(band_sel / 2) % 2)}
vband2   band2    0        {vddl * (floor(band_sel / 4) % 2)}

* ----------------------------------------------------------------------------
* Tank blocks with an ideal tail
* ----------------------------------------------------------------------------
* The blocks of lisvo_analog, with the DAC at code 0 of the lower range and a
* swept current added at the tail, so that the tail node keeps the DAC's
* capacitance. A probe in
* the DAC's output reads its share. The added current is a study stimulus,
* not part of the macro.

xcoils   c1  c2  b1  b2  vcc                                   coils
xcore    c1  c2  b1  b2  tail  0                               core_pair
xbank    c1  c2  gate0  gate1  gate2  bias0  bias1  bias2  0    band_bank
xvar     c1  c2  vtune  vddl  0                                varactor
xdac     dactail  iref  nbias  0  0  0  0  0  vcc
+        bandg0  bandg1  bandg2  vcc  vddl  0                  tail_dac
xdrv     band0  band1  band2  0  0  0  0  0  0
+        gate0  gate1  gate2  bias0  bias1  bias2  bandg0  bandg1  bandg2
+        codeg0  codeg1  codeg2  codeg3  codeg4  codeg5  vcc  vddl  0
+                                                              core_drivers
xdet     c1  c2  thn  thp  detector  replica  nbias  vcc  0    peak_detector
xcmp     detector  replica  nbias  vcc  vddl  0  cmp           comparator
xbuf     b1  b2  outp  outn  vcc  0                            buffer
xloadp   outp     0        cap_cmim     w=4.4u  l=4.4u
xloadn   outn     0        cap_cmim     w=4.4u  l=4.4u
xwc1     c1       0        cparasitic   c=5f
xwc2     c2       0        cparasitic   c=5f
xwb1     b1       0        cparasitic   c=2f
xwb2     b2       0        cparasitic   c=2f
xwtail   tail     0        cparasitic   c=4f

vprobe   dactail  tail     0
iextra   tail     0        {i_extra}

ikick    c2       c1       pulse(0 3m 20p 2p 2p 5p 1)

.param band_sel = 0
.param i_extra  = 0
.csparam band_now = {band}

.control
set num_threads=1
option noinit
option method=trap reltol=1e-3
option klu
save v(c1) v(c2) v(tail) i(vprobe)

* ----------------------------------------------------------------------------
* Amplitude and least VCE per current
* ----------------------------------------------------------------------------

compose currents values (-1.2m) (-0.9m) (-0.6m) (-0.3m) 0 0.5m 1m 2m 3m 4m 5m
let band = band_now
set band_name = $&band
alterparam band_sel = $&band

let slot = 0
while slot < 11
  let current = currents[slot]
  alterparam i_extra = $&current
  reset
  tran 0.4p 1.0n 0 0.4p

  let dac_mean = -1
  meas tran dac_mean avg i(vprobe) from=0.6n to=1.0n
  let swing    = -1
  let vce_low  = -1
  let vce_high = -1
  meas tran swing    pp  v(c1) from=0.6n to=1.0n
  let vce = v(c1) - v(tail)
  meas tran vce_low  min vce from=0.6n to=1.0n
  meas tran vce_high max vce from=0.6n to=1.0n
  let amp = swing / 2
  let milliamps = (current - dac_mean) * 1000
  set amp_text  = "$&amp"
  set ma_text   = "$&milliamps"
  set low_text  = "$&vce_low"
  set high_text = "$&vce_high"
  destroy all

  set current_name = $&slot
  echo "i_b{$band_name}_{$current_name}_ma = $ma_text"
  echo "amp_b{$band_name}_{$current_name}_v = $amp_text"
  echo "vce_min_b{$band_name}_{$current_name}_v = $low_text"
  echo "vce_max_b{$band_name}_{$current_name}_v = $high_text"
  let slot = slot + 1
end
.endc
.end
