kumux buffer loop gain at the signal buffer's feedback input

.param cload=20p
.param fast=0

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {fast * vdd}
iref vdda iref 10u

* sense bus at mid-range through the bus resistance
vsense bus 0 0.5
rsig bus sense_sig 2k
csig sense_sig 0 1p
rref bus sense_ref 2k
cref sense_ref 0 1p

xcore sense_sig fb_sig out_sig sense_ref out_ref out_ref iref en fast vbn vdda vdda_out_sig vdda_out_ref 0
+ kumux_core

* output stages on their own supplies, so iq is each pin's current at rest
vout_sig vdda_out_sig 0 {vdd}
vout_ref vdda_out_ref 0 {vdd}

* loop broken at fb of the signal buffer
vloop fb_sig out_sig dc 0 ac 1

cls out_sig 0 {cload}
clr out_ref 0 {cload}

.save v(out_sig) v(fb_sig) v(out_ref) v(vdda) i(vdda) i(vout_sig) i(vout_ref)

.control
set num_threads=1
tran 1n 600n
meas tran isig avg i(vout_sig) from=500n to=600n
meas tran iref_q avg i(vout_ref) from=500n to=600n
meas tran idd avg i(vdda) from=500n to=600n
meas tran vo avg v(out_sig) from=500n to=600n
let iq_sig = -isig*1e3
let iq_ref = -iref_q*1e3
let p_mw = -(idd+isig+iref_q)*1e3*v(vdda)[0]
echo "iq_sig_ma = $&iq_sig"
echo "iq_ref_ma = $&iq_ref"
echo "power_mw = $&p_mw"
echo "out_sig_v = $&vo"

ac dec 50 10k 3g
let lg = -v(out_sig)/v(fb_sig)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf when lgdb=0 fall=1
meas ac phu find lgph at=ugf
meas ac dcgain find lgdb at=10k
let pm = 180 + phu
let gbw = ugf/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "loop_gain_db = $&dcgain"
write stability.raw lgdb lgph
.endc
.end
