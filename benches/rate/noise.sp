iso_baseline rate: output noise of the transistor shaper from .noise, an estimate
.include @header@
.include @netlist@
.param csa_base=0.9 tstep=1 nsteps=0 code=@code@
.include @root@/benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
if out_level < 0.1 | out_level > vsupply - 0.1
  echo "noise: operating point on a rail, out $&out_level V"
  quit 1
end

* NOISE
* The input is the CSA source, so the noise of its series resistor is part of
* the total. KLU gives wrong .noise results, so the default solver stays.
noise v(out) vcsa dec 20 1k 1g
setplot noise2
let noise_estimate_mv = 1e3*onoise_total
print noise_estimate_mv
.endc
.end
