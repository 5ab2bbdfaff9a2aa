* URMA driver bank: ${driver} into plain capacitors at ${corner}
.lib cornerMOSlv.lib ${models}
.include ${driver_netlist}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

.param vdd=${vdd}

vdd_drv vdd 0 'vdd'
vss_drv vss 0 0

* one ramp drives every driver, each into its own capacitor
vin_drv drive 0 pwl(0 0 50p 0 100p ${vdd})
${drivers}

.control
set num_threads=1
${points}
.endc
.end
