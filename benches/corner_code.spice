eisfall-sense corner code: the gain code and MIM ratio that the plain decks take at the corner
.include benches/gain_code.spice

.control
set num_threads=1
op
let code = v(gain_code)
let ratio = v(mim_ratio)
echo "corner_code = $&code"
echo "corner_mim = $&ratio"
.endc
.end
