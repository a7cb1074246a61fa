wrdata case for the measurement tests
* 1.8 V into 180 ohm draws 10 mA, so i(vdd) reads -10 mA
vdd vdd 0 dc 1.8
rload vdd 0 180
vin in 0 pulse(0 1 0 100p 100p 1n 2n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 10p 5n
wrdata wrdata_rc.txt v(in) v(out) i(vdd)
.endc
.end
