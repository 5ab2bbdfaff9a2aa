* point ${index}: driver slew ${slew}, output load ${load}, pin ${edge}
${alters}
alter @vin_drv[pwl] = [ 0 ${vstart} ${t1} ${vstart} ${t2} ${vend} ]
tran ${tstep} ${tend} 0 ${tmax}
meas tran m_pin_${index} trig v(drive) val=${vin_mid} ${drive_edge}=1 targ v(${pin}) val=${vout_mid} ${edge}=1
meas tran m_through_${index} trig v(drive) val=${vin_mid} ${drive_edge}=1 targ v(out_0) val=${vout_mid} ${out_edge}=1
meas tran m_out_${index} find v(out_0) at=${tstop}
echo "pin_${index} = $$&m_pin_${index}"
echo "through_${index} = $$&m_through_${index}"
echo "out_${index} = $$&m_out_${index}"
destroy all
