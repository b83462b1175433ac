* leakage in state {{when}}
* Taken at gmin 1e-15: the default 1e-12 on every junction draws more than
* the cell leaks. The transients after it keep the default.
{{levels}}
reset
option gmin=1e-15
op
let {{id}} = -i(vvpwr)*{{vdd}}
print {{id}}
option gmin=1e-12
destroy all
