* garbled, extracted by Magic
.subckt garbled vdd g d
X0 d g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2x l=8u pre_layout=0
X1 d g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
.ends garbled
