kumux model fit: pedestal of a held channel against level, read while selected
.include $header
.include $netlist

vdda vdda 0 {vdd}

* bench bias, the unit diode that kumux_bias copies
ibias vdda vbn 10u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* hold at 100 ns and select one clock later, as the sequencer does
ven en 0 {vddd}
vsmp smp 0 pwl(0 {vddd} 100n {vddd} 101n 0)
vsel sel 0 pwl(0 0 150n 0 151n {vddd})

$copies
.control
tran 1n 250n 0 1n
write pedestal.raw
.endc
.end
