* sg13g2_a21oi_1 A1 rising alone from its operating point, 18.6 ps slew, 1 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0
va2 a2 0 1.2
vb1 b1 0 0

* 20 to 80 % in 18.6 ps, so the full ramp takes 31 ps
va1 a1 0 pwl(0 0 100p 0 131p 1.2)

xdut y a1 a2 b1 vdd vss sg13g2_a21oi_1
cload y 0 1f

.control
set num_threads=1
tran 0.1p 1n 0 0.2p

* charge while A1 rises from 20 % (106.2 ps) to 80 % (124.8 ps), and to the end
meas tran m_edge integ i(va1) from=106.2p to=124.8p
meas tran m_input integ i(va1) from=100p to=1n
echo "edge = $&m_edge"
echo "input = $&m_input"
.endc
.end
