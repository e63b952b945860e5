iso_baseline offset: baseline move for 5 mV in series with the first pair's signal input
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/parts.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1

* SHAPER WITH THE OFFSET SOURCE BETWEEN DIF AND THE PAIR
xbias ibp ibn ibl vdd 0 iso_bias
xdiff in dif vcm 0 iso_differentiator
vos dif dif_pair dc 0
xfwd dif_pair ref out pdif pref ibp vdd 0 iso_forward
xblr out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vdd 0 iso_restorer
xcap in dif lpf code0 code1 code2 lpf_copy vcm ref 0 iso_mim_array
xwire dif pdif pref out ref vcm ota sr lpf 0 iso_wire_load

.control
set num_threads=1
op
let out_zero = v(out)
let ota_zero = v(ota)
alter vos dc = 5m
op
let out_zero = op1.out_zero
let ota_zero = op1.ota_zero
let vsupply = v(vdd)
let out_five = v(out)
let ota_five = v(ota)

* GUARD: BOTH POINTS IN REGULATION
let off_zero = abs(out_zero - v(vref))
let off_five = abs(out_five - v(vref))
let ota_worst = ota_zero
if ota_five < ota_worst
  let ota_worst = ota_five
end
let ota_top = ota_zero
if ota_five > ota_top
  let ota_top = ota_five
end
if off_zero > 0.015 | off_five > 0.015 | ota_worst < 0.1 | ota_top > vsupply - 0.1
  echo "offset: loop out of regulation, out $&out_zero and $&out_five V, ota $&ota_zero and $&ota_five V; no figure"
  quit
end
let shift_mv = 1e3*abs(out_five - out_zero)
print shift_mv
.endc
.end
