iso_baseline loop: return ratio of the restorer loop, broken at the ref gate, every code
.param csa_base=0.9 tstep=1 nsteps=0 code=0
.include benches/fixture.inc
.include benches/parts.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1

* LOOP BROKEN AT THE PAIR'S REF GATE
* The inductor closes the loop at DC only; the test signal drives the gate through the capacitor.
* The CSA's ac source is set to zero at every code, so that the return ratio sees the test signal alone.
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
set wr_singlescale
set wr_vecnames
foreach level 0 1 2 3 4 5 6 7
  alterparam code = $level
  reset
  * only the test source drives the loop: the CSA's small-signal source is silenced
  alter vcsa acmag = 0
  op
  let vsupply = v(vdd)
  if v(out) < 0.1 | v(out) > vsupply - 0.1 | v(ota) < 0.1 | v(ota) > vsupply - 0.1
    echo "loop: code $level operating point on a rail, out $&v(out) V, ota $&v(ota) V; no file"
    quit
  end
  ac dec 40 100 1g
  let ratio = -v(ref)/v(ref_gate)
  let ratio_re = real(ratio)
  let ratio_im = imag(ratio)
  wrdata loop{$level}.dat ratio_re ratio_im
  destroy all
end
.endc
.end
