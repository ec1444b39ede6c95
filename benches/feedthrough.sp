kumux feedthrough: held input to the differential output, sample switches open
* small-signal transfer at the hold operating point, so no simulator tolerance sets a floor
.param cload=10p
.param fast=0

.include benches/readout_path.spice

* both channels holding and selected
vsmp smp 0 0
vsel sel 0 {vddd}

* held input at mid-range, reference at the baseline
vin src 0 dc 1.1 ac 1
rin src in 1k
vbase base 0 0.9
rbase base in_ref 1k

* the hold nodes float, so each is held at its level through an inductor that is a short
* at dc and over 1e14 ohm at 100 khz, where the hold capacitor is under 1 megohm; the inductor
* reaches each hold node as the array's net, which a channel brings out on its hold port
lhold xarray.hold0 hold_level 1g
vhold hold_level 0 1.1
lhold_ref xarray.hold_ref base_level 1g
vhold_ref base_level 0 0.9

.control
set num_threads=1
op
let held = v(xarray.hold0)
echo "held_v = $&held"

ac dec 20 100k 100meg
let ft = db(v(out_sig) - v(out_ref))
meas ac ft_worst max ft
meas ac ft_1meg find ft at=1meg
echo "hold_ft_db = $&ft_worst"
echo "ft_1mhz_db = $&ft_1meg"
.endc
.end
