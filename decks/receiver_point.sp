* point ${index}: ramp slew ${slew}, output load ${load}, pin ${edge}
alter cload = ${load}
alter @vin_pin[pwl] = [ 0 ${vstart} ${t1} ${vstart} ${t2} ${vend} ]
tran ${tstep} ${tend} 0 ${tmax}
meas tran m_delay_${index} trig v(${pin}) val=${vin_mid} ${edge}=1 targ v(out_0) val=${vout_mid} ${out_edge}=1
meas tran m_out_${index} find v(out_0) at=${tstop}
echo "delay_${index} = $$&m_delay_${index}"
echo "out_${index} = $$&m_out_${index}"
destroy all
