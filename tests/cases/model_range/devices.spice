* Cases for the model range check: two inside, two outside, one continued line
.subckt cases a b c d
XMinside a b c d sg13_lv_nmos w=40u l=8u ng=4 as=1p ad=1p ps=1u pd=1u
XMedge a b c d sg13_lv_pmos w=10u l=10u ng=1
XMlong a b c d sg13_lv_pmos w=2u l=16u ng=1 $ too long
XMwide a b c d sg13_lv_nmos w=40u
+ l=8u ng=1
XRnot_a_device a b c rppd w=1.5u l=270u b=0
XMswitch a b c d sg13_lv_nmos w={w} l=0.13u ng=1
.ends cases
