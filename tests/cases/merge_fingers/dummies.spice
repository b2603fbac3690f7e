* dummies, extracted by Magic
.subckt dummies A B VSS
X0 A B cap_cmim l=3.6u w=3.6u
X1 VSS VSS cap_cmim l=3.6u w=3.6u
X2 A B VSS rppd w=10u l=42.08u b=0
X3 VSS VSS VSS rppd w=10u l=42.08u b=0
X4 B VSS cap_cmim l=3.6u w=3.6u
Cw0 A VSS 1.2e-15
.ends dummies
