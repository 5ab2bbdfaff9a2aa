* URMA receiver deck: ${cell} pin ${pin} ${state} under straight ramps at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
* as in the effective-load deck, each operating point goes straight to gmin stepping
.options reltol=1e-5 trtol=0.5 noopiter

.param vdd=${vdd}

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* a straight ramp on the pin; each point alters the ramp and the load in place
vin_pin ${pin} 0 pwl(0 0 50p 0 100p ${vdd})
xdut ${ports} ${cell}
cload out_0 0 1f

.control
set num_threads=1
${points}
.endc
.end
