* a straight ramp of a given 20 to 80 % time into a sg13g2_inv_1 loaded by {load}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0
vin pin 0 pwl(0 {start} 100p {start} {ramp_end} {end})
xcell out pin vdd vss sg13g2_inv_1
cout out 0 {load}

.control
set num_threads=1
tran 0.1p 2n 0 0.2p
meas tran m_cell trig v(pin) val=0.6 {edge}=1 targ v(out) val=0.6 {out_edge}=1
echo "cell = $&m_cell"
.endc
.end
