* no length, extracted by Magic
.subckt nolength vdd g d
X0 d g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u pre_layout=0
.ends nolength
