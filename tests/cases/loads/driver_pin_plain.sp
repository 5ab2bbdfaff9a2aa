* sg13g2_inv_1 drivers into the pin of a sg13g2_inv_1 with its output loaded, and into a plain capacitor
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vdd vdd 0 1.2
vss vss 0 0

* the ramp's 20 to 80 % time is the driver slew, so the full ramp is that over 0.6
vin in 0 pwl(0 {start} 100p {start} {ramp_end} {end})

xpin pin in vdd vss sg13g2_inv_1
xcell out pin vdd vss sg13g2_inv_1
cout out 0 {load}

xplain plain in vdd vss sg13g2_inv_1
cplain plain 0 {value}

.control
set num_threads=1
tran 0.1p 1.5n 0 0.2p
meas tran m_pin trig v(in) val=0.6 {drive_edge}=1 targ v(pin) val=0.6 {edge}=1
meas tran m_plain trig v(in) val=0.6 {drive_edge}=1 targ v(plain) val=0.6 {edge}=1
echo "pin = $&m_pin"
echo "plain = $&m_plain"
.endc
.end
