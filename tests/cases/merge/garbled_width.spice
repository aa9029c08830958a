.subckt cell a g b gnd
X1 a g b gnd sg13_lv_nmos w=2x l=0.13u
.ends cell
