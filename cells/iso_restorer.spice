.subckt iso_restorer out vref ref vcm ota sr lpf code0 code1 code2 init ibp ibn ibl vdd vss

xota out vref ota ibn vdd vss iso_blr_ota
xslew ota sr ibp vdd vss iso_slew_stage
xlpf sr lpf code0 code1 code2 init ibl vdd vss iso_lowpass
xshift lpf ref ibn vdd vss iso_level_shift
xrep vcm ibp ibn ibl vdd vss iso_replica

.ends iso_restorer
