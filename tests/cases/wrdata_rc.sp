* Generator of wrdata_rc.txt, the test input of read_wrdata (tests/test_measure.py): ngspice's own
* wrdata layout (a time column before each vector). Run in this folder: ngspice -b wrdata_rc.sp
* An RC of 1 kohm and 1 pF driven by a 1 V step with a 1 ps edge at t = 0:
* v(out) = 1 - exp(-t / 1 ns), i(vin) = -(1 - v(out)) / 1 kohm.
vin in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.options method=trap
.control
set num_threads=1
tran 20p 5n 0 20p
wrdata wrdata_rc.txt v(out) i(vin)
.endc
.end
