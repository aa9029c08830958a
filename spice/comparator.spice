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
xmt    tail  nbias  gnd  gnd  sg13_lv_nmos  w=14u  l=0.5u  ng=2  $ 700 uA for speed

* ----------------------------------------------------------------------------
* Loads and single-ended output
* ----------------------------------------------------------------------------
* Side a takes a resistor load, because it carries the whole tail in idle,
* when the followers are off and its bases sit at vcc. A diode load there
* left it saturated by 0.8 V, and the transient of the whole macro stopped.
* Side b's current is copied onto decide against a fixed half tail, so decide
* rises once the replica side takes more than half of the tail.

xra_load  vcc     load_a  gnd  rppd  w=1u  l=1.86u                 $ 500 ohm, 0.35 V at full tail
xpb       load_b  load_b  vcc  vcc  sg13_lv_pmos  w=40u  l=0.2u  ng=8  $ low vsg load
xpb2      decide  load_b  vcc  vcc  sg13_lv_pmos  w=40u  l=0.2u  ng=8  $ copy of side b

* Size the reference 0.2 um over half the tail and the bleed, because the
* copy's drain sits about 0.35 V below its diode's and the copy carries a few
* percent more than side b. At 7.2 um decide tripped 1.9 mV past balance at
* tt and 6.9 mV at the fast corner, and answered late at fast_cold.
xnhalf    decide  nbias   gnd  gnd  sg13_lv_nmos  w=7.4u l=0.5u  ng=1  $ half tail, bleed, copy excess

* The bleed keeps 10 uA in side b's diode when its npn pair is off. Without it
* load_b floated, and the transient stopped at FSM output events at the fast
* corner. decide's reference carries the same 10 uA.
xbleed    load_b  nbias   gnd  gnd  sg13_lv_nmos  w=0.2u l=0.5u  ng=1  $ 10 uA

* ----------------------------------------------------------------------------
* Output stage on vddl
* ----------------------------------------------------------------------------
* Feed decide_n back to decide through 10 kohm, so that decide waits near the
* first inverter's threshold and need not slew down from vcc when the
* amplitude falls. No current flows in it at the trip, so the trip stays at
* the current balance. Once the answer has settled it carries up to 0.2 mA,
* which the inv_2 sinks or sources.

xi1    decide_n  decide    vddl  gnd    sg13g2_inv_2               $ restores a vddl level
xrf    decide    decide_n  gnd   rhigh  w=0.5u  l=3u               $ 10 kohm feedback
xi2    cmp       decide_n  vddl  gnd    sg13g2_inv_1               $ drives the logic input

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

xwd    detector  gnd  cparasitic  c=2f  $ load run
xwr    replica   gnd  cparasitic  c=2f  $ load run
xwa    load_a    gnd  cparasitic  c=1f  $ load run
xwb    load_b    gnd  cparasitic  c=1f  $ load run
xwo    decide    gnd  cparasitic  c=1f  $ output run

.ends comparator
