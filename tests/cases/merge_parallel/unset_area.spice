* unset, extracted by Magic
.subckt unset vss g d s
X0 d g s vss sg13_lv_nmos ad=0.2p pd=1.4u as=0 ps=0 w=1u l=1u ng=2
X1 s g d vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=0.7u w=1u l=1u ng=2
X2 s g d vss sg13_lv_nmos ad=0.4p pd=2.4u as=0 ps=0 w=1u l=1u ng=2
X3 d g s vss sg13_lv_nmos w=1u l=1u ng=2
.ends unset
