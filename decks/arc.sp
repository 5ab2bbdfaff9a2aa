* URMA arc deck: ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd}

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* one edge of the pin per transient, from the operating point before it; each point alters the
* ramp and the load in place, so the circuit is not loaded again
vin_dut ${pin} 0 pwl(0 0 50p 0 100p ${vdd})

xdut ${ports} ${cell}
cload ${output} 0 1f

.control
set num_threads=1
${points}
.endc
.end
