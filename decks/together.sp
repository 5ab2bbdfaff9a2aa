* URMA together deck: ${cell} ${top} and ${bottom}, ${direction}, ${state} at ${corner}, slew ${slew}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

* both inputs cross their midpoint together, at the middle of one ramp
.param first=${first} ramp=${ramp}

* supplies and side inputs
vdd_dut vdd 0 ${vdd}
vss_dut vss 0 0
${side_sources}

* the input whose device has a diffusion on the output side of the stack, and the input below it
v_top ${top} 0 pwl(0 ${top_from} {first} ${top_from} {first + ramp} ${top_to})
v_bottom ${bottom} 0 pwl(0 ${bottom_from} {first} ${bottom_from} {first + ramp} ${bottom_to})

xdut ${ports} ${cell}
cload ${output} 0 ${load}

* one transient a load, each from the operating point before the edges
.control
set num_threads=1
let point = 0
${points}
.endc
.end
