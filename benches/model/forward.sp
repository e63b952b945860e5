iso_baseline model fit: the forward path's two stages on their own
.include @header@
.include @root@/cells/iso_supply.spice
.include @root@/cells/iso_bias.spice
.include @root@/cells/iso_input_pair.spice
.include @root@/cells/iso_output_stage.spice
.include @root@/cells/iso_forward.spice
.include @root@/cells/iso_mim_array.spice
vsup vdd 0 {vdd}

* SUPPLY FILTER
* As in the blocks deck, the sink holds vddq at its level in place.
xsupply vdd filtered 0 iso_supply
vrail filtered vddq 0
bload filtered 0 i = max(@supply_current@ - i(vrail), 0)

* BIAS
* Its own filter sees vddq at both ends, as the filter above feeds the rail.
xbias ibp ibn ibl vddq vddq 0 iso_bias
iibp ibp 0 10u
iibn vdd ibn 1u
iibl ibl 0 10n

* FORWARD PATH AT ITS LEVELS IN PLACE
* The inductor holds out at its level in place for DC only. The farad holds it
* for AC as well, so that its current is the output stage's own transfer
* without the output pole. Only the bypass and rail units of the array are
* connected.
vdif dif 0 dc @dif_level@ ac 1
vref ref 0 dc @ref_level@ ac 0
xfwd dif ref out pdif pref tail_a tail_b cs_ref cs_dif ibp vddq 0 iso_forward
xmim 0 0 0 0 0 0 0 0 0 tail_a tail_b cs_ref cs_dif vddq 0 iso_mim_array
vout out_dc 0 @out_level@
lout out_dc out 1g
chold out held 1
vheld held 0 dc 0 ac 0
cload out 0 @c_load@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_current = i(vout)
print out_current

* OUTPUT STAGE, OUT HELD
ac dec 40 10k 1g
wrdata output_stage.dat v(pdif) v(pref) i(vheld)

* FIRST PAIR, OUT FREE
* pdif then carries the output stage's Miller load, as in the shaper.
alter chold = 1e-18
ac dec 40 10k 1g
wrdata input_pair.dat v(pdif) v(pref)
.endc
.end
