* {{output}} off in state {{when}}
{{levels}}
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran {{id}}_qr integ i(vout) from={{t0}} to={{t1}}
meas tran {{id}}_qf integ i(vout) from={{t1}} to={{stop}}
destroy all
