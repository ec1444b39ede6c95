kumux noise: differential output noise with both channels tracking and selected
* ngspice has no periodic noise analysis, so the noise a sampled read carries is estimated by
* the tracking circuit's, whose source resistors through the hold capacitors give their kT/C
* klu breaks the noise analysis
.option sparse
.param cload=10p
.param fast=0

.include benches/readout_path.spice

vsmp smp 0 {vddd}
vsel sel 0 {vddd}

vin src 0 dc 1.1 ac 1
rin src in 1k
vbase base 0 0.9
rbase base in_ref 1k

.control
set num_threads=1
noise v(out_sig, out_ref) vin dec 20 1k 1g
setplot noise2
let out_uv = onoise_total * 1e6
echo "out_noise_uv = $&out_uv"
.endc
.end
