* URMA path deck of multiple-input switching: ${library} at ${corner}, input slew ${slew_label}, end load ${load_label}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd} slew=${slew} t1=${t1}
.param ramp='slew/${ramp_share}'

* supplies
vdd_path vdd 0 'vdd'
vss_path vss 0 0

* every circuit of this end load in one transient, each input making one edge from the operating point before it
${circuits}
.control
set num_threads=1
tran ${tstep} ${tend} 0 ${tmax}
${measures}
.endc
.end
