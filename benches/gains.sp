iso_baseline gains: forward gain and the restorer's stage gains at 10 Hz, loop broken at the ref gate
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/parts.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1

* LOOP BROKEN AT THE PAIR'S REF GATE, AS IN THE LOOP BENCH
xbias ibp ibn ibl vdd vddq 0 iso_bias
xdiff in dif vcm 0 iso_differentiator
xfwd dif ref_gate out pdif pref tail_a tail_b cs_ref cs_dif ibp vddq 0 iso_forward
xblr out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vddq 0 iso_restorer
xcap in dif lpf code0 code1 code2 lpf_copy vcm ref tail_a tail_b cs_ref cs_dif vddq 0 iso_mim_array
xwire dif pdif pref out ref vcm ota sr lpf 0 iso_wire_load
lbreak ref ref_gate 1g
cinject ref_gate test 1
vtest test 0 dc 0 ac 1

.control
set num_threads=1
alter @vcsa[acmag] = 0
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "gains: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* LEVELS
* The output stage's mirror diode, to set beside out, the level shifter's VGS and
* current, and the current of the replica's follower.
let mirror_v = v(xfwd.xout.mir)
let shift_vgs_v = v(lpf) - v(ref)
let shift_ua = 1e6*@m.xblr.xshift.xfollow.msky130_fd_pr__nfet_01v8[id]
let replica_ua = 1e6*@m.xblr.xrep.xfollow.msky130_fd_pr__nfet_01v8[id]

* GAINS
* 10 Hz is below the lowpass pole, so each ratio is the stage's DC gain.
ac lin 1 10 10
let a_fwd = abs(v(out)/v(ref_gate))
let a_blr = abs(v(ref)/v(out))
let a_ota = abs(v(ota)/v(out))
let a_slew = abs(v(sr)/v(ota))
let a_follower = abs(v(lpf)/v(sr))
let a_shift = abs(v(ref)/v(lpf))
let mirror_v = op1.mirror_v
let shift_vgs_v = op1.shift_vgs_v
let shift_ua = op1.shift_ua
let replica_ua = op1.replica_ua
print a_fwd a_blr a_ota a_slew a_follower a_shift mirror_v shift_vgs_v shift_ua replica_ua
.endc
.end
