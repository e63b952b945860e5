.subckt iso_baseline in out vref code0 code1 code2 init ibp ibn ibl vdd vss

xbias ibp ibn ibl vdd vddq vss iso_bias
xdiff in dif vcm vss iso_differentiator
xfwd dif ref out pdif pref tail_a tail_b cs_ref cs_dif ibp vddq vss iso_forward
xblr out vref ref vcm lpf_copy ota sr lpf init ibp ibn ibl vddq vss iso_restorer
xcap in dif lpf code0 code1 code2 lpf_copy vcm ref tail_a tail_b cs_ref cs_dif vddq vss iso_mim_array

.ends iso_baseline
