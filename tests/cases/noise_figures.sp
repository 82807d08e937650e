input noise figures of a made-up amplifier with a known white input noise
.param resistance=1k

* AMPLIFIER
* The source resistor is the only noise, so the input density is sqrt(4kTR) at every frequency
VIN in 0 dc 0 ac 1
RS in a {resistance}
RL a 0 1e12 noisy=0
EOUT out 0 a 0 100

.control
set num_threads=1
noise v(out) VIN dec 20 9.976312 5.0001k 1
set supply_ua = 2
set celsius = 27
.include ../../benches/noise_figures.inc
echo "vin_density_10_nv = $density_10"
echo "vin_density_100_nv = $density_100"
echo "vin_density_1k_nv = $density_1k"
echo "vin_uvrms = $vin_uvrms"
echo "nef = $nef"
.endc
.end
