.subckt iso_wire_load dif pdif pref out ref vcm ota sr lpf vss

* FORWARD PATH
cw_dif dif vss 8f $ differentiator to pair, short run
cw_pdif pdif vss 10f $ pair to output stage
cw_pref pref vss 10f
cw_out out vss 20f $ out runs to the pin and the OTA gate

* RESTORER
cw_ref ref vss 15f $ level shifter to the pair, across the block
cw_vcm vcm vss 15f $ replica to Rd
cw_ota ota vss 5f
cw_sr sr vss 5f
cw_lpf lpf vss 10f $ into the bank, negligible beside C_LPF

.ends iso_wire_load
