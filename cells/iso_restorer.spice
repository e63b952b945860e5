.subckt iso_restorer out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vdd vss

xota out vref ota ibn vdd vss iso_blr_ota
xslew ota sr ibp vdd vss iso_slew_stage
xlpf sr lpf init ibl vdd vss iso_lowpass
xshift lpf ref vdd vss iso_level_shift
xrep vcm lpf_copy init ibp ibl vdd vss iso_replica

.ends iso_restorer
