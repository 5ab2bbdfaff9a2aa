* URMA leakage deck: ${cell} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}

.param vdd=${vdd} ${state_params}

vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${input_sources}

xdut ${ports} ${cell}

.control
set num_threads=1
${states}
.endc
.end
