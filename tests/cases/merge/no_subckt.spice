* no subcircuit
X1 a g b gnd sg13_lv_nmos w=2u l=0.13u
