* URMA effective-load deck: ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd} slew=100p load=1f plain=1f t1=50p vstart=0 vend=${vdd}
.param ramp='slew/${ramp_share}'

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* one ramp drives two equal drivers, one into the pin and one into a plain capacitor
vin_drv drive 0 pwl(0 'vstart' 't1' 'vstart' 't1+ramp' 'vend')
xdriver_pin ${pin} drive vdd vss ${driver}
xdriver_plain plain drive vdd vss ${driver}

xdut ${ports} ${cell}
cload ${output} 0 'load'
cplain plain 0 'plain'

.control
set num_threads=1
${points}
.endc
.end
