drawn: a deck that instantiates the drawn block
vsup vdd 0 1.8
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline
.end
