* ----------------------------------------------------------------------------
* core_pair.spice   npn13G2 cross-coupled pair of the tank
* ----------------------------------------------------------------------------

.subckt core_pair c1 c2 b1 b2 tail gnd

* Pair
* Nx = 4 keeps the peak collector current of about 8 mA in band 7 under the
* kit's 3 mA per emitter unit at the sharpest point of the switching.
xq1  c1  b1  tail  gnd  npn13G2  Nx=4  $ Q1, collector c1
xq2  c2  b2  tail  gnd  npn13G2  Nx=4  $ Q2, separate instance

.ends core_pair
