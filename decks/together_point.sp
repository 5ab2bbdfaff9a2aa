* point ${index}: load ${load}
alter cload = ${farads}
let stop_time = ${settled}
tran ${tstep} ${end} 0 ${tmax}
${measures}
let point = point + 1
destroy all
