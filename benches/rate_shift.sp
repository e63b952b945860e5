iso_baseline rate_shift: baseline after a train of pulses at 2 Mcps, three times the nominal step
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in_train out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

* CSA TRAIN
* Ten 90 mV steps 500 ns apart, each with the CSA's 2.5 ns rise and 290 ns decay.
* The CSA output piles up to about 50 mV above its baseline, as it would at this rate.
.param period=500n amplitude=0.09 start=200n
.func step(t0) {amplitude*min(max((time-t0)/2.5n,0),1)*exp(-max(time-t0,0)/290n)}
btrain train 0 v = {csa_base} + step(start) + step(start+period) + step(start+2*period) + step(start+3*period)
+ + step(start+4*period) + step(start+5*period) + step(start+6*period) + step(start+7*period)
+ + step(start+8*period) + step(start+9*period)
rtrain train in_train 20k

.control
set num_threads=1
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "rate_shift: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* BASELINES
* Each is the mean of out over the 40 ns before a pulse. The shift is the last
* one against the first, so any undershoot that charges the restorer's fast
* direction adds up over the train.
save out
tran 0.2n 5.2u
meas tran first avg v(out) from=160n to=200n
meas tran last avg v(out) from=4660n to=4700n
meas tran worst min v(out) from=200n to=5.2u
let shift_mv = 1e3*(last - first)
let undershoot_mv = 1e3*(worst - first)
print shift_mv undershoot_mv
.endc
.end
