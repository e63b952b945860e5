.subckt iso_wire_load dif pdif pref out ref vcm ota sr lpf vss

* ESTIMATES FROM THE DRAWN BLOCK
* Each value is the net's whole capacitance in the extraction of the block
* before the supply filter, rounded. Most of it lies under the MIM array.
cw_dif dif vss 50f $ the pair's gates and the run up to Cd
cw_pdif pdif vss 35f
cw_pref pref vss 35f
cw_out out vss 55f $ to the pin and the OTA gate
cw_ref ref vss 100f $ bottom plates of the ref hold and the run across the block
cw_vcm vcm vss 150f $ bottom plates of the vcm hold
cw_ota ota vss 35f
cw_sr sr vss 35f
cw_lpf lpf vss 190f $ bottom plates of the fixed bank

.ends iso_wire_load
