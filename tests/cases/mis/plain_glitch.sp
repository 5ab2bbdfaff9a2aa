* sg13g2_xor2_1 with B and then A rising ${skew_ps} ps later, into 1 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

vsupply vsupply 0 1.2

* 18.6 ps from 20 to 80 % is 31 ps from rail to rail; B crosses 0.6 V at 500 ps
.param skew=${skew_ps}p
vb b 0 pwl(0 0 484.5p 0 515.5p 1.2)
va a 0 pwl(0 0 {484.5p + skew} 0 {515.5p + skew} 1.2)

xdut x a b vsupply 0 sg13g2_xor2_1
cl x 0 1f

.control
set num_threads=1
tran 0.5p 2.5n 0 1p

* the output starts and ends low, so its highest point is the glitch
meas tran m_peak max v(x) from=0 to=2.5n
echo "peak = $$&m_peak"
.endc
.end
