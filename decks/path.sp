* URMA path deck: ${library} chain at ${corner}, input slew ${slew_label}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd} slew=${slew} t1=${t1} vstart=0 vend=${vdd}
.param ramp='slew/${ramp_share}'

* supplies
vdd_path vdd 0 'vdd'
vss_path vss 0 0

* one edge of the path input per transient, from the operating point before it
vin_path in 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')

* stages, side inputs on the rails
${stages}
cload ${output} 0 ${load}

.control
set num_threads=1
${cases}
.endc
.end
