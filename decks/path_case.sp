* case ${index}: path input ${edge}
alterparam vstart=${vstart}
alterparam vend=${vend}
reset
tran ${tstep} ${tend} 0 ${tmax}
${measures}
destroy all
