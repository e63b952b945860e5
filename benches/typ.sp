iso_baseline typ: one CSA step through the whole shaper
.param csa_base=0.9 tstep=200n nsteps=1 code=4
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
if v(out) < 0.1 | v(out) > vsupply - 0.1 | v(xdut.ota) < 0.1 | v(xdut.ota) > vsupply - 0.1
  echo "typ: operating point on a rail, out $&v(out) V, ota $&v(xdut.ota) V; no figures"
  quit
end

* OPERATING POINT FIGURES
let slew_ua = 1e6*@m.xdut.xblr.xslew.xm_cs.msky130_fd_pr__pfet_01v8[id]
let follower_na = 1e9*@m.xdut.xblr.xlpf.xm_fol.msky130_fd_pr__pfet_01v8[id]
let vsd_pair = v(vdd) - v(xdut.xfwd.xpair.tail_a)
if v(xdut.xfwd.xpair.tail_b) > v(xdut.xfwd.xpair.tail_a)
  let vsd_pair = v(vdd) - v(xdut.xfwd.xpair.tail_b)
end
let vsd_out = v(vdd) - v(xdut.xfwd.xout.cs)
let tail_vsd_min_mv = 1e3*vsd_pair
if vsd_out < vsd_pair
  let tail_vsd_min_mv = 1e3*vsd_out
end
let cs_low = v(xdut.xfwd.xout.cs) - 1.1
let cs_high = vsupply - 0.15 - v(xdut.xfwd.xout.cs)
let source_margin_mv = 1e3*cs_low
if cs_high < cs_low
  let source_margin_mv = 1e3*cs_high
end
let ota_out_v = v(xdut.ota)
print slew_ua follower_na tail_vsd_min_mv source_margin_mv ota_out_v

* PULSE
save out
tran 0.1n 800n
wrdata out.dat v(out)
.endc
.end
