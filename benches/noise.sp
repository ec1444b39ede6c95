kumux noise: differential output noise with both channels tracking and selected
* ngspice has no periodic noise analysis, so the noise a sampled read carries is estimated by
* the tracking circuit's, whose source resistors through the hold capacitors give their kT/C
* klu breaks the noise analysis
.option sparse
.param cload=10p

vdda vdda 0 {vdd}
ven en 0 {vddd}
iref vdda iref 10u

vsmp smp 0 {vddd}
vsel sel 0 {vddd}

vin src 0 dc 1.1 ac 1
rin src in 1k
vbase base 0 0.9
rbase base in_ref 1k

xch in smp sel en force_sig sense_sig vbn vdda 0 kumux_channel
xchref in_ref smp sel en force_ref sense_ref vbn vdda 0 kumux_channel
xload_sig force_sig vbn 0 kumux_bus_load
xload_ref force_ref vbn 0 kumux_bus_load
cwire_force_sig force_sig 0 80f
cwire_sense_sig sense_sig 0 80f
cwire_force_ref force_ref 0 80f
cwire_sense_ref sense_ref 0 80f

xcore sense_sig out_sig out_sig sense_ref out_ref out_ref iref en vbn vdda vdda vdda 0 kumux_core
cload_sig out_sig 0 {cload}
cload_ref out_ref 0 {cload}

.control
set num_threads=1
noise v(out_sig, out_ref) vin dec 20 1k 1g
setplot noise2
let out_uv = onoise_total * 1e6
echo "out_noise_uv = $&out_uv"
.endc
.end
