* sg13g2_nand2_1 A falling alone (B high) into one sg13g2_inv_1, 1.263 ns slew, 1 fF on the inverter
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0
vb b 0 1.2

* 20 to 80 % in 1.263 ns, so the full ramp takes 2.105 ns
va a 0 pwl(0 1.2 200p 1.2 2305p 0)

xnand n1 a b vdd vss sg13g2_nand2_1
xinv out n1 vdd vss sg13g2_inv_1
cload out 0 1f

.control
set num_threads=1
tran 2p 5n 0 2p
meas tran m_first trig v(a) val=0.6 fall=1 targ v(n1) val=0.6 rise=1
meas tran m_path trig v(a) val=0.6 fall=1 targ v(out) val=0.6 fall=1
echo "first = $&m_first"
echo "path = $&m_path"
.endc
.end
