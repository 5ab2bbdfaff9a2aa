* sg13g2_inv_1 into a plain 2.6 fF capacitor, input falling in 18.6 ps
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0

* 20 to 80 % in 18.6 ps, so the full ramp takes 31 ps
vin in 0 pwl(0 1.2 100p 1.2 131p 0)

xdriver out in vdd vss sg13g2_inv_1
cplain out 0 2.6f

.control
set num_threads=1
tran 0.1p 1n 0 0.2p
meas tran m_delay trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1
echo "delay = $&m_delay"
.endc
.end
