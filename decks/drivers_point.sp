* transient ${index}: driver slew ${slew}, driver output ${edge}
alter @vin_drv[pwl] = [ 0 ${vstart} ${t1} ${vstart} ${t2} ${vend} ]
tran ${tstep} ${tend} 0 ${tmax}
${measures}
destroy all
