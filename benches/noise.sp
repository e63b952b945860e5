iso_baseline noise: output noise of the shaper from .noise, an estimate
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "noise: operating point on a rail, out $&out_level V, ota $&ota_level V; no figure"
  quit
end

* NOISE
* The CSA source is the input, so its 20 kOhm counts. The default solver is
* kept, as KLU breaks .noise. The last argument makes noise2 carry every
* device's integrated share, which the post step sums by block.
noise v(out) vcsa dec 20 1k 1g 1
setplot noise2
let noise_estimate_mv = 1e3*onoise_total
print noise_estimate_mv
print all > noise_shares.txt
.endc
.end
