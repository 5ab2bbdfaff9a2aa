* sg13g2_a21oi_1 with one sample's threshold shifts written out, A2 toggling with A1 high and B1 low
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.options reltol=1e-5 trtol=0.5

* the kit's devices, each gate behind a DC source: an nFET's inner gate lower by its shift, a pFET's higher
.subckt shifted Y A1 A2 B1 VDD VSS
vn0 B1 gn0 dc ${XN0}
XN0 Y gn0 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
vn2 A2 gn2 dc ${XN2}
XN2 net1 gn2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
vn1 A1 gn1 dc ${XN1}
XN1 Y gn1 net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
vp2 gp2 B1 dc ${XP2}
XP2 Y gp2 net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
vp1 gp1 A2 dc ${XP1}
XP1 net2 gp1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
vp0 gp0 A1 dc ${XP0}
XP0 net2 gp0 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends

vgate vgate 0 1.2
vfix vfix 0 1.2

* 500 MHz on A2, starting at another phase than the project's deck
vs1 s1 0 1.2
vs2 s2 0 pulse(0 1.2 300p 50p 50p 950p 2n)
vs3 s3 0 0

* two inverters ahead of each input
xi1a m1 s1 vfix 0 sg13g2_inv_1
xi1b a1 m1 vfix 0 sg13g2_inv_1
xi2a m2 s2 vfix 0 sg13g2_inv_1
xi2b a2 m2 vfix 0 sg13g2_inv_1
xi3a m3 s3 vfix 0 sg13g2_inv_1
xi3b b1 m3 vfix 0 sg13g2_inv_1

xdut y a1 a2 b1 vgate 0 shifted

* four inverters on the output
xl1 l1 y vfix 0 sg13g2_inv_1
xl2 l2 y vfix 0 sg13g2_inv_1
xl3 l3 y vfix 0 sg13g2_inv_1
xl4 l4 y vfix 0 sg13g2_inv_1

.control
set num_threads=1
tran 1p 4.5n 0 5p

* Y rises after A2 falls in the second period
meas tran m_rise trig v(a2) val=0.6 td=3.2n fall=1 targ v(y) val=0.6 td=3.2n rise=1
echo "rise = $$&m_rise"
.endc
.end
