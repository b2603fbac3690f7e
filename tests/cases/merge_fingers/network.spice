* network, extracted by Magic
.subckt network IN OUT G VDD VSS
X0 IN G OUT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 OUT G IN VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 IN OUT cap_cmim l=28.28u w=28.28u
X4 IN OUT cap_cmim l=28.28u w=28.28u
Cw0 IN VSS 1.2e-15
Cw1 OUT VSS 9.5e-16
Cw2 G OUT 3.1e-16
.ends network
