* tiny_delay: falling delay of tiny_inverter into a load
.param cload = 20f

VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PULSE(0 {vdd} 100p 20p 20p 1n 2n)
XDUT A Y VDD VSS tiny_inverter
CL Y 0 {cload}

.control
set num_threads=1
tran 2p 1.2n
let half = v(vdd)[0] / 2
meas tran tfall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
let fall_ps = tfall * 1e12
echo "fall_ps = $&fall_ps"
.endc
.end
