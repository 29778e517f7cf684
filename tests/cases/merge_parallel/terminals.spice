* terminals, extracted by Magic
.subckt terminals vdd g g2 d well
X0 d g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=8u pre_layout=0
X1 vdd g d vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.5p ps=3.5u w=2u l=8u pre_layout=0
X2 d g2 vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=8u pre_layout=0
X3 d g vdd well sg13_lv_pmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=8u pre_layout=0
.ends terminals
