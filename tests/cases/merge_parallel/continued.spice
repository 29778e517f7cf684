* continued, extracted by Magic
.subckt continued vss g d a b top
X0 d g vss vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u
+ w=2u l=8u
X1 vss g d vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u
X2 a mid vss rppd w=0.5u l=4u
+ b=0
X3 mid b vss rppd w=0.5u l=4u b=0
X4 top vss cap_cmim w=10u l=10u
X5 top vss cap_cmim w=10u l=10u
C0 a b 2.1f
.ends continued
