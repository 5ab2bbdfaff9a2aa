* URMA fixture deck: ${cell} at ${corner}, ${study}
.lib cornerMOSlv.lib ${models}
${includes}
.temp ${temp}
.options reltol=1e-5 trtol=0.5

* the gate has its own supply, so that the fixture's current is never counted as the gate's
vdd_gate vdd_gate 0 ${vdd}
vdd_fixture vdd_fixture 0 ${vdd}

* each input source reaches its gate pin through two inverters
${drivers}

* gate under test
${gate}

* four inverters as the output load
${load}

.control
set num_threads=1
${control}
.endc
.end
