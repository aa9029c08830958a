* fingers, like and unlike in both orientations, a dummy and a lone device
.subckt cell a b g vdd gnd
X1 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X2 b g a gnd sg13_lv_nmos ad=0.7p pd=4u as=0.1p ps=0.5u w=2u l=0.13u pre_layout=0
X7 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X8 b g a gnd sg13_lv_nmos ad=0.2p pd=1u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 gnd gnd gnd gnd sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 a g b gnd sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.25u pre_layout=0
X5 vdd a vdd vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u
+ w=1u l=0.2u pre_layout=0
X6 a b cap_cmim l=3u w=3u
Cw0 a gnd 1.5e-15
.ends cell
