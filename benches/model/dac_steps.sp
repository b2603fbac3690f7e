* Reference pair steps at the comparator input for the model

* For each reference pair the bench samples an input near mantissa 100 of that
* pair's segment, switches code 100 onto the pair and reads the residue at the
* comparator input. A second sample 2 mV higher gives the residue's gain, so the
* input that code 100 balances, and with it each pair's step, follows.
.param delta=2m

* supply, references and bias current, as on the board
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Csupply VDD 0 10n
Vrefp refp_source 0 0.92
Rrefp refp_source REFP 20
Crefp REFP 0 100n
Vrefn refn_source 0 0.32
Rrefn refn_source REFN 20
Crefn REFN 0 100n
Ibias VDD IBIAS 10u
Ribias VDD IBIAS 10meg

* amplifier outputs, 100 ohm sources around 0.62 V
* Six samples of 1 us: the (T8, T0), (T6, T2) and (T5, T3) pairs, each
* without and with delta.
Vin_p in_p_source 0 PWL(0 {0.62-0.2215}
+ 0.95u {0.62-0.2215} 1.0u {0.62-0.2215+delta/2}
+ 1.95u {0.62-0.2215+delta/2} 2.0u {0.62-0.11075}
+ 2.95u {0.62-0.11075} 3.0u {0.62-0.11075+delta/2}
+ 3.95u {0.62-0.11075+delta/2} 4.0u {0.62-0.055375}
+ 4.95u {0.62-0.055375} 5.0u {0.62-0.055375+delta/2})
Vin_n in_n_source 0 PWL(0 {0.62+0.2215}
+ 0.95u {0.62+0.2215} 1.0u {0.62+0.2215-delta/2}
+ 1.95u {0.62+0.2215-delta/2} 2.0u {0.62+0.11075}
+ 2.95u {0.62+0.11075} 3.0u {0.62+0.11075-delta/2}
+ 3.95u {0.62+0.11075-delta/2} 4.0u {0.62+0.055375}
+ 4.95u {0.62+0.055375} 5.0u {0.62+0.055375-delta/2})
Rin_p in_p_source OUTP 100
Rin_n in_n_source OUTN 100

* controls through kit buffers
* SMP tracks for the first 400 ns of each sample, as long as the converter's
* two sampling clocks less the margin of the input step. The pair is selected
* 50 ns after the hold and code 100 (bits 6, 5 and 2 high) 50 ns later, and
* the residue is read 450 ns after the code. SMP is high at the operating point
* and low once for 90 ns before the first sample, which charges the boot
* capacitors.
Vsmp smp_in 0 PWL(0 {vdd} 10n {vdd} 11n 0 100n 0 101n {vdd}
+ 0.4u {vdd} 0.401u 0 1u 0 1.001u {vdd}
+ 1.4u {vdd} 1.401u 0 2u 0 2.001u {vdd}
+ 2.4u {vdd} 2.401u 0 3u 0 3.001u {vdd}
+ 3.4u {vdd} 3.401u 0 4u 0 4.001u {vdd}
+ 4.4u {vdd} 4.401u 0 5u 0 5.001u {vdd}
+ 5.4u {vdd} 5.401u 0)
Vsel2 sel2_in 0 PWL(0 {vdd} 2.45u {vdd} 2.451u 0 3u 0 3.001u {vdd}
+ 3.45u {vdd} 3.451u 0 4u 0 4.001u {vdd}
+ 4.45u {vdd} 4.451u 0 5u 0 5.001u {vdd}
+ 5.45u {vdd} 5.451u 0)
Vsel1 sel1_in 0 PWL(0 0 2.45u 0 2.451u {vdd} 3u {vdd} 3.001u 0
+ 3.45u 0 3.451u {vdd} 4u {vdd} 4.001u 0)
Vsel0 sel0_in 0 PWL(0 0 4.45u 0 4.451u {vdd} 5u {vdd} 5.001u 0
+ 5.45u 0 5.451u {vdd})
Vcode code_in 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
Xbuffer_smp SMP smp_in VDD 0 sg13g2_buf_2
Xbuffer_sel2 SEL2 sel2_in VDD 0 sg13g2_buf_2
Xbuffer_sel1 SEL1 sel1_in VDD 0 sg13g2_buf_2
Xbuffer_sel0 SEL0 sel0_in VDD 0 sg13g2_buf_2
Xbuffer_bh6 BH6 code_in VDD 0 sg13g2_buf_2
Xbuffer_bh5 BH5 code_in VDD 0 sg13g2_buf_2
Xbuffer_bh2 BH2 code_in VDD 0 sg13g2_buf_2
Xbuffer_low LOW 0 VDD 0 sg13g2_buf_2

* ladder, sampling switches, DAC and the comparator as its load
Xbias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM LOW VDD 0 bias
Xladder REFP REFN VCM T2 T3 T5 T6 T8 T0 LOW VDD 0 ref_ladder
Xsample_p OUTP TOPP SMP VDD 0 boot_switch
Xsample_n OUTN TOPN SMP VDD 0 boot_switch
Xdac TOPP TOPN VCM T8 T0 T6 T2 T5 T3 SEL2 SEL1 SEL0
+ BH6 BH5 LOW LOW BH2 LOW LOW LOW LOW LOW LOW LOW LOW LOW VDD 0 cdac
Xcomparator TOPP TOPN LOW COMPARE VBCMP SMP VCM VDD 0 comparator

* Keep Newton's abstol and vntol at their defaults, as in the DAC bench. Loosened
* to 1e-9 and 1e-4 the run stopped at the sampling switch's turn-on ("timestep
* too small") at tt with the tail fault.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(TOPP) v(TOPN)
.tran 5n 6u

.control
run
rusage time

* write the residues on a 5 ns grid
linearize v(TOPP) v(TOPN)
set wr_singlescale
set wr_vecnames
wrdata dac_residues.txt v(TOPP) v(TOPN)
.endc
.end
