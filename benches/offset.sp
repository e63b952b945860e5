iso_baseline offset: baseline move for 5 mV of either sign in series with the first pair's signal input
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc
.include benches/parts.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1

* SHAPER WITH THE OFFSET SOURCE BETWEEN DIF AND THE PAIR
xbias ibp ibn ibl vdd vddq 0 iso_bias
xdiff in dif vcm 0 iso_differentiator
vos dif dif_pair dc 0
xfwd dif_pair ref out pdif pref tail_a tail_b cs_ref cs_dif ibp vddq 0 iso_forward
xblr out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vddq 0 iso_restorer
xcap in dif lpf code0 code1 code2 lpf_copy vcm ref tail_a tail_b cs_ref cs_dif vddq 0 iso_mim_array
xwire dif pdif pref out ref vcm ota sr lpf 0 iso_wire_load

.control
set num_threads=1
* THREE POINTS: NO OFFSET, +5 mV AND -5 mV; THE FIGURE IS THE WORSE SIGN
op
let out_zero = v(out)
let ota_zero = v(ota)
alter vos dc = 5m
op
let out_plus = v(out)
let ota_plus = v(ota)
alter vos dc = -5m
op
let out_zero = op1.out_zero
let ota_zero = op1.ota_zero
let out_plus = op2.out_plus
let ota_plus = op2.ota_plus
let vsupply = v(vdd)
let out_minus = v(out)
let ota_minus = v(ota)

* GUARD: EVERY POINT IN REGULATION
let off_worst = abs(out_zero - v(vref))
if abs(out_plus - v(vref)) > off_worst
  let off_worst = abs(out_plus - v(vref))
end
if abs(out_minus - v(vref)) > off_worst
  let off_worst = abs(out_minus - v(vref))
end
let ota_low = ota_zero
if ota_plus < ota_low
  let ota_low = ota_plus
end
if ota_minus < ota_low
  let ota_low = ota_minus
end
let ota_top = ota_zero
if ota_plus > ota_top
  let ota_top = ota_plus
end
if ota_minus > ota_top
  let ota_top = ota_minus
end
if off_worst > 0.015 | ota_low < 0.1 | ota_top > vsupply - 0.1
  echo "offset: loop out of regulation, out $&out_zero, $&out_plus and $&out_minus V, ota $&ota_zero, $&ota_plus and $&ota_minus V; no figure"
  quit
end
let shift_plus = 1e3*abs(out_plus - out_zero)
let shift_minus = 1e3*abs(out_minus - out_zero)
let shift_mv = shift_plus
if shift_minus > shift_mv
  let shift_mv = shift_minus
end
print shift_plus shift_minus shift_mv
.endc
.end
