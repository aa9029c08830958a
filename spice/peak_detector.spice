* ----------------------------------------------------------------------------
* peak_detector.spice   tank peak followers and replica, shared hold node
* ----------------------------------------------------------------------------

.subckt peak_detector c1 c2 thn thp detector replica nbias vcc gnd

* ----------------------------------------------------------------------------
* Coupling and bias of the follower bases
* ----------------------------------------------------------------------------
* 38 fF against about 5 fF at the base puts 0.89 of the tank swing on the
* follower and keeps the coupling ratio within 1% over the corners, because
* the cmim and HBT capacitances move the same way. Each fF more at a base
* raises the trip by about 9 mV.

xcc1   c1     base1  cap_cmim  w=5u    l=5u    $ 38 fF, coupling 0.89
xcc2   c2     base2  cap_cmim  w=5u    l=5u    $ 38 fF, coupling 0.89
xrb1   base1  thn    gnd  rhigh  w=0.5u  l=3u  $ 10 kohm, 0.5 ns bias settling
xrb2   base2  thn    gnd  rhigh  w=0.5u  l=3u  $ 10 kohm, 0.5 ns bias settling

* ----------------------------------------------------------------------------
* Peak followers
* ----------------------------------------------------------------------------

xqd1   detector  base1  hold  gnd  npn13G2  Nx=1  $ least tank load
xqd2   detector  base2  hold  gnd  npn13G2  Nx=1  $ least tank load

* ----------------------------------------------------------------------------
* Replica follower
* ----------------------------------------------------------------------------
* Four units at eight times the followers' average current run near the
* followers' peak current density, so the trip holds within 2 mV from -40 to
* 105 C. The base resistor gives the replica the followers' base-current drop.

xrr    replica_base  thp  gnd  rppd  w=1u  l=2.25u      $ 650 ohm, matches base drop
xqr1   replica  replica_base  hold  gnd  npn13G2  Nx=1  $ unit of four, averages mismatch
xqr2   replica  replica_base  hold  gnd  npn13G2  Nx=1  $ unit of four, averages mismatch
xqr3   replica  replica_base  hold  gnd  npn13G2  Nx=1  $ unit of four, averages mismatch
xqr4   replica  replica_base  hold  gnd  npn13G2  Nx=1  $ unit of four, averages mismatch

* ----------------------------------------------------------------------------
* Hold node
* ----------------------------------------------------------------------------

xch    hold  gnd  cap_cmim  w=20u  l=20u                        $ 0.6 pF, under 1 mV ripple
xmt    hold  nbias  gnd  gnd  sg13_lv_nmos  w=6u  l=0.5u  ng=2  $ 300 uA, 0.5 V/ns slew

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xwb1   base1         gnd  cparasitic  c=0.5f  $ base run
xwb2   base2         gnd  cparasitic  c=0.5f  $ base run
xwr    replica_base  gnd  cparasitic  c=0.5f  $ base run
xwh    hold          gnd  cparasitic  c=2f  $ hold node run

.ends peak_detector
