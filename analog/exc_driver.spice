* Excitation driver
.subckt exc_driver EXC EXH EXL EXT EXB DT DB VDD VSS

* Predrive the top stators straight from EXC
XPGT GT EXC VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; fast rise, about 120 fF of output gates
XNGT GT EXC VSS VSS sg13_lv_nmos w=1.5u l=0.13u ; weak fall delays the PMOS turn-on to meet the NMOS edge

* Predrive the bottom stators through one inverter
XPINV EXCB EXC VDD VDD sg13_lv_pmos w=1u l=0.13u
XNINV EXCB EXC VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPGB GB EXCB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; same as the GT stage
XNGB GB EXCB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Align the two gate nodes
XPAT GB GT VDD VDD sg13_lv_pmos w=3u l=0.13u ; cross-coupled pair pulls GB to cross with GT, skew under 40 ps
XNAT GB GT VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XPAB GT GB VDD VDD sg13_lv_pmos w=3u l=0.13u
XNAB GT GB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* Drive sensor stators
XPEXT EXT GT EXH VDD sg13_lv_pmos w=50u l=0.13u ng=10 ; 3.7 ns 10-90 % into 20 pF, rise matched to the NMOS fall
XNEXT EXT GT EXL VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; 3.5 ns 10-90 % into 20 pF
XPEXB EXB GB EXH VDD sg13_lv_pmos w=50u l=0.13u ng=10 ; same as EXT
XNEXB EXB GB EXL VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; same as EXT

* Drive dummy stators
XPDT DT GT EXH VDD sg13_lv_pmos w=50u l=0.13u ng=10 ; same as EXT
XNDT DT GT EXL VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; same as EXT
XPDB DB GB EXH VDD sg13_lv_pmos w=50u l=0.13u ng=10 ; same as EXT
XNDB DB GB EXL VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; same as EXT
.ends exc_driver
