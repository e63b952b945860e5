iso_baseline model fit: levels and small-signal responses of the shaper in place
.include @header@
.include @netlist@
.param csa_base=0.9 tstep=1 nsteps=0 code=@code@
.include @root@/benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
vpin vdd vdd_pin 0
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd_pin 0 @ports@ iso_baseline

* HELD NETS
* A farad holds a net still for AC without moving the operating point. ota is
* held so that the forward path is seen without the restorer, and vcm because
* the model returns Rd to a fixed level. vota drives ota through its farad.
cota ota ota_drive 1
vota ota_drive 0 dc 0 ac 0
cvcm vcm 0 1
iout 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* RAIL GUARD
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "insitu: operating point on a rail, out $&out_level V, ota $&ota_level V"
  quit 1
end

* LEVELS
let in_level = v(in)
let dif_level = v(dif)
let ref_level = v(ref)
let vcm_level = v(vcm)
let sr_level = v(sr)
let lpf_level = v(lpf)
let supply_current = i(vpin)
print out_level ota_level in_level dif_level ref_level vcm_level sr_level lpf_level supply_current

* FORWARD PATH, OTA HELD
ac dec 40 10k 1g
wrdata forward.dat v(in) v(dif) v(ref) v(out) i(vcsa)

* OUTPUT IMPEDANCE, OTA HELD
alter @vcsa[acmag] = 0
alter @iout[acmag] = 1
ac dec 40 10k 1g
wrdata output.dat v(out)

* RESTORER DRIVEN FROM OTA
alter @iout[acmag] = 0
alter @vota[acmag] = 1
ac dec 40 10k 1g
wrdata restorer.dat v(ota) v(out) v(dif) v(ref) v(sr) v(lpf)

* OTA FREE
alter @vota[acmag] = 0
alter cota = 1e-18
alter @vcsa[acmag] = 1
ac dec 40 10k 1g
wrdata ota.dat v(out) v(ota)
.endc
.end
