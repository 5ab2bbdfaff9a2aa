* sg13g2_a21oi_1 with A1 and then A2 rising 20 ps later, B1 low, into 3.8 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vsupply vsupply 0 1.2
vb1 b1 0 0

* 18.6 ps from 20 to 80 % is 31 ps from rail to rail; A1 crosses 0.6 V at 400 ps, A2 at 420 ps
va1 a1 0 pwl(0 0 384.5p 0 415.5p 1.2)
va2 a2 0 pwl(0 0 404.5p 0 435.5p 1.2)

xdut y a1 a2 b1 vsupply 0 sg13g2_a21oi_1
cl y 0 3.8f

.control
set num_threads=1
tran 0.5p 1.2n 0 1p

* Y falls once both nFETs conduct, so the delay counts from A2
meas tran m_delay trig v(a2) val=0.6 rise=1 targ v(y) val=0.6 fall=1
meas tran m_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
echo "delay = $&m_delay"
echo "slew = $&m_slew"
.endc
.end
