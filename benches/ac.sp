iso_baseline ac: gain from the input pin to out, 20 kOhm source in place
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
op
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "ac: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

ac dec 40 10k 1g
let gain = db(v(out)/v(in))
meas ac peak_gain_db max gain
meas ac peak_hz max_at gain
let peak_mhz = peak_hz/1e6
print peak_gain_db peak_mhz
.endc
.end
