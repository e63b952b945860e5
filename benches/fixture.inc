* CSA model, biases, control pins and load shared by the benches.
* The deck sets tstep (first CSA step) and nsteps (steps 40 ns apart, 0 to 3).

* CSA OUTPUT MODEL
bcsa csa_step 0 v = {csa_base}
+ + ({nsteps}>0)*0.03*min(max((time-{tstep})/2.5n,0),1)*exp(-max(time-{tstep},0)/290n)
+ + ({nsteps}>1)*0.03*min(max((time-{tstep}-40n)/2.5n,0),1)*exp(-max(time-{tstep}-40n,0)/290n)
+ + ({nsteps}>2)*0.03*min(max((time-{tstep}-80n)/2.5n,0),1)*exp(-max(time-{tstep}-80n,0)/290n)
vcsa csa csa_step dc 0 ac 1
rcsa csa in 20k

* BIAS CURRENTS
* Shunts are 100 times a 2 V pin swing over the current, as a real mirror output would be.
* ibp_bias is a parameter so that a run can move it (signoff sim --at ibp_bias=...).
.param ibp_bias=10u
iibp ibp 0 {ibp_bias}
ribp ibp 0 20meg
iibn vdd ibn 1u
ribn vdd ibn 200meg
iibl ibl 0 10n
ribl ibl 0 20g

* REFERENCE AND CONTROL PINS
vvref vref 0 {vref}
vcode0 code0_drive 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drive 0 {vdd*floor(code/4)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k
rcode2 code2_drive code2 1k
vinit init_drive 0 0
rinit init_drive init 1k

* LOAD
cload out 0 100f
