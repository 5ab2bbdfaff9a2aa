* URMA threshold deck: ${geometry} at ${corner}
.lib cornerMOSlv.lib ${models}
.temp ${temp}

* source and bulk at ground; a pFET's gate and drain go negative
vgate gate 0 0
vdrain drain 0 ${drain}
xdut drain gate 0 0 ${model} w=${w} l=${l} ng=${ng}

.control
set num_threads=1

* print every value in full, which echo would round to six digits
set numdgt=12

* the model's own threshold with the gate at 0 V
op
let psp_vth = @n.xdut.n${model}[vth]
print psp_vth

* sweep the gate and print every point
dc vgate 0 ${stop} ${step}
let points = length(v(gate))
print points
let index = 0
while index < points
  let gate_{$$&index} = v(gate)[index]
  let drain_{$$&index} = i(vdrain)[index]
  print gate_{$$&index} drain_{$$&index}
  let index = index + 1
end
.endc
.end
