iso_baseline linearity: pulse peak and later baseline against the CSA step amplitude
.param csa_base=0.9 tstep=200n nsteps=0 code=4 amplitude=0.03
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in_step out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

* CSA STEP OF ANY AMPLITUDE
* The fixture's CSA model has a fixed 30 mV step and stays idle here (nsteps=0). The shaper is fed
* from the same model with the amplitude as a parameter, through its own 20 kOhm.
bstep step_source 0 v = {csa_base} + {amplitude}*min(max((time-{tstep})/2.5n,0),1)*exp(-max(time-{tstep},0)/290n)
rstep step_source in_step 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let amplitude_mv = vector(10)
let peak_mv = vector(10)
let shift_mv = vector(10)
let index = 0
foreach value 0.003 0.005 0.01 0.02 0.03 0.05 0.1 0.15 0.2 0.3
  alterparam amplitude = $value
  reset
  op

  * RAIL GUARD
  let vsupply = v(vdd)
  let out_level = v(out)
  let ota_level = v(xdut.ota)
  if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
    echo "linearity: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
    quit
  end

  * PULSE AND BASELINE 1 US AFTER THE STEP
  save out
  tran 0.1n 1.3u
  meas tran before_v avg v(out) from=150n to=195n
  meas tran top_v max v(out) from=200n to=500n
  meas tran after_v avg v(out) from=1.19u to=1.21u
  let const.amplitude_mv[const.index] = 1e3*$value
  let const.peak_mv[const.index] = 1e3*(top_v - before_v)
  let const.shift_mv[const.index] = 1e3*(after_v - before_v)
  let const.index = const.index + 1
  destroy $curplot
end

* TABLE AND FIGURES
setplot const
setscale amplitude_mv
wrdata linearity.dat peak_mv shift_mv
let peak_3mv_mv = peak_mv[0]
let peak_30mv_mv = peak_mv[4]
let peak_300mv_mv = peak_mv[9]
let compression_pct = 100*(1 - peak_mv[9]/(10*peak_mv[4]))
let shift_300mv_mv = shift_mv[9]
print peak_3mv_mv peak_30mv_mv peak_300mv_mv compression_pct shift_300mv_mv
.endc
.end
