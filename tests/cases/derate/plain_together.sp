* sg13g2_a21oi_1 with B1 low into 1 fF: A1 and A2 falling together, and each falling alone with the other high
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vsupply vsupply 0 1.2
vlow low 0 0
vhigh high 0 1.2

* 18.6 ps from 20 to 80 % is 31 ps from rail to rail, crossing 0.6 V at 400 ps
vfall fall 0 pwl(0 1.2 384.5p 1.2 415.5p 0)

xtogether ytogether fall fall low vsupply 0 sg13g2_a21oi_1
xa1 ya1 fall high low vsupply 0 sg13g2_a21oi_1
xa2 ya2 high fall low vsupply 0 sg13g2_a21oi_1
ctogether ytogether 0 1f
ca1 ya1 0 1f
ca2 ya2 0 1f

.control
set num_threads=1
tran 0.5p 1.2n 0 1p
meas tran m_together trig v(fall) val=0.6 fall=1 targ v(ytogether) val=0.6 rise=1
meas tran m_a1 trig v(fall) val=0.6 fall=1 targ v(ya1) val=0.6 rise=1
meas tran m_a2 trig v(fall) val=0.6 fall=1 targ v(ya2) val=0.6 rise=1
echo "together = $&m_together"
echo "a1 = $&m_a1"
echo "a2 = $&m_a2"
.endc
.end
