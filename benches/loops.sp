* Filter feedback loops broken at a gate
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU and a shunt at every node, as in the trim search
.options klu rshunt=1e12

* 1 mV step in series at the regulator's gate, 0.5 us into the step run
.param loop_step=1m
