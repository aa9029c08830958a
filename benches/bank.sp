* ----------------------------------------------------------------------------
* bank.sp   band bank capacitance step and Q of each bit
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* Each bit is switched on alone and compared with all bits off. The step is
* the added capacitance per side, and its Q is the added susceptance over the
* added conductance, which is what the bit costs the tank.

.param band_sel = 0

* ----------------------------------------------------------------------------
* Supplies and differential drive
* ----------------------------------------------------------------------------
* The tank nodes sit at vcc in DC, as they do on the coils.

vcc      vcc      0        {vdd}
vc1      c1       vcc      dc 0  ac 0.5
vc2      c2       vcc      dc 0  ac 0.5  180

* ----------------------------------------------------------------------------
* Switch gates and bias resistors
* ----------------------------------------------------------------------------
* A closed switch's gate is at vddl and its bias at 0, an open one the
* reverse, as the drivers give them.

vgate0   gate0    0        {vddl * (band_sel % 2)}
vgate1   gate1    0        {vddl * (floor(band_sel / 2) % 2)}
vgate2   gate2    0        {vddl * (floor(band_sel / 4) % 2)}
vbias0   bias0    0        {vddl * (1 - band_sel % 2)}
vbias1   bias1    0        {vddl * (1 - floor(band_sel / 2) % 2)}
vbias2   bias2    0        {vddl * (1 - floor(band_sel / 4) % 2)}

* ----------------------------------------------------------------------------
* Bank
* ----------------------------------------------------------------------------

xbank    c1  c2  gate0  gate1  gate2  bias0  bias1  bias2  0  band_bank

.control
set num_threads=1
option noinit

* ----------------------------------------------------------------------------
* Admittance per side with all bits off, then each bit alone
* ----------------------------------------------------------------------------
* The current into c1 from the drive is -i(vc1), against 0.5 V per side.

let conductance = vector(4) * 0
let susceptance = vector(4) * 0
compose states values 0 1 2 4
let slot = 0
while slot < 4
  let state = states[slot]
  alterparam band_sel = $&state
  reset
  ac lin 1 60e9 60e9
  let admittance = -i(vc1) / 0.5
  let g_real = real(admittance)
  let b_real = imag(admittance)
  set g_value = "$&g_real"
  set b_value = "$&b_real"
  destroy all
  let conductance[slot] = $g_value
  let susceptance[slot] = $b_value
  let slot = slot + 1
end

* ----------------------------------------------------------------------------
* Steps, ratios and Q
* ----------------------------------------------------------------------------

let omega = 2 * pi * 60e9
let step = (susceptance - susceptance[0]) / omega * 1e15
let loss = conductance - conductance[0]
if step[1] <= 0
  echo "bank: bit 0 adds no capacitance"
  echo "q_min = -1"
  quit 1
end

let q_min = 1e6
let ratio_error = 0
let bit = 1
while bit < 4
  let q = (susceptance[bit] - susceptance[0]) / loss[bit]
  if q < q_min
    let q_min = q
  end
  let error = abs(step[bit] / (step[1] * 2^(bit - 1)) - 1) * 100
  if error > ratio_error
    let ratio_error = error
  end
  let bit_number = bit - 1
  set index = $&bit_number
  let value = step[bit]
  echo "step_b{$index}_ff = $&value"
  echo "q_b{$index} = $&q"
  let bit = bit + 1
end
echo "q_min = $&q_min"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
