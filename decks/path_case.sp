* case ${index}: path input ${edge} into ${load_label}
alterparam vstart=${vstart}
alterparam vend=${vend}
alterparam cend=${load}
reset
tran ${tstep} ${tend} 0 ${tmax}
${measures}
destroy all
