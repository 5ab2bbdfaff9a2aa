* sg13g2_a21oi_1 A1 rising then falling in one transient, against the falling edge alone
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

.param tfall=1n first=0 second=1.2
vdd vdd 0 1.2
vss vss 0 0
va2 a2 0 1.2
vb1 b1 0 0

* 174 ps from 20 to 80 %, so each ramp takes 290 ps
va1 a1 0 pwl(0 'first' 50p 'first' 340p 'second' 'tfall' 'second' 'tfall+290p' 0)
xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cload y 0 12.2f

.control
set num_threads=1

* falling edge 1 ns after the rising edge
alterparam tfall=1n
reset
tran 1p 3n 0 2p
meas tran m_delay trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran m_net find v(xdut.net2) at=1n
echo "delay_after_1ns = $&m_delay"
echo "net2_after_1ns = $&m_net"
destroy all

* falling edge 100 ns after the rising edge
alterparam tfall=100n
reset
tran 1p 102n 0 20p
meas tran m_delay trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran m_net find v(xdut.net2) at=100n
echo "delay_after_100ns = $&m_delay"
echo "net2_after_100ns = $&m_net"
destroy all

* the falling edge alone, from its operating point
alterparam first=1.2
alterparam second=1.2
alterparam tfall=400p
reset
tran 1p 2n 0 2p
meas tran m_delay trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran m_net find v(xdut.net2) at=390p
echo "delay_alone = $&m_delay"
echo "net2_alone = $&m_net"
.endc
.end
