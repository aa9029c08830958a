* ----------------------------------------------------------------------------
* comparator.spice   npn comparator with vddl output stage
* ----------------------------------------------------------------------------

.subckt comparator detector replica nbias vcc vddl gnd cmp

* ----------------------------------------------------------------------------
* Collector loads
* ----------------------------------------------------------------------------
* The followers' load is eight units against the replica's one, so the loads
* balance when the followers carry a ninth of the hold current. Both drop
* 0.18 V at balance.

xra1   vcc        detector1  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra2   detector1  detector2  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra3   detector2  detector3  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra4   detector3  detector4  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra5   detector4  detector5  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra6   detector5  detector6  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra7   detector6  detector7  gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xra8   detector7  detector   gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm
xrb    vcc        replica    gnd  rppd  w=1u  l=2.25u  $ unit 650 ohm

* A large tank swing sends the whole hold current into the followers' load.
* The clamp holds that node within about 0.7 V of vcc, which limits the
* followers' saturation and brings them back within a nanosecond.

xmcl   detector  detector  vcc  vcc  sg13_lv_pmos  w=3u  l=0.13u  ng=1  $ overload clamp

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

xqa1   load_a  detector  tail  gnd  npn13G2  Nx=1               $ two units, less offset
xqa2   load_a  detector  tail  gnd  npn13G2  Nx=1               $ two units, less offset
xqb1   load_b  replica   tail  gnd  npn13G2  Nx=1               $ two units, less offset
xqb2   load_b  replica   tail  gnd  npn13G2  Nx=1               $ two units, less offset
xmt    tail  nbias  gnd  gnd  sg13_lv_nmos  w=7u  l=0.5u  ng=2  $ 350 uA for speed

* ----------------------------------------------------------------------------
* Mirrors to a single-ended output
* ----------------------------------------------------------------------------
* Wide PMOS diodes hold the load nodes high enough that the gain stage stays
* out of saturation at balance at every corner.

xpa    load_a  load_a  vcc  vcc  sg13_lv_pmos  w=8u  l=0.2u  ng=2  $ low vsg load
xpb    load_b  load_b  vcc  vcc  sg13_lv_pmos  w=8u  l=0.2u  ng=2  $ low vsg load
xpa2   sink    load_a  vcc  vcc  sg13_lv_pmos  w=8u  l=0.2u  ng=2  $ copy of side a
xpb2   decide  load_b  vcc  vcc  sg13_lv_pmos  w=8u  l=0.2u  ng=2  $ copy of side b
xnm    sink    sink    gnd  gnd  sg13_lv_nmos  w=4u  l=0.4u  ng=1  $ vgs near inverter threshold
xnm2   decide  sink    gnd  gnd  sg13_lv_nmos  w=4u  l=0.4u  ng=1  $ vgs near inverter threshold

* ----------------------------------------------------------------------------
* Output stage on vddl
* ----------------------------------------------------------------------------

xi1    decide_n  decide    vddl  gnd  sg13g2_inv_1
xi2    cmp       decide_n  vddl  gnd  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xwd    detector  gnd  cparasitic  c=2f
xwr    replica   gnd  cparasitic  c=2f
xwa    load_a    gnd  cparasitic  c=1f
xwb    load_b    gnd  cparasitic  c=1f
xws    sink      gnd  cparasitic  c=1f
xwo    decide    gnd  cparasitic  c=1f

.ends comparator
