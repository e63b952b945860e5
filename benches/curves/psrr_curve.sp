iso_baseline psrr_curve: small-signal supply rejection from VDD to out against frequency
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 dc {vdd} ac 1
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The supply is the only small-signal source, so the CSA's ac is silenced.
alter vcsa acmag = 0
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "psrr_curve: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* REJECTION CURVE
save vdd out
ac dec 40 100k 1g
let rejection_db = db(v(vdd)/v(out))
wrdata rejection.dat rejection_db

* FIGURES
meas ac rejection_1mhz_db find rejection_db at=1meg
meas ac least_rejection_db min rejection_db
meas ac least_hz min_at rejection_db
let least_mhz = least_hz/1e6
print rejection_1mhz_db least_rejection_db least_mhz
.endc
.end
