* multiplied, extracted by Magic
.subckt multiplied vss g d
X0 d g vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=8u m=4
X1 d g vss vss sg13_lv_nmos ad=0.9p pd=4.9u as=0.9p ps=4.9u w=2u l=8u
.ends multiplied
