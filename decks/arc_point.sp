* point ${index}: slew ${slew}, load ${load}, rising pin
alter cload = ${load}
alter @vin_dut[pwl] = [ 0 0 ${t1} 0 ${t2} ${vdd} ]
tran ${tstep} ${tend} 0 ${tmax}
meas tran m_d1_${index} trig v(${pin}) val=${vin_mid} rise=1 targ v(${output}) val=${vout_mid} ${edge1}=1
meas tran m_s1_${index} trig v(${output}) val=${vout_from1} ${edge1}=1 targ v(${output}) val=${vout_to1} ${edge1}=1
meas tran m_q1_${index} integ i(vdd_dut) from=${t1} to=${tstop}
meas tran m_i1_${index} avg i(vdd_dut) from=${settle} to=${tstop}
meas tran m_c1_${index} integ i(vin_dut) from=${cin_from1} to=${cin_to1}
meas tran m_w1_${index} integ i(vin_dut) from=${t1} to=${tstop}
meas tran m_v1_${index} find v(${output}) at=${tstop}
echo "d1_${index} = $$&m_d1_${index}"
echo "s1_${index} = $$&m_s1_${index}"
echo "q1_${index} = $$&m_q1_${index}"
echo "i1_${index} = $$&m_i1_${index}"
echo "c1_${index} = $$&m_c1_${index}"
echo "w1_${index} = $$&m_w1_${index}"
echo "v1_${index} = $$&m_v1_${index}"
destroy all

* point ${index}: falling pin
alter @vin_dut[pwl] = [ 0 ${vdd} ${t1} ${vdd} ${t2} 0 ]
tran ${tstep} ${tend} 0 ${tmax}
meas tran m_d2_${index} trig v(${pin}) val=${vin_mid} fall=1 targ v(${output}) val=${vout_mid} ${edge2}=1
meas tran m_s2_${index} trig v(${output}) val=${vout_from2} ${edge2}=1 targ v(${output}) val=${vout_to2} ${edge2}=1
meas tran m_q2_${index} integ i(vdd_dut) from=${t1} to=${tstop}
meas tran m_i2_${index} avg i(vdd_dut) from=${settle} to=${tstop}
meas tran m_c2_${index} integ i(vin_dut) from=${cin_from2} to=${cin_to2}
meas tran m_w2_${index} integ i(vin_dut) from=${t1} to=${tstop}
meas tran m_v2_${index} find v(${output}) at=${tstop}
echo "d2_${index} = $$&m_d2_${index}"
echo "s2_${index} = $$&m_s2_${index}"
echo "q2_${index} = $$&m_q2_${index}"
echo "i2_${index} = $$&m_i2_${index}"
echo "c2_${index} = $$&m_c2_${index}"
echo "w2_${index} = $$&m_w2_${index}"
echo "v2_${index} = $$&m_v2_${index}"
destroy all
