iso_baseline power: settled supply current, with init low and held high
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/shaper.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_blocks

.control
set num_threads=1
op
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "power: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end
let follower_na = 1e9*@m.xdut.xblr.xlpf.xm_fol.msky130_fd_pr__pfet_01v8[id]
print follower_na
* SETTLED, INIT LOW
* The bias pins draw their currents from vsup too, so its current is the total.
tran 1n 2u
let psup = -v(vsup)*i(vsup)
meas tran power_w avg psup from=1u to=2u
let power_uw = 1e6*power_w
print power_uw

* INIT HELD HIGH
let vtop = v(vsup)[0]
alter vinit dc = $&vtop
op
tran 1n 2u
let psup = -v(vsup)*i(vsup)
meas tran init_w avg psup from=1u to=2u
let power_init_uw = 1e6*init_w
print power_init_uw
.endc
.end
