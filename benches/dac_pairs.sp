Reference pair steps of the DAC at the comparator input

* For each reference pair the bench samples an input near mantissa 100 of that
* pair's segment, switches code 100 onto the pair and reads the residue at the
* comparator input. A second sample 2 mV higher gives the residue's gain, so the
* input that code 100 balances, and with it each pair's step, follows.
.param delta=2m

* supply, references and bias current, as on the board
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Vrefp refp_source 0 0.92
Rrefp refp_source REFP 20
Crefp REFP 0 100n
Vrefn refn_source 0 0.32
Rrefn refn_source REFN 20
Crefn REFN 0 100n
Ibias VDD IBIAS 10u
Ribias VDD IBIAS 10meg

* amplifier outputs, 100 ohm sources around 0.62 V
* Six samples of 2 us: the (T8, T0), (T6, T2) and (T5, T3) pairs, each
* without and with delta.
Vin_p in_p_source 0 PWL(0 {0.62-0.2215}
+ 1.9u {0.62-0.2215} 1.95u {0.62-0.2215+delta/2}
+ 3.9u {0.62-0.2215+delta/2} 3.95u {0.62-0.11075}
+ 5.9u {0.62-0.11075} 5.95u {0.62-0.11075+delta/2}
+ 7.9u {0.62-0.11075+delta/2} 7.95u {0.62-0.055375}
+ 9.9u {0.62-0.055375} 9.95u {0.62-0.055375+delta/2})
Vin_n in_n_source 0 PWL(0 {0.62+0.2215}
+ 1.9u {0.62+0.2215} 1.95u {0.62+0.2215-delta/2}
+ 3.9u {0.62+0.2215-delta/2} 3.95u {0.62+0.11075}
+ 5.9u {0.62+0.11075} 5.95u {0.62+0.11075-delta/2}
+ 7.9u {0.62+0.11075-delta/2} 7.95u {0.62+0.055375}
+ 9.9u {0.62+0.055375} 9.95u {0.62+0.055375-delta/2})
Rin_p in_p_source OUTP 100
Rin_n in_n_source OUTN 100

* controls through kit buffers
* SMP tracks for the first microsecond of each sample. The pair is selected
* 125 ns after the hold and code 100 (bits 6, 5 and 2 high) 125 ns later.
* SMP is high at the operating point and low once for 90 ns before the first
* sample, which charges the boot capacitors.
Vsmp smp_in 0 PWL(0 {vdd} 10n {vdd} 11n 0 100n 0 101n {vdd}
+ 1u {vdd} 1.001u 0 2u 0 2.001u {vdd}
+ 3u {vdd} 3.001u 0 4u 0 4.001u {vdd}
+ 5u {vdd} 5.001u 0 6u 0 6.001u {vdd}
+ 7u {vdd} 7.001u 0 8u 0 8.001u {vdd}
+ 9u {vdd} 9.001u 0 10u 0 10.001u {vdd}
+ 11u {vdd} 11.001u 0)
Vsel2 sel2_in 0 PWL(0 {vdd} 5.125u {vdd} 5.126u 0 5.95u 0 5.951u {vdd}
+ 7.125u {vdd} 7.126u 0 7.95u 0 7.951u {vdd}
+ 9.125u {vdd} 9.126u 0 9.95u 0 9.951u {vdd}
+ 11.125u {vdd} 11.126u 0)
Vsel1 sel1_in 0 PWL(0 0 5.125u 0 5.126u {vdd} 5.95u {vdd} 5.951u 0
+ 7.125u 0 7.126u {vdd} 7.95u {vdd} 7.951u 0)
Vsel0 sel0_in 0 PWL(0 0 9.125u 0 9.126u {vdd} 9.95u {vdd} 9.951u 0
+ 11.125u 0 11.126u {vdd})
Vcode code_in 0 PULSE(0 {vdd} 1.25u 1n 1n 699n 2u)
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

.options method=gear reltol=1e-4 rshunt=1e12
.save v(TOPP) v(TOPN)
.tran 1n 12u

.control
run
linearize v(TOPP) v(TOPN)

* read each residue 650 ns after the code is applied
let residue = vector(6)
let sample = 0
while sample < 6
  let index = floor((2u * sample + 1.9u) / 1n + 0.5)
  let residue[sample] = v(TOPP)[index] - v(TOPN)[index]
  let sample = sample + 1
end

* input that code 100 balances on each pair, and its step per unit
let nominal = vector(3)
let nominal[0] = -0.443
let nominal[1] = -0.2215
let nominal[2] = -0.11075
let steps = vector(3)
let pair = 0
while pair < 3
  let gain = (residue[2 * pair + 1] - residue[2 * pair]) / 2m
  let balanced = nominal[pair] - residue[2 * pair] / gain
  let steps[pair] = -balanced / 100
  let pair = pair + 1
end
let step_ref_uv = 1e6 * steps[0]
let step_half_uv = 1e6 * steps[1]
let step_quarter_uv = 1e6 * steps[2]
let ref_error_steps = 128 * (steps[0] / (4 * steps[2]) - 1)
let half_error_steps = 128 * (steps[1] / (2 * steps[2]) - 1)
echo "step_ref_uv = $&step_ref_uv"
echo "step_half_uv = $&step_half_uv"
echo "step_quarter_uv = $&step_quarter_uv"
echo "ref_error_steps = $&ref_error_steps"
echo "half_error_steps = $&half_error_steps"
.endc
.end
