* par, extracted by Magic
.subckt par vdd g d
X0 d g vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=8u pre_layout=0
X1 vdd g d vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u pre_layout=0
X2 d g vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=8u pre_layout=0
Cw0 d g 1.34567e-15
Cw1 d untied_substrate 1.20112e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends par
