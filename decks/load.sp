* URMA effective-load deck: ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd}

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* a sg13g2_inv_1 driver into the pin; each point alters the ramp and the cell's load in place, so
* the circuit is not loaded again
vin_drv drive 0 pwl(0 0 50p 0 100p ${vdd})
xdriver_pin ${pin} drive vdd vss ${driver}

* a starting guess for the pin's operating point, released once it converges: without it the
* first Newton step of n2_a21oi_2 met a singular matrix at xdut.a12_n, and ngspice fell back to
* gmin stepping, which the run's output check refuses
.nodeset v(${pin})=0

xdut ${ports} ${cell}
cload ${output} 0 1f

.control
set num_threads=1
${points}
.endc
.end
