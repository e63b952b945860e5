iso_baseline model fit: restorer blocks, differentiator and MIM bank, each on its own
.include @header@
.include @root@/cells/iso_supply.spice
.include @root@/cells/iso_bias.spice
.include @root@/cells/iso_differentiator.spice
.include @root@/cells/iso_blr_ota.spice
.include @root@/cells/iso_slew_stage.spice
.include @root@/cells/iso_lowpass.spice
.include @root@/cells/iso_level_shift.spice
.include @root@/cells/iso_mim_array.spice
.param ota_q=@ota_level@ sr_q=@sr_level@ lpf_q=@lpf_level@ out_q=@out_level@
vsup vdd 0 {vdd}

* SUPPLY FILTER
* The blocks run from vddq as in the shaper. The sink tops the filter's current
* up to the shaper's own supply current, so vddq sits at its level in place
* through every sweep below.
xsupply vdd filtered 0 iso_supply
vrail filtered vddq 0
bload filtered 0 i = max(@supply_current@ - i(vrail), 0)

* BIAS, SHARED BY THE BLOCKS AS IN THE SHAPER
* Its own filter sees vddq at both ends, as the filter above feeds the rail.
xbias ibp ibn ibl vddq vddq 0 iso_bias
iibp ibp 0 10u
iibn vdd ibn 1u
iibl ibl 0 10n

* BLR OTA, OUTPUT HELD AT ITS OPERATING LEVEL
vout_ota out_ota 0 dc {out_q} ac 0
vref_ota vref_ota 0 {vref}
vinput_held out_ota input_held 0
xota_held input_held vref_ota ota_held ibn vddq 0 iso_blr_ota
vota_held ota_held 0 dc {ota_q} ac 0

* BLR OTA, LOADED BY THE SLEW STAGE
xota_open out_ota vref_ota ota_open ibn vddq 0 iso_blr_ota
xslew_open ota_open sr_open ibp vddq 0 iso_slew_stage

* SLEW STAGE, SR HELD
vgate_slew gate_slew 0 {ota_q}
xslew gate_slew sr_slew ibp vddq 0 iso_slew_stage
vsr_slew sr_slew 0 {sr_q}

* LOWPASS FOLLOWER, LPF HELD
vsr_lowpass sr_lowpass 0 {sr_q}
vinit_lowpass init_lowpass 0 0
xlowpass sr_lowpass lpf_lowpass init_lowpass ibl vddq 0 iso_lowpass
vlpf_lowpass lpf_lowpass 0 {lpf_q}

* LEVEL SHIFT
vlpf_shift lpf_shift 0 {lpf_q}
xshift lpf_shift ref_shift vddq 0 iso_level_shift
iref_shift 0 ref_shift 0

* DIFFERENTIATOR, DIF AT 1 V
vin_diff in_diff 0 0
vdif_diff dif_diff 0 1
vvcm_diff vcm_diff 0 0
xdiff in_diff dif_diff vcm_diff 0 iso_differentiator

* MIM ARRAY
vin_mim in_mim 0 dc 0 ac 0
vdif_mim dif_mim 0 0
vlpf_mim lpf_mim 0 dc {lpf_q} ac 0
vcode0_mim code0_mim 0 {vdd*(@code@-2*floor(@code@/2))}
vcode1_mim code1_mim 0 {vdd*(floor(@code@/2)-2*floor(@code@/4))}
vcode2_mim code2_mim 0 {vdd*floor(@code@/4)}
xmim in_mim dif_mim lpf_mim code0_mim code1_mim code2_mim 0 0 0 0 0 0 0 0 0 iso_mim_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let r_pz = 1/i(vin_diff)
let r_d = 1/i(vvcm_diff)
print r_pz r_d

* OTA
dc vout_ota @out_low@ @out_high@ 2m
wrdata ota_sweep.dat i(vota_held) v(ota_open)
dc vota_held @ota_low@ @ota_high@ 5m
wrdata ota_load.dat i(vota_held)

* OTA GATE-DRAIN CAPACITANCE
* The out-side pair device is taken into triode with out at a pulse level. ota
* is driven and the current into the gate read, because the model needs the
* charge that ota's swing moves onto out. The whole gate capacitance grows by
* only about two thirds of that in triode.
alter @vota_held[acmag] = 1
ac lin 1 10meg 10meg
let rest_capacitance = -imag(i(vinput_held))/(2*pi*1e7)
print rest_capacitance
alter vout_ota = @out_pulse@
foreach level @triode_levels@
  alter vota_held = $level
  ac lin 1 10meg 10meg
  let triode_capacitance = -imag(i(vinput_held))/(2*pi*1e7)
  print triode_capacitance
end
alter @vota_held[acmag] = 0

* SLEW STAGE
dc vgate_slew 0 @vdd@ 5m
wrdata slew_sweep.dat i(vsr_slew)
dc vsr_slew @sr_low@ @sr_high@ 5m
wrdata slew_load.dat i(vsr_slew)

* FOLLOWER
dc vsr_lowpass @follower_low@ @follower_high@ 2m
wrdata follower_sweep.dat i(vlpf_lowpass)

* LEVEL SHIFT
dc vlpf_shift @lpf_low@ @lpf_high@ 5m
wrdata shift_sweep.dat v(ref_shift)
dc iref_shift -1u 1u 0.1u
wrdata shift_load.dat v(ref_shift)

* CAPACITORS AT 1 MHZ
alter @vlpf_mim[acmag] = 1
ac lin 1 1meg 1meg
let c_lpf_code = -imag(i(vlpf_mim))/(2*pi*1e6)
print c_lpf_code
alter vcode0_mim = 0
alter vcode1_mim = 0
alter vcode2_mim = 0
ac lin 1 1meg 1meg
let c_lpf_zero = -imag(i(vlpf_mim))/(2*pi*1e6)
print c_lpf_zero
alter @vlpf_mim[acmag] = 0
alter @vin_mim[acmag] = 1
ac lin 1 1meg 1meg
let c_d = imag(i(vdif_mim))/(2*pi*1e6)
print c_d
.endc
.end
