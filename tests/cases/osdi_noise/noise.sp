osdi noise of a resistor in parallel with a noiseless one

* 1 kohm of the model with 1e-20 A^2/Hz added, across 1 kohm without noise
.model hot_resistor noisy_resistor r=1k extra=1e-20
Nnoisy a 0 hot_resistor
Rquiet a 0 1k noisy=0
Vsrc src 0 dc 0 ac 1
Rsrc src a 1e12 noisy=0

.noise v(a) Vsrc lin 1 1e9 1e9

.control
pre_osdi resistor.osdi
run
let expected = sqrt((4 * 1.380649e-23 * 300.15 / 1000 + 1e-20) * 500 * 500)
let ratio = onoise_spectrum / expected
echo "ratio = $&ratio"
.endc

.end
