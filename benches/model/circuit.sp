iso_baseline model check: one CSA step through the transistor shaper
.include @header@
.include @netlist@
.param csa_base=0.9 tstep=200n nsteps=1 code=@code@
.include @root@/benches/fixture.inc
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
  echo "circuit: operating point on a rail, out $&out_level V, ota $&ota_level V"
  quit 1
end

* PULSE
save out
tran 0.1n 800n
wrdata circuit.dat v(out)
.endc
.end
