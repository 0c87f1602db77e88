* one ramp to 1 V: flip_1 asks for a level it never reaches, after_1_1 for a time past the end
vramp ramp 0 pwl(0 0 1n 1)
rramp ramp 0 1k

.control
tran 10p 2n
meas tran charge_1 find v(ramp) at=0.5n
meas tran flip_1 when v(ramp)=5 rise=1
meas tran after_1_1 find v(ramp) at=3n
quit
.endc
.end
