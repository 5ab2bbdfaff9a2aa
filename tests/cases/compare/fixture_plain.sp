* sg13g2_a21oi_1 in the reference study's fixture, A1 toggling with A2 high and B1 low
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vgate vgate 0 1.2
vfix vfix 0 1.2

* 500 MHz on A1, starting at another phase than the project's deck
vs1 s1 0 pulse(0 1.2 300p 50p 50p 950p 2n)
vs2 s2 0 1.2
vs3 s3 0 0

* two inverters ahead of each input
xi1a m1 s1 vfix 0 sg13g2_inv_1
xi1b a1 m1 vfix 0 sg13g2_inv_1
xi2a m2 s2 vfix 0 sg13g2_inv_1
xi2b a2 m2 vfix 0 sg13g2_inv_1
xi3a m3 s3 vfix 0 sg13g2_inv_1
xi3b b1 m3 vfix 0 sg13g2_inv_1

xdut y a1 a2 b1 vgate 0 sg13g2_a21oi_1

* four inverters on the output
xl1 l1 y vfix 0 sg13g2_inv_1
xl2 l2 y vfix 0 sg13g2_inv_1
xl3 l3 y vfix 0 sg13g2_inv_1
xl4 l4 y vfix 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 4.5n 0 10p

* the second period's edges, and the gate's charge over one whole period
meas tran m_fall trig v(a1) val=0.6 td=2.2n rise=1 targ v(y) val=0.6 td=2.2n fall=1
meas tran m_rise trig v(a1) val=0.6 td=3.2n fall=1 targ v(y) val=0.6 td=3.2n rise=1
meas tran m_charge integ i(vgate) from=1.9n to=3.9n
echo "fall = $&m_fall"
echo "rise = $&m_rise"
echo "charge = $&m_charge"
.endc
.end
