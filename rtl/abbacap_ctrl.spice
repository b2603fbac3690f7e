* abbacap conversion control

* The bridges are referred to node 0, so VSS must be the deck's ground. The deck must
* set the parameter vdd because the bridge thresholds and levels follow it.
.subckt abbacap_ctrl CLK RST_N EN RANGE COMP RST RSTW EXC SMP RNG PRE RFSH CMP SEL2 SEL1 SEL0
+ BH6 BH5 BH4 BH3 BH2 BH1 BH0 BL6 BL5 BL4 BL3 BL2 BL1 BL0 PD
+ CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID VDD VSS

* comparator output through a kit buffer
xcomp comp_buffered COMP VDD VSS sg13g2_buf_2

* logic inputs
ainputs [CLK RST_N EN RANGE comp_buffered] [clk_d rst_n_d en_d range_d comp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* sequencer and SAR register in Icarus
alogic [clk_d rst_n_d en_d range_d comp_d]
+ [rst_d rstw_d exc_d smp_d rng_d pre_d rfsh_d cmp_d sel2_d sel1_d sel0_d
+ bh6_d bh5_d bh4_d bh3_d bh2_d bh1_d bh0_d bl6_d bl5_d bl4_d bl3_d bl2_d bl1_d bl0_d pd_d
+ code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ valid_d] control_logic
.model control_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/abbacap_cosim.vvp"] delay=50p

* controls back to analog
acontrols [rst_d rstw_d exc_d smp_d rng_d pre_d rfsh_d cmp_d sel2_d sel1_d sel0_d
+ bh6_d bh5_d bh4_d bh3_d bh2_d bh1_d bh0_d bl6_d bl5_d bl4_d bl3_d bl2_d bl1_d bl0_d pd_d]
+ [rst_a rstw_a exc_a smp_a rng_a pre_a rfsh_a cmp_a sel2_a sel1_a sel0_a
+ bh6_a bh5_a bh4_a bh3_a bh2_a bh1_a bh0_a bl6_a bl5_a bl4_a bl3_a bl2_a bl1_a bl0_a pd_a]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.2n t_fall=0.2n

* kit buffers on every analog control
xrst RST rst_a VDD VSS sg13g2_buf_2
xrstw RSTW rstw_a VDD VSS sg13g2_buf_2
xexc EXC exc_a VDD VSS sg13g2_buf_2
xsmp SMP smp_a VDD VSS sg13g2_buf_2
xrng RNG rng_a VDD VSS sg13g2_buf_2
xpre PRE pre_a VDD VSS sg13g2_buf_2
xrfsh RFSH rfsh_a VDD VSS sg13g2_buf_2
xcmp CMP cmp_a VDD VSS sg13g2_buf_2
xsel2 SEL2 sel2_a VDD VSS sg13g2_buf_2
xsel1 SEL1 sel1_a VDD VSS sg13g2_buf_2
xsel0 SEL0 sel0_a VDD VSS sg13g2_buf_2
xbh6 BH6 bh6_a VDD VSS sg13g2_buf_2
xbh5 BH5 bh5_a VDD VSS sg13g2_buf_2
xbh4 BH4 bh4_a VDD VSS sg13g2_buf_2
xbh3 BH3 bh3_a VDD VSS sg13g2_buf_2
xbh2 BH2 bh2_a VDD VSS sg13g2_buf_2
xbh1 BH1 bh1_a VDD VSS sg13g2_buf_2
xbh0 BH0 bh0_a VDD VSS sg13g2_buf_2
xbl6 BL6 bl6_a VDD VSS sg13g2_buf_2
xbl5 BL5 bl5_a VDD VSS sg13g2_buf_2
xbl4 BL4 bl4_a VDD VSS sg13g2_buf_2
xbl3 BL3 bl3_a VDD VSS sg13g2_buf_2
xbl2 BL2 bl2_a VDD VSS sg13g2_buf_2
xbl1 BL1 bl1_a VDD VSS sg13g2_buf_2
xbl0 BL0 bl0_a VDD VSS sg13g2_buf_2
xpd PD pd_a VDD VSS sg13g2_buf_2

* output word
aword [code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d valid_d]
+ [CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID]
+ output_bridge

.ends abbacap_ctrl
