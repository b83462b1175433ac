* {{input}} enables {{output}} at ramp {{ramp}}, load {{load}}, side {{when}}
alterparam ramp={{ramp}}
alterparam width={{width}}
alterparam load={{load}}
{{levels}}
alterparam {{hold}}_rail={{rail}}
alterparam {{hold}}_on=1
reset
tran {{step}} {{stop}} 0 {{step}}

* enabling edge: the output leaves the other rail
meas tran {{id}}_de trig v({{input_node}}) val={{input_at}} {{enabling}}=1 targ v({{output_node}}) val={{output_at}} {{moves}}=1
meas tran {{id}}_se trig v({{output_node}}) val={{from}} {{moves}}=1 targ v({{output_node}}) val={{to}} {{moves}}=1
meas tran {{id}}_qe integ i(v{{input_node}}) from={{t0}} to={{t1}}
meas tran {{id}}_ee integ i(vvpwr) from={{t0}} to={{t1}}

* disabling edge: nothing drives the output once it is off, so this crossing must fail
meas tran {{id}}_xd trig v({{input_node}}) val={{input_back_at}} {{disabling}}=1 td={{t1}} targ v({{output_node}}) val={{output_back_at}} {{returns}}=1 td={{t1}}
meas tran {{id}}_qd integ i(v{{input_node}}) from={{t1}} to={{stop}}
meas tran {{id}}_ed integ i(vvpwr) from={{t1}} to={{stop}}
alterparam {{hold}}_on=0
destroy all
