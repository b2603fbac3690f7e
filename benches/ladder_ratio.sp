Reference ladder pair ratios

* supply and references, with the board's source resistance
Vsupply VDD 0 {vdd}
Vrefp refp_source 0 0.92
Rrefp refp_source REFP 20
Vrefn refn_source 0 0.32
Rrefn refn_source REFN 20

* awake
Vpd PD 0 0

* device under test
Xladder REFP REFN VCM T2 T3 T5 T6 T8 T0 PD VDD 0 ref_ladder

.control
op

* compare each pair with the widest pair behind the switches
let span = v(T8) - v(T0)
let half_error_pct = 100 * ((v(T6) - v(T2)) / span / 0.5 - 1)
let quarter_error_pct = 100 * ((v(T5) - v(T3)) / span / 0.25 - 1)

* keep the worse of the two with its sign
let ratio_error_pct = half_error_pct
if abs(quarter_error_pct) gt abs(half_error_pct)
  let ratio_error_pct = quarter_error_pct
end

let span_mv = 1000 * span
echo "span_mv = $&span_mv"
echo "half_error_pct = $&half_error_pct"
echo "quarter_error_pct = $&quarter_error_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
