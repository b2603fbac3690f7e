* Sleep and wake test fixture

* The board is the converter fixture's, with the same source impedances. The deck
* drives enable_source and sets the host's bias current in microamperes on ibias_ua.

* Integrate with gear, as the converter benches do.
.options method=gear

* Solve with KLU. The extracted SAR core's coupling capacitors fill in Sparse
* 1.3's factors, which tripled its factor time, and KLU gives the same words.
.options klu

* supply, 0.5 ohm and board decoupling
Vsupply supply_source 0 {vdd}
Rsupply supply_source supply_pin 0.5
Csupply supply_pin 0 10n
Vmeter_vdd supply_pin VDD 0

* clock, 4 MHz with 1 ns edges, rising edges at 125 ns + k x 250 ns
Vclock clock_source 0 PULSE(0 {vdd} 125n 1n 1n 124n 250n)
Rclock clock_source CLK 50

* reset, released between clock edges
Vreset reset_source 0 PWL(0 0 {trelease} 0 {trelease+1n} {vdd})
Rreset reset_source RST_N 50

* enable from the deck
Renable enable_source EN 50

* range select
Vrange range_source 0 {rangelevel*vdd}
Rrange range_source RANGE 50

* references with 20 ohm outputs and board decoupling
Vrefp refp_source 0 0.92
Rrefp refp_source refp_pin 20
Crefp refp_pin 0 100n
Vmeter_refp refp_pin REFP 0
Vrefn refn_source 0 0.32
Rrefn refn_source refn_pin 20
Crefn refn_pin 0 100n
Vmeter_refn refn_pin REFN 0

* excitation levels
Vexh exh_source 0 1.05
Rexh exh_source exh_pin 10
Cexh exh_pin 0 100n
Vmeter_exh exh_pin EXH 0
Vexl exl_source 0 0.15
Rexl exl_source exl_pin 10
Cexl exl_pin 0 100n
Vmeter_exl exl_pin EXL 0

* bias current into the pin from a 10 Mohm source
* The host's source is a mirror from the supply, so its current falls to zero in
* the last 100 mV below the supply. An ideal source would lift the pin, which is
* open in sleep, 100 V above the supply.
Bibias supply_pin ibias_pin I={1u}*v(ibias_ua)*max(0, min(1, 10*(v(supply_pin) - v(ibias_pin))))
Ribias supply_pin ibias_pin 10meg
Vmeter_ibias ibias_pin IBIAS 0

* sensor, 10 pF plus or minus dC per stator, as in the converter fixture
Csensor_top EXT PM 9p
Csensor_bottom EXB PM 9p
Csensor_top_rest EXT 0 1p
Csensor_bottom_rest EXB 0 1p
Esensor sensor_source 0 VOL='v(dcap)/2*(v(EXT)-v(EXB))'
Rsensor sensor_source sensor_drive 10
Csensor_delta sensor_drive PM 2p

* Start from the board levels with every node of the macro at 0 V (uic), because
* the d_cosim outputs are 0 at an operating point.
.ic v(supply_pin)={vdd} v(refp_pin)=0.92 v(refn_pin)=0.32 v(exh_pin)=1.05 v(exl_pin)=0.15

* macro
Xabbacap VDD 0 CLK RST_N EN RANGE
+ CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
+ PM EXT EXB EXH EXL REFP REFN IBIAS abbacap
