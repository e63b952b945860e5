iso_baseline rate: Poisson CSA steps through the Verilog-A model
.param vdd=@vdd@ vref=@vref@
.param csa_base=0.9 tstep=1 nsteps=0 code=@code@
.include @root@/benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
ndut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_model @parameters@
.model iso_model iso_baseline

* ARRIVALS
* Each CSA step is a current rectangle into an RC with the CSA's decay, and the
* RC's voltage enters at in as the Norton current of the CSA's source resistor,
* so the fixture's source stays as it is. A PWL voltage with the decays drawn
* point by point would need tens of thousands of points and slows ngspice.
.include @arrivals@
rshaping csa_pulse 0 @shaping@
cshaping csa_pulse 0 @shaping_capacitance@
garrivals 0 in csa_pulse 0 @transconductance@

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
  echo "train: operating point on a rail, out $&out_level V"
  quit 1
end

save out
tran 1n @stop@ 0 2n
wrdata train.dat v(out)
.endc
.end
