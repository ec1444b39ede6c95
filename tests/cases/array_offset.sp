offset reads with known slot offsets at the sense buses and at the outputs
* selects as the array offset deck drives them; sense_sig - sense_ref steps to each slot's
* offset (1.2, -0.4, 0.9, 2.1, -1.3, 0.2, 1.7, 0.6, -0.8, 1.1, 0.3, 2.4, -0.1, 0.8, 1.5,
* 0.4 mV) 1 ns after its select rises, and out_sig - out_ref to twice that offset
.param vddd=1.8 hold=5n slot=50n edge=1n overlap=0.4n
.param slot0={hold + 2*slot}

vsel0 sel0 0 pulse(0 {vddd} {hold + slot} {edge} {edge} {2*slot + overlap - edge} 1)
vsel1 sel1 0 pulse(0 {vddd} {slot0 + 1*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel2 sel2 0 pulse(0 {vddd} {slot0 + 2*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel3 sel3 0 pulse(0 {vddd} {slot0 + 3*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel4 sel4 0 pulse(0 {vddd} {slot0 + 4*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel5 sel5 0 pulse(0 {vddd} {slot0 + 5*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel6 sel6 0 pulse(0 {vddd} {slot0 + 6*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel7 sel7 0 pulse(0 {vddd} {slot0 + 7*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel8 sel8 0 pulse(0 {vddd} {slot0 + 8*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel9 sel9 0 pulse(0 {vddd} {slot0 + 9*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel10 sel10 0 pulse(0 {vddd} {slot0 + 10*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel11 sel11 0 pulse(0 {vddd} {slot0 + 11*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel12 sel12 0 pulse(0 {vddd} {slot0 + 12*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel13 sel13 0 pulse(0 {vddd} {slot0 + 13*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel14 sel14 0 pulse(0 {vddd} {slot0 + 14*slot} {edge} {edge} {slot + overlap - edge} 1)
vsel15 sel15 0 pwl(0 0 {slot0 + 15*slot} 0 {slot0 + 15*slot + edge} {vddd})

* sense buses, -20 mV through the lead-in
vsense_ref sense_ref 0 0.45
vsense_sig sense_sig 0 pwl(0 0.45 55n 0.45 56n 0.43 105n 0.43
+ 106n 0.4512 155n 0.4512 156n 0.4496 205n 0.4496 206n 0.4509 255n 0.4509 256n 0.4521
+ 305n 0.4521 306n 0.4487 355n 0.4487 356n 0.4502 405n 0.4502 406n 0.4517 455n 0.4517
+ 456n 0.4506 505n 0.4506 506n 0.4492 555n 0.4492 556n 0.4511 605n 0.4511 606n 0.4503
+ 655n 0.4503 656n 0.4524 705n 0.4524 706n 0.4499 755n 0.4499 756n 0.4508 805n 0.4508
+ 806n 0.4515 855n 0.4515 856n 0.4504)

* outputs
vout_ref out_ref 0 0.48
vout_sig out_sig 0 pwl(0 0.48 55n 0.48 56n 0.44 105n 0.44
+ 106n 0.4824 155n 0.4824 156n 0.4792 205n 0.4792 206n 0.4818 255n 0.4818 256n 0.4842
+ 305n 0.4842 306n 0.4774 355n 0.4774 356n 0.4804 405n 0.4804 406n 0.4834 455n 0.4834
+ 456n 0.4812 505n 0.4812 506n 0.4784 555n 0.4784 556n 0.4822 605n 0.4822 606n 0.4806
+ 655n 0.4806 656n 0.4848 705n 0.4848 706n 0.4798 755n 0.4798 756n 0.4816 805n 0.4816
+ 806n 0.4830 855n 0.4830 856n 0.4808)

.tran 0.5n 891n 0 0.5n
.control
run
write array_offset.raw v(sense_sig) v(sense_ref) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
+ v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
write offset.raw v(out_sig) v(out_ref) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5)
+ v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
quit
.endc
.end
