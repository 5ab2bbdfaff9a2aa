* stage ${stage} of case ${index}: ${node} ${edge}
meas tran m_a${stage}_${index} trig v(${input}) val=${vin_mid} ${input_edge}=1 targ v(${node}) val=${vout_mid} ${edge}=1
meas tran m_s${stage}_${index} trig v(${node}) val=${vout_from} ${edge}=1 targ v(${node}) val=${vout_to} ${edge}=1
meas tran m_v${stage}_${index} find v(${node}) at=${tstop}
echo "a${stage}_${index} = $$&m_a${stage}_${index}"
echo "s${stage}_${index} = $$&m_s${stage}_${index}"
echo "v${stage}_${index} = $$&m_v${stage}_${index}"
