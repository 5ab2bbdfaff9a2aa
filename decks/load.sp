* URMA effective-load deck: ${copies} of ${cell} pin ${pin} ${state} at ${corner}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
* the operating point of each transient goes straight to gmin stepping (noopiter): its first plain
* Newton step met a singular matrix at some inner node in 8 to 11 of the 224 pin states of the
* release, whichever starting guess the pin had, and ngspice then warns, which fails the run
.options reltol=1e-5 trtol=0.5 noopiter

.param vdd=${vdd}

* supplies and side inputs
vdd_dut vdd 0 'vdd'
vss_dut vss 0 0
${side_sources}

* a sg13g2_inv_1 driver into the pin of each copy of the cell; each point alters the ramp and the
* cells' loads in place, so the circuit is not loaded again
vin_drv drive 0 pwl(0 0 50p 0 100p ${vdd})
xdriver_pin ${pin} drive vdd vss ${driver}

${cells}

.control
set num_threads=1
${points}
.endc
.end
