* URMA arc deck: ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
.options reltol=1e-4

.param vdd=${vdd} slew=100p load=1f t1=50p t2=1n
.param ramp='slew/${ramp_share}'

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* the pin rises at t1 and falls at t2
vin_dut ${pin} 0 pwl(0 0 't1' 0 't1+ramp' 'vdd' 't2' 'vdd' 't2+ramp' 0)

xdut ${ports} ${cell}
cload ${output} 0 'load'

.control
set num_threads=1
${points}
.endc
.end
