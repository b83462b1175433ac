* leakage in state {{when}}
* ngspice's default gmin of 1e-12 on every junction draws more than the cell
* leaks, and at ss even 1e-15 does. Leakage is taken at {{gmin}} and again at
* {{check_gmin}}, and the two must agree. At ss the current is a few 1e-17 A, so
* the solve also needs a far smaller abstol, and more iterations so that a weakly
* held node settles at its rail rather than in a crowbar state (30 nW in place of
* 13 fW for hdll xor2_1 with both inputs high). The transients after it keep the
* defaults.
{{levels}}
reset
option abstol=1e-20 itl1=1000
option gmin={{gmin}}
op
let {{id}} = -i(vvpwr)*{{vdd}}
print {{id}}
option gmin={{check_gmin}}
op
let {{id}}_check = -i(vvpwr)*{{vdd}}
print {{id}}_check
option gmin=1e-12 abstol=1e-12 itl1=100
destroy all
