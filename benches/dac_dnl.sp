Capacitor DAC bit weights and DNL

* supply and references, as on the board
Vsupply supply_source 0 {vdd}
Rsupply supply_source VDD 0.5
Vrefp refp_source 0 0.92
Rrefp refp_source REFP 20
Crefp REFP 0 100n
Vrefn refn_source 0 0.32
Rrefn refn_source REFN 20
Crefn REFN 0 100n
Vvcm vcm_source 0 0.62
Rvcm vcm_source VCM 20
Cvcm VCM 0 100n

* unused pairs at their ladder levels
Vt6 T6 0 0.845
Vt2 T2 0 0.395
Vt5 T5 0 0.695
Vt3 T3 0 0.545

* reset the top plates to VCM for 200 ns, then leave them floating
Vreset reset 0 PWL(0 1 200n 1 201n 0)
Sreset_p TOPP VCM reset 0 reset_switch
Sreset_n TOPN VCM reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0 ron=10 roff=1e15

* step each bit in turn, 400 ns a bit from 300 ns, MSB first
* BL then BH, each for 150 ns with 50 ns at VCM between them.
Vbl6 bl6_in 0 PULSE(0 {vdd} 300n 1n 1n 149n 10u)
Vbh6 bh6_in 0 PULSE(0 {vdd} 500n 1n 1n 149n 10u)
Vbl5 bl5_in 0 PULSE(0 {vdd} 700n 1n 1n 149n 10u)
Vbh5 bh5_in 0 PULSE(0 {vdd} 900n 1n 1n 149n 10u)
Vbl4 bl4_in 0 PULSE(0 {vdd} 1100n 1n 1n 149n 10u)
Vbh4 bh4_in 0 PULSE(0 {vdd} 1300n 1n 1n 149n 10u)
Vbl3 bl3_in 0 PULSE(0 {vdd} 1500n 1n 1n 149n 10u)
Vbh3 bh3_in 0 PULSE(0 {vdd} 1700n 1n 1n 149n 10u)
Vbl2 bl2_in 0 PULSE(0 {vdd} 1900n 1n 1n 149n 10u)
Vbh2 bh2_in 0 PULSE(0 {vdd} 2100n 1n 1n 149n 10u)
Vbl1 bl1_in 0 PULSE(0 {vdd} 2300n 1n 1n 149n 10u)
Vbh1 bh1_in 0 PULSE(0 {vdd} 2500n 1n 1n 149n 10u)
Vbl0 bl0_in 0 PULSE(0 {vdd} 2700n 1n 1n 149n 10u)
Vbh0 bh0_in 0 PULSE(0 {vdd} 2900n 1n 1n 149n 10u)
Vhigh high_in 0 {vdd}

* controls through kit buffers, (REFP, REFN) selected throughout
Xbuffer_sel2 SEL2 high_in VDD 0 sg13g2_buf_2
Xbuffer_sel1 SEL1 0 VDD 0 sg13g2_buf_2
Xbuffer_sel0 SEL0 0 VDD 0 sg13g2_buf_2
Xbuffer_bh6 BH6 bh6_in VDD 0 sg13g2_buf_2
Xbuffer_bh5 BH5 bh5_in VDD 0 sg13g2_buf_2
Xbuffer_bh4 BH4 bh4_in VDD 0 sg13g2_buf_2
Xbuffer_bh3 BH3 bh3_in VDD 0 sg13g2_buf_2
Xbuffer_bh2 BH2 bh2_in VDD 0 sg13g2_buf_2
Xbuffer_bh1 BH1 bh1_in VDD 0 sg13g2_buf_2
Xbuffer_bh0 BH0 bh0_in VDD 0 sg13g2_buf_2
Xbuffer_bl6 BL6 bl6_in VDD 0 sg13g2_buf_2
Xbuffer_bl5 BL5 bl5_in VDD 0 sg13g2_buf_2
Xbuffer_bl4 BL4 bl4_in VDD 0 sg13g2_buf_2
Xbuffer_bl3 BL3 bl3_in VDD 0 sg13g2_buf_2
Xbuffer_bl2 BL2 bl2_in VDD 0 sg13g2_buf_2
Xbuffer_bl1 BL1 bl1_in VDD 0 sg13g2_buf_2
Xbuffer_bl0 BL0 bl0_in VDD 0 sg13g2_buf_2

Xdac TOPP TOPN VCM REFP REFN T6 T2 T5 T3 SEL2 SEL1 SEL0
+ BH6 BH5 BH4 BH3 BH2 BH1 BH0 BL6 BL5 BL4 BL3 BL2 BL1 BL0 VDD 0 cdac

* A tighter reltol than the other benches, because the DNL is a difference
* of steps some 60 times larger than its limit.
.options method=gear reltol=1e-5
.save v(TOPP) v(TOPN)
.tran 1n 3.1u

.control
run
linearize v(TOPP) v(TOPN)

* read each side's step 140 ns into the low and the high level
* The N side's plates go the other way, so its steps change sign.
let weight_p = vector(7)
let weight_n = vector(7)
let index = 0
while index < 7
  let bit = 6 - index
  let low = floor((300n + 400n * index + 140n) / 1n + 0.5)
  let high = floor((500n + 400n * index + 140n) / 1n + 0.5)
  let weight_p[bit] = v(TOPP)[high] - v(TOPP)[low]
  let weight_n[bit] = v(TOPN)[low] - v(TOPN)[high]
  let index = index + 1
end

* compare each bit with the lower bits and the terminating unit
let dnl_p = vector(7)
let dnl_n = vector(7)
let sum_p = 2 * weight_p[0]
let sum_n = 2 * weight_n[0]
let bit = 1
while bit < 7
  let dnl_p[bit] = abs(weight_p[bit] - sum_p) / weight_p[0]
  let dnl_n[bit] = abs(weight_n[bit] - sum_n) / weight_n[0]
  let sum_p = sum_p + weight_p[bit]
  let sum_n = sum_n + weight_n[bit]
  let bit = bit + 1
end
let dnl_p_lsb = vecmax(dnl_p)
let dnl_n_lsb = vecmax(dnl_n)
let dnl_lsb = dnl_p_lsb
if dnl_n_lsb > dnl_p_lsb
  let dnl_lsb = dnl_n_lsb
end

* print the weights in mV and the DNL
let lsb_p_mv = 1000 * weight_p[0]
let lsb_n_mv = 1000 * weight_n[0]
echo "lsb_p_mv = $&lsb_p_mv"
echo "lsb_n_mv = $&lsb_n_mv"
let bit = 6
while bit >= 0
  let value_p = 1000 * weight_p[bit]
  let value_n = 1000 * weight_n[bit]
  echo "weight_p_mv_$&bit = $&value_p"
  echo "weight_n_mv_$&bit = $&value_n"
  let bit = bit - 1
end
echo "dnl_p_lsb = $&dnl_p_lsb"
echo "dnl_n_lsb = $&dnl_n_lsb"
echo "dnl_lsb = $&dnl_lsb"
.endc
.end
