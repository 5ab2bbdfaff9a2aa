* URMA path deck: ${library} library, ${chain} chain at ${corner}, input slew ${slew_label}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd} slew=${slew} t1=${t1} vstart=0 vend=${vdd} cend=${load}
.param ramp='slew/${ramp_share}'

* supplies
vdd_path vdd 0 'vdd'
vss_path vss 0 0

* one edge of the input ramp per transient, from the operating point before it
vin_path ${source} 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')

* cells of the chain, side inputs on the rails
${stages}
cload ${output} 0 'cend'

.control
set num_threads=1
${cases}
.endc
.end
