.subckt cell a g b gnd
X1 a g b sg13_lv_nmos w=2u l=0.13u
.ends cell
