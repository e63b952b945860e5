iso_baseline mc: untrimmed baseline against vref under mismatch
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/shaper.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_blocks

.control
set num_threads=1
op
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "mc: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end
let out_op = v(out)

* CHECK TRANSIENT
* The operating point must be the settled state, not a transient one.
save out vref
tran 1n 2u
meas tran out_late avg v(out) from=1.5u to=2u
let drift_mv = 1e3*abs(out_late - op1.out_op)
if drift_mv > 1
  echo "mc: out drifts $&drift_mv mV from its operating point; no figure"
  quit
end
let baseline_error_mv = 1e3*(out_late - v(vref)[0])
print baseline_error_mv
.endc
.end
