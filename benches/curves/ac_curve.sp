iso_baseline ac_curve: gain from the input pin to out against frequency
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "ac_curve: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* GAIN CURVE
save in out
ac dec 40 10k 1g
let gain_db = db(v(out)/v(in))
wrdata gain.dat gain_db

* PEAK AND BAND EDGES
meas ac peak_gain_db max gain_db
meas ac peak_hz max_at gain_db
let above = gain_db - (peak_gain_db - 3)
meas ac low_hz when above=0 rise=1
meas ac high_hz when above=0 fall=last
let peak_mhz = peak_hz/1e6
let low_edge_mhz = low_hz/1e6
let high_edge_mhz = high_hz/1e6
print peak_gain_db peak_mhz low_edge_mhz high_edge_mhz
.endc
.end
