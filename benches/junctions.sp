* Junction areas as the kit computes them
Vin vin 0 {vdd}
Ibias vin ibias 5u
Xbias vin 0 ibias vbn vbnc vbp vbpc bias

.control
op
let area = @n.xbias.xmp1.nsg13_hv_pmos[as]
let drain = @n.xbias.xmp1.nsg13_hv_pmos[ad]
let expected = 4e-6 * 0.34e-6
let as_error = 100 * (area - expected) / expected
let ad_error = 100 * (drain - expected) / expected
echo "as_error_pct = $&as_error"
echo "ad_error_pct = $&ad_error"
.endc
.end
