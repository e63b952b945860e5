iso_baseline psrr: 10 mV at 1 MHz on the supply
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
vsup vsup 0 dc {vdd} sin({vdd} 10m 1meg)
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "psrr: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end
save vdd out
tran 2n 12u
wrdata psrr.dat v(vdd) v(out)
.endc
.end
