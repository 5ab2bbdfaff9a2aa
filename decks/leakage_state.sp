* state ${index}: ${when}
${alters}
reset
op
let m_i_${index} = -i(vdd_dut)
let m_v_${index} = v(${output})
echo "leak_${index} = $$&m_i_${index}"
echo "out_${index} = $$&m_v_${index}"
${gate_lines}
destroy all
