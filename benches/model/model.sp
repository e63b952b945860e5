iso_baseline model check: one CSA step through the Verilog-A model
.param vdd=@vdd@ vref=@vref@
.param csa_base=0.9 tstep=200n nsteps=1 code=@code@
.include @root@/benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
ndut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_model @parameters@
.model iso_model iso_baseline

.control
pre_osdi @osdi@
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
if out_level < 0.1 | out_level > vsupply - 0.1
  echo "model: operating point on a rail, out $&out_level V"
  quit 1
end

* PULSE
save out
tran 0.1n 800n
wrdata model.dat v(out)
.endc
.end
