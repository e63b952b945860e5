iso_baseline fvf: closed-loop response of the replica's flipped voltage follower
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/parts.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xbias ibp ibn ibl vdd vddq 0 iso_bias
xdiff in dif vcm 0 iso_differentiator
xfwd dif ref out pdif pref tail_a tail_b cs_ref cs_dif ibp vddq 0 iso_forward
xblr out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vddq 0 iso_restorer
xcap in dif lpf code0 code1 code2 lpf_copy vcm ref tail_a tail_b cs_ref cs_dif vddq 0 iso_mim_array
xwire dif pdif pref out ref vcm ota sr lpf 0 iso_wire_load

* TEST CURRENT INTO THE FOLLOWER'S GATE
* The follower's loop cannot be opened from outside its cell, so its stability
* is read from the closed-loop transfer from lpf_copy to its output, held.
itest 0 lpf_copy dc 0 ac 1u

.control
set num_threads=1
alter @vcsa[acmag] = 0
op
let vsupply = v(vdd)
if v(out) < 0.1 | v(out) > vsupply - 0.1 | v(xblr.xrep.fvf) < 0.1 | v(xblr.xrep.fvf) > vsupply - 0.1
  echo "fvf: operating point on a rail, out $&v(out) V, fvf $&v(xblr.xrep.fvf) V; no figures"
  quit
end
ac dec 40 1k 1g
let follow = db(v(xblr.xrep.held)/v(lpf_copy))
let flat = follow[0]
let fvf_peaking_db = vecmax(follow) - flat
meas ac fvf_bandwidth_hz when follow=flat-3 fall=1
if fvf_bandwidth_hz > 0
  print fvf_peaking_db
end
.endc
.end
