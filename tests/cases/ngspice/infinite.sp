* infinite: the supply figure is the logarithm of zero

.param amplitude=1
Vstep a 0 pulse(0 {amplitude} 1n 1n 1n 1 2)
R1 a b 1k
C1 b 0 1p
Vdd vdd 0 {vdd}
Rdd vdd 0 1k

.control
set num_threads=1
tran 10p 10n
meas tran half_s when v(b)=0.5 rise=1
meas tran peak_v max v(b)
let supply_v = ln(v(vdd)[0] - v(vdd)[0])
print supply_v
.endc
.end
