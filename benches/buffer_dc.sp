kumux buffer unity-gain dc transfer over the sense bus range
.param fast=0

vdda vdda 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {fast * vdd}
iref vdda iref 10u
vin in 0 0.5

xcore in out out in2 out2 out2 iref en fast vbn vdda vdda vdda 0 kumux_core
vin2 in2 0 0.5

.option reltol=1e-6 vntol=1e-9
.save v(in) v(out) v(vdda) v(xcore.xsig.xen.tail) v(xcore.xsig.xep.tail)
.save @m.xcore.xsig.xen.xmt.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xsig.xep.xmt.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1
dc vin 0.2 0.8 2m
let gain = deriv(v(out))
meas dc gmid find gain at=0.5
meas dc offset find v(out) at=0.5
let gerr = abs(gain/gmid - 1)
let margin = v(vdda) - v(xcore.xsig.xen.tail) - abs(@m.xcore.xsig.xen.xmt.msky130_fd_pr__pfet_01v8[vdsat])

* walk out from mid-range while the gain stays flat, so a curve flat to the sweep end still reads
let n = length(gerr)
let mid = 150
let top = mid
let bottom = mid
while top < n - 1
  if gerr[top + 1] >= 1m
    break
  end
  let top = top + 1
end
while bottom > 0
  if gerr[bottom - 1] >= 1m
    break
  end
  let bottom = bottom - 1
end
let ftop = v(in)[top]
let fbot = v(in)[bottom]
let tailm = margin[top]*1e3
let offs = (offset - 0.5)*1e3
echo "gain_mid = $&gmid"
echo "flat_top_v = $&ftop"
echo "flat_bottom_v = $&fbot"
echo "tail_margin_mv = $&tailm"
echo "offset_mid_mv = $&offs"
wrdata dc.txt v(out) gain
.endc
.end
