rc step with a known time constant
* tau = 1 kOhm x 2 pF = 2 ns; rising step at 5 ns, falling step at 45 ns
vin in 0 pwl(0 0 5n 0 5.001n 0.4 45n 0.4 45.001n 0)
r1 in out 1k
c1 out 0 2p
.tran 10p 90n 0 10p
.control
run
set filetype=binary
write rc_step.raw v(in) v(out)
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
quit
.endc
.end
