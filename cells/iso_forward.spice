.subckt iso_forward dif ref out pdif pref tail_a tail_b cs_ref cs_dif ibp vdd vss

xpair dif ref pdif pref tail_a tail_b ibp vdd vss iso_input_pair
xout pdif pref out cs_ref cs_dif ibp vdd vss iso_output_stage

.ends iso_forward
