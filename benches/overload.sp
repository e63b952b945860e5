iso_baseline overload: recovery of the baseline after a CSA step ten times the nominal
.param csa_base=0.9 tstep=200n nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in_big out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

* CSA STEP, 300 MV
bbig big 0 v = {csa_base} + 0.3*min(max((time-{tstep})/2.5n,0),1)*exp(-max(time-{tstep},0)/290n)
rbig big in_big 20k

.control
set num_threads=1
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "overload: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* RECOVERY
* The baseline is the mean of out over the 50 ns before the step; the figure is
* the largest distance from it after the first 500 ns, up to 2 us.
save out
tran 0.2n 2.2u
meas tran before avg v(out) from=150n to=200n
meas tran late_max max v(out) from=700n to=2.2u
meas tran late_min min v(out) from=700n to=2.2u
meas tran dip min v(out) from=200n to=700n
let recovery_mv = 1e3*abs(late_max - before)
if abs(late_min - before) > abs(late_max - before)
  let recovery_mv = 1e3*abs(late_min - before)
end
let dip_mv = 1e3*(dip - before)
print recovery_mv dip_mv
.endc
.end
