* URMA skew deck: ${cell} ${top} over ${bottom}, ${direction}, ${state} at ${corner}, slew ${slew}, load ${load}
.lib cornerMOSlv.lib ${models}
.include ${netlist}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

* the earlier ramp starts at first and the later one skew after it, the top input first for a positive skew
.param skew=0 first=${first} ramp=${ramp}
.param centre={first + ramp/2 + abs(skew)/2}

* supplies and side inputs
vdd_dut vdd 0 ${vdd}
vss_dut vss 0 0
${side_sources}

* the input whose device has a diffusion on the output side of the stack, and the input below it
v_top ${top} 0 pwl(0 ${top_from} {centre - skew/2 - ramp/2} ${top_from} {centre - skew/2 + ramp/2} ${top_to})
v_bottom ${bottom} 0 pwl(0 ${bottom_from} {centre + skew/2 - ramp/2} ${bottom_from} {centre + skew/2 + ramp/2} ${bottom_to})

xdut ${ports} ${cell}
cload ${output} 0 ${load}

* one transient a skew, each from the operating point before the edges
.control
set num_threads=1
let point = 0
foreach skew ${skews}
  alterparam skew = $$skew
  reset
  let stop_time = ${settled} + abs($$skew)
  let end_time = stop_time + ${tail}
  tran ${tstep} $$&end_time 0 ${tmax}
${measures}
  let point = point + 1
  destroy all
end
.endc
.end
