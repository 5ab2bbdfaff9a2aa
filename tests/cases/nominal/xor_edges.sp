* sg13g2_xor2_1, pin A, 174 ps slew, 23.4 fF: four plain copies, each with one edge of A from its
* operating point. B low makes the arc positive_unate, B high negative_unate.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0
vlo lo 0 0
vhi hi 0 1.2

* 20 to 80 % in 174 ps, so the full ramp takes 290 ps
va1 a1 0 pwl(0 0 100p 0 390p 1.2)
va2 a2 0 pwl(0 1.2 100p 1.2 390p 0)
va3 a3 0 pwl(0 0 100p 0 390p 1.2)
va4 a4 0 pwl(0 1.2 100p 1.2 390p 0)

* B low: A rising gives X rising, A falling gives X falling
x1 x1 a1 lo vdd vss sg13g2_xor2_1
x2 x2 a2 lo vdd vss sg13g2_xor2_1
* B high: A rising gives X falling, A falling gives X rising
x3 x3 a3 hi vdd vss sg13g2_xor2_1
x4 x4 a4 hi vdd vss sg13g2_xor2_1
c1 x1 0 23.4f
c2 x2 0 23.4f
c3 x3 0 23.4f
c4 x4 0 23.4f

.control
set num_threads=1
tran 1p 3n 0 2p
meas tran m_lo_rise trig v(a1) val=0.6 rise=1 targ v(x1) val=0.6 rise=1
meas tran m_lo_fall trig v(a2) val=0.6 fall=1 targ v(x2) val=0.6 fall=1
meas tran m_hi_fall trig v(a3) val=0.6 rise=1 targ v(x3) val=0.6 fall=1
meas tran m_hi_rise trig v(a4) val=0.6 fall=1 targ v(x4) val=0.6 rise=1
meas tran s_lo_rise trig v(x1) val=0.24 rise=1 targ v(x1) val=0.96 rise=1
meas tran s_lo_fall trig v(x2) val=0.96 fall=1 targ v(x2) val=0.24 fall=1
meas tran s_hi_fall trig v(x3) val=0.96 fall=1 targ v(x3) val=0.24 fall=1
meas tran s_hi_rise trig v(x4) val=0.24 rise=1 targ v(x4) val=0.96 rise=1
echo "delay_lo_rise = $&m_lo_rise"
echo "delay_lo_fall = $&m_lo_fall"
echo "delay_hi_fall = $&m_hi_fall"
echo "delay_hi_rise = $&m_hi_rise"
echo "slew_lo_rise = $&s_lo_rise"
echo "slew_lo_fall = $&s_lo_fall"
echo "slew_hi_fall = $&s_hi_fall"
echo "slew_hi_rise = $&s_hi_rise"
.endc
.end
