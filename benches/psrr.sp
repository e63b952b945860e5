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
if v(out) < 0.1 | v(out) > vsupply - 0.1 | v(xdut.ota) < 0.1 | v(xdut.ota) > vsupply - 0.1
  echo "psrr: operating point on a rail, out $&v(out) V; no figures"
  quit
end
save vdd out
tran 2n 12u
wrdata psrr.dat v(vdd) v(out)
.endc
.end
