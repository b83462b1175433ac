* {{title}}
* The kit's own schematic netlist, not the extracted one, so that each state
* is checked against a second netlist.
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.param vdd={{vdd}}

* supplies, wells tied to their rails
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* inputs, set per state
{{sources}}

xdut {{ports}} {{cell}}

* Taken at the characteriser's leakage gmin, where it has converged: the
* default 1e-12 on every junction draws more than the cell leaks.
.control
set noaskquit
option gmin={{gmin}}
{{states}}
.endc
.end
