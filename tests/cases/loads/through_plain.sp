* sg13g2_inv_1 drivers into four sg13g2_inv_1 pins, the first loaded by {load} and the others by 1 fF, and into a plain capacitor
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0

* the ramp's 20 to 80 % time is the driver slew, so the full ramp is that over 0.6
vin in 0 pwl(0 {start} 100p {start} {ramp_end} {end})

xpin pin in vdd vss sg13g2_inv_1
xcell0 out0 pin vdd vss sg13g2_inv_1
xcell1 out1 pin vdd vss sg13g2_inv_1
xcell2 out2 pin vdd vss sg13g2_inv_1
xcell3 out3 pin vdd vss sg13g2_inv_1
cout0 out0 0 {load}
cout1 out1 0 1f
cout2 out2 0 1f
cout3 out3 0 1f

xplain plain in vdd vss sg13g2_inv_1
cplain plain 0 {value}

.control
set num_threads=1
tran 0.1p 2n 0 0.2p
meas tran m_through trig v(in) val=0.6 {drive_edge}=1 targ v(out0) val=0.6 {out_edge}=1
meas tran m_plain trig v(in) val=0.6 {drive_edge}=1 targ v(plain) val=0.6 {edge}=1
meas tran m_slew trig v(plain) val={from} {edge}=1 targ v(plain) val={to} {edge}=1
echo "through = $&m_through"
echo "plain = $&m_plain"
echo "slew = $&m_slew"
.endc
.end
