* arc ${index}: ${pin} toggling with ${state}, output ${edge_after_rise} after its rise
${sources}
tran ${tstep} ${tend} 0 ${tmax}
meas tran m_dr_${index} trig v(${pin_node}) val=${mid} td=${rise_at} rise=1 targ v(${output}) val=${mid} td=${rise_at} ${edge_after_rise}=1
meas tran m_df_${index} trig v(${pin_node}) val=${mid} td=${fall_at} fall=1 targ v(${output}) val=${mid} td=${fall_at} ${edge_after_fall}=1
meas tran m_sr_${index} trig v(${output}) val=${from_after_rise} td=${rise_at} ${edge_after_rise}=1 targ v(${output}) val=${to_after_rise} td=${rise_at} ${edge_after_rise}=1
meas tran m_sf_${index} trig v(${output}) val=${from_after_fall} td=${fall_at} ${edge_after_fall}=1 targ v(${output}) val=${to_after_fall} td=${fall_at} ${edge_after_fall}=1
meas tran m_pr_${index} trig v(${pin_node}) val=${mid} td=${settle_rise_at} rise=1 targ v(${output}) val=${mid} td=${settle_rise_at} ${edge_after_rise}=1
meas tran m_pf_${index} trig v(${pin_node}) val=${mid} td=${settle_fall_at} fall=1 targ v(${output}) val=${mid} td=${settle_fall_at} ${edge_after_fall}=1
meas tran m_q_${index} integ i(vdd_gate) from=${power_from} to=${power_to}
meas tran m_lr_${index} find v(${output}) at=${rise_at}
meas tran m_lf_${index} find v(${output}) at=${fall_at}
echo "dr_${index} = $$&m_dr_${index}"
echo "df_${index} = $$&m_df_${index}"
echo "sr_${index} = $$&m_sr_${index}"
echo "sf_${index} = $$&m_sf_${index}"
echo "pr_${index} = $$&m_pr_${index}"
echo "pf_${index} = $$&m_pf_${index}"
echo "q_${index} = $$&m_q_${index}"
echo "lr_${index} = $$&m_lr_${index}"
echo "lf_${index} = $$&m_lf_${index}"
destroy all
