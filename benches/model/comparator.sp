* Comparator offset for the model

* supply, common mode and bias current
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Csupply VDD 0 10n
Vcm vcm_source 0 0.62
Rcm vcm_source VCM 50
Ibias VDD IBIAS 10u
Ribias VDD IBIAS 10meg

* inputs, 100 ohm sources around 0.62 V
* The difference ramps from -1 mV to +1 mV over 20 strobes and back over the next
* 20, so the decision flips once on each ramp, 0.1 mV apart from strobe to strobe.
Vin_p in_p_source 0 PWL(0 0.6195 0.5u 0.6195 5.5u 0.6205 10.5u 0.6195)
Vin_n in_n_source 0 PWL(0 0.6205 0.5u 0.6205 5.5u 0.6195 10.5u 0.6205)
Rin_p in_p_source INP 100
Rin_n in_n_source INN 100

* controls through kit buffers
* SMP is high at the operating point and falls at 0.4 us, which joins the
* preamplifier gates to the inputs. The latch strobes in every low half of a
* 4 MHz clock from 0.5 us.
Vsmp smp_in 0 PWL(0 {vdd} 0.4u {vdd} 0.401u 0)
Vstrobe strobe_in 0 PULSE(0 {vdd} 0.5u 1n 1n 124n 250n)
Xbuffer_smp SMP smp_in VDD 0 sg13g2_buf_2
Xbuffer_strobe STROBE strobe_in VDD 0 sg13g2_buf_2

* bias and the comparator, each input loaded by the DAC's total capacitance
Xbias IBIAS VBN VBNC VBP VBPC VCTL VBCMP VCM 0 VDD 0 bias
Xcomparator INP INN STROBE COMPARE VBCMP SMP VCM VDD 0 comparator
Cload_p INP 0 2.6p
Cload_n INN 0 2.6p

.options method=gear reltol=1e-4
.save v(INP) v(INN) v(STROBE) v(COMPARE)
.tran 5n 10.5u

.control
run
rusage time

* write the decisions on a 5 ns grid
linearize v(INP) v(INN) v(STROBE) v(COMPARE)
set wr_singlescale
set wr_vecnames
wrdata comparator_decisions.txt v(INP) v(INN) v(STROBE) v(COMPARE)
.endc
.end
