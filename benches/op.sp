iso_baseline op: operating point of the composed blocks, levels and currents
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/shaper.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_blocks

.control
set num_threads=1
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "op: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* RESTORER CURRENTS
let slew_ua = 1e6*@m.xdut.xblr.xslew.xm_cs.msky130_fd_pr__pfet_01v8[id]
let follower_na = 1e9*@m.xdut.xblr.xlpf.xm_fol.msky130_fd_pr__pfet_01v8[id]

* HEADROOM
* The smallest VSD across a PMOS tail, counted from the tail's own source.
let vsd_first = v(xdut.xfwd.xpair.wsa) - v(xdut.tail_a)
if v(xdut.xfwd.xpair.wsb) - v(xdut.tail_b) < vsd_first
  let vsd_first = v(xdut.xfwd.xpair.wsb) - v(xdut.tail_b)
end
let vsd_out = v(xdut.xfwd.xout.wsb) - v(xdut.cs_dif)
if v(xdut.xfwd.xout.wsa) - v(xdut.cs_ref) < vsd_out
  let vsd_out = v(xdut.xfwd.xout.wsa) - v(xdut.cs_ref)
end
let tail_vsd_min_mv = 1e3*vsd_first
if vsd_out < vsd_first
  let tail_vsd_min_mv = 1e3*vsd_out
end

* OUTPUT STAGE WINDOW
* The out-side source must sit 0.1 V above a 1.0 V output and 0.15 V below vdd.
let source = v(xdut.cs_dif)
let rail = v(xdut.vddq)
let source_margin_mv = 1e3*(source - 1.1)
if rail - 0.15 - source < source - 1.1
  let source_margin_mv = 1e3*(rail - 0.15 - source)
end

* LOWPASS HEADROOM
* lpf must stay 0.15 V below vdd, so the 10 nA source stays saturated.
let lpf_margin_mv = 1e3*(rail - 0.15 - v(xdut.lpf))

let ota_out_v = ota_level
print slew_ua follower_na tail_vsd_min_mv source_margin_mv lpf_margin_mv ota_out_v
.endc
.end
