* ----------------------------------------------------------------------------
* coils.spice   lumped tank coils with inductive-divider base taps
* ----------------------------------------------------------------------------

.subckt coils c1 c2 b1 b2 vcc

* Coil values
* k_f = 0.5 L1 / (0.5 L1 + L2) = 0.28. The pair's least VCE is
* VBE - (1 + k_f) A - Ic (rcx + rci + re), which at 105 C leaves the pair out
* of saturation at 0.44 V of swing only with k_f at 0.3 or below.
.param l_half = 17p              $ half of L1, centre tap at vcc
.param l_tap  = 43.7p            $ L2 and L3, tap to collector
.param q_coil = 12               $ at 60 GHz
.param f_q    = 60g

* c1 side
* Loss is a series resistor of 2 pi f L / Q, so Q rises with frequency as in a
* drawn spiral with skin effect neglected.
l2      c1      c1_l2    {l_tap}
r2      c1_l2   b2       {6.2832*f_q*l_tap/q_coil}
l1a     b2      b2_l1    {l_half}
r1a     b2_l1   vcc      {6.2832*f_q*l_half/q_coil}

* c2 side
l1b     vcc     b1_l1    {l_half}
r1b     b1_l1   b1       {6.2832*f_q*l_half/q_coil}
l3      b1      c2_l3    {l_tap}
r3      c2_l3   c2       {6.2832*f_q*l_tap/q_coil}

.ends coils
