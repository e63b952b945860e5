iso_baseline recharge: lpf from 0 V back to the filtered rail through the init switch at code 7
.param csa_base=0.9 tstep=1 nsteps=0 code=7
.include benches/fixture.inc
vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

* EMPTY BANK
* Only lpf starts at 0 V. lpf_copy keeps its settled level from the operating
* point, because a load switches only lpf's bank, so the replica's node still
* sits there when init rises again.
.ic v(xdut.lpf)=0

.control
set num_threads=1
op

* RAIL GUARD
* The switches pull to the filtered rail, so the band is counted from vddq.
let vsupply = v(vdd)
let rail = v(xdut.vddq)
let out_level = v(out)
let ota_level = v(xdut.ota)
let lpf_level = v(xdut.lpf)
let copy_level = v(xdut.lpf_copy)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "recharge: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end

* BAND
* Each node must stand above its settled level when init falls, because its
* follower only pulls down and from below the node climbs at 10 nA. 10 mV below
* vddq clears both levels at every corner, as the guard below checks, and counts
* all but the switch's last time constants.
let half = vsupply/2
let band_top = rail - 0.01
set vtop = $&vsupply
set half = $&half
set band_top = $&band_top
if lpf_level > band_top | copy_level > band_top
  echo "recharge: lpf settles at $&lpf_level V and lpf_copy at $&copy_level V, one inside the band; no figures"
  quit
end

* INIT EDGE AT 50 NS
alter @vinit[pulse] = [ 0 $vtop 50n 200p 200p 10u 20u ]
save init xdut.lpf xdut.lpf_copy
tran 0.1n 4u

* START GUARD
* A start that .ic did not set would leave lpf at its working level and the
* recharge short.
meas tran lpf_start_v find v(xdut.lpf) at=50n
if lpf_start_v > 0.01
  echo "recharge: lpf starts at $&lpf_start_v V, not from an empty bank; no figures"
  quit
end

* RECHARGE
meas tran recharge_s trig v(init) val=$half rise=1 targ v(xdut.lpf) val=$band_top rise=1
meas tran copy_recharge_s trig v(init) val=$half rise=1 targ v(xdut.lpf_copy) val=$band_top rise=1
let recharge_ns = 1e9*recharge_s
let copy_recharge_ns = 1e9*copy_recharge_s
print recharge_ns copy_recharge_ns
.endc
.end
