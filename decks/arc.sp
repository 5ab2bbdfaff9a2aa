* URMA arc deck: ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd} slew=100p load=1f t1=50p vstart=0 vend=${vdd}
.param ramp='slew/${ramp_share}'

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* one edge of the pin per transient, from the operating point before it
vin_dut ${pin} 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')

xdut ${ports} ${cell}
cload ${output} 0 'load'

.control
set num_threads=1
${points}
.endc
.end
