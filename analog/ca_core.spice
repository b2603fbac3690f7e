* Reset charge amplifier
* Joins the two drawn leaf cells. The charge amplifier's sign-off matches the drawn
* assembly against it; the top netlist and the benches include it.
.subckt ca_core PM DT DB OUTP OUTN VCM RST RSTW RNG PRE RFSH VBN VBNC VBP VBPC VCTL VDD VSS
XOTA PM INX OUTP OUTN CMFB VBN VBNC VBP VBPC VDD VSS ota_fc
XNET PM INX OUTP OUTN CMFB DT DB VCM RST RSTW RNG PRE RFSH VCTL VDD VSS ca_network
.ends ca_core
