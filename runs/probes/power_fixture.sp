Power probe a21oi_1 and its NAND2-only arrangement in the fixture
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27

.param vdd=1.2
.param a1swing=1.2
.param a2level=1.2
.param b1swing=0

* NAND2-only a21oi, INV(NAND(NAND(A1,A2), INV(B1)))
.subckt n2_a21oi_1 Y A1 A2 B1 VDD VSS
Xnand_a nand_a A1 A2 VDD VSS sg13g2_nand2_1
Xinv_b b1_bar B1 VDD VSS sg13g2_inv_1
Xnand_or nand_or nand_a b1_bar VDD VSS sg13g2_nand2_1
Xinv_y Y nand_or VDD VSS sg13g2_inv_1
.ends

* two inverters ahead of each input
.subckt fixture_in out in vdd vss
X1 mid in vdd vss sg13g2_inv_1
X2 out mid vdd vss sg13g2_inv_1
.ends

* four inverters after the output
.subckt fixture_out in vdd vss
X1 o1 in vdd vss sg13g2_inv_1
X2 o2 o1 vdd vss sg13g2_inv_1
X3 o3 o2 vdd vss sg13g2_inv_1
X4 o4 o3 vdd vss sg13g2_inv_1
.ends

* toggle one pin at 500 MHz
Va1 a1 0 pulse(0 {a1swing} 0.5n 50p 50p 0.95n 2n)
Va2 a2 0 {a2level}
Vb1 b1 0 pulse(0 {b1swing} 0.5n 50p 50p 0.95n 2n)

* complex gate, own supply and fixture supply
Vdutc vdd_dutc 0 {vdd}
Vfixc vdd_fixc 0 {vdd}
Xa1c a1c a1 vdd_fixc 0 fixture_in
Xa2c a2c a2 vdd_fixc 0 fixture_in
Xb1c b1c b1 vdd_fixc 0 fixture_in
Xdutc yc a1c a2c b1c vdd_dutc 0 sg13g2_a21oi_1
Xyc yc vdd_fixc 0 fixture_out

* NAND2-only arrangement, same fixture
Vdutn vdd_dutn 0 {vdd}
Vfixn vdd_fixn 0 {vdd}
Xa1n a1n a1 vdd_fixn 0 fixture_in
Xa2n a2n a2 vdd_fixn 0 fixture_in
Xb1n b1n b1 vdd_fixn 0 fixture_in
Xdutn yn a1n a2n b1n vdd_dutn 0 n2_a21oi_1
Xyn yn vdd_fixn 0 fixture_out

.control
set num_threads=1
set pins = ( a1 b1 )
set a1swings = ( 1.2 0 )
set a2levels = ( 1.2 0 )
set b1swings = ( 0 1.2 )

let i = 1
while i <= 2
  set pin = $pins[$&i]
  alterparam a1swing = $a1swings[$&i]
  alterparam a2level = $a2levels[$&i]
  alterparam b1swing = $b1swings[$&i]
  reset
  tran 1p 12n 0 2p

  * average power over four whole periods
  let pdc = -v(vdd_dutc) * i(vdutc)
  let pfc = -v(vdd_fixc) * i(vfixc)
  let pdn = -v(vdd_dutn) * i(vdutn)
  let pfn = -v(vdd_fixn) * i(vfixn)
  meas tran pdut_c avg pdc from=4n to=12n
  meas tran pfix_c avg pfc from=4n to=12n
  meas tran pdut_n avg pdn from=4n to=12n
  meas tran pfix_n avg pfn from=4n to=12n

  * check the output toggles, overshoot included
  meas tran yc_pp pp v(yc) from=4n to=12n
  meas tran yn_pp pp v(yn) from=4n to=12n

  * both supplies at the same 1.2 V act as one shared source
  let pshared_c = pdut_c + pfix_c
  let pshared_n = pdut_n + pfix_n
  let rise_dut = 100 * (pdut_n - pdut_c) / pdut_c
  let rise_shared = 100 * (pshared_n - pshared_c) / pshared_c
  echo "ypp_complex_$pin = $&yc_pp"
  echo "ypp_nand2_$pin = $&yn_pp"
  echo "pdut_complex_$pin = $&pdut_c"
  echo "pdut_nand2_$pin = $&pdut_n"
  echo "pfixture_complex_$pin = $&pfix_c"
  echo "pfixture_nand2_$pin = $&pfix_n"
  echo "pshared_complex_$pin = $&pshared_c"
  echo "pshared_nand2_$pin = $&pshared_n"
  echo "increase_dut_percent_$pin = $&rise_dut"
  echo "increase_shared_percent_$pin = $&rise_shared"
  destroy all
  let i = i + 1
end

* rerun A1 with a finer step, charge over five other periods
alterparam a1swing = 1.2
alterparam a2level = 1.2
alterparam b1swing = 0
reset
tran 0.5p 14n 0 0.5p
meas tran qdut_c integ i(vdutc) from=3n to=13n
meas tran qdut_n integ i(vdutn) from=3n to=13n
let pcheck_c = -1.2 * qdut_c / 10e-9
let pcheck_n = -1.2 * qdut_n / 10e-9
echo "pdut_check_complex_a1 = $&pcheck_c"
echo "pdut_check_nand2_a1 = $&pcheck_n"
.endc
.end
