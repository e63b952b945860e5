iso_baseline train: one, two and three CSA steps 40 ns apart
.param csa_base=0.9 tstep=200n nsteps=1 code=4
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach steps 1 2 3
  alterparam nsteps = $steps
  reset
  op
  let vsupply = v(vdd)
  let out_level = v(out)
  let ota_level = v(xdut.ota)
  if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
    echo "train: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
    quit
  end
  save out
  tran 0.1n 500n
  wrdata train{$steps}.dat v(out)
  destroy all
end
.endc
.end
