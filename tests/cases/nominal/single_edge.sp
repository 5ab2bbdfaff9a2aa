* sg13g2_a21oi_1 A1 falling alone from its operating point, 174 ps slew, 12.2 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0
va2 a2 0 1.2
vb1 b1 0 0

* 20 to 80 % in 174 ps, so the full ramp takes 290 ps
va1 a1 0 pwl(0 1.2 100p 1.2 390p 0)

xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cload y 0 12.2f

.control
set num_threads=1
tran 1p 3n 0 2p
meas tran m_delay trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran m_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1

* charge from the supply and the input over a longer window than the arc deck's
meas tran m_supply integ i(vdd) from=100p to=3n
meas tran m_leak avg i(vdd) from=2.8n to=3n
meas tran m_input integ i(va1) from=100p to=3n

* charge while A1 falls from 80 % (158 ps) to 20 % (332 ps)
meas tran m_edge integ i(va1) from=158p to=332p
echo "delay = $&m_delay"
echo "slew = $&m_slew"
echo "supply = $&m_supply"
echo "leak = $&m_leak"
echo "input = $&m_input"
echo "edge = $&m_edge"
.endc
.end
