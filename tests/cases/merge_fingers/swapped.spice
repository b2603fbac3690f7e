* pair, extracted by Magic
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.18p pd=1.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
.ends pair
