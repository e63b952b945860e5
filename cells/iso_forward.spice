.subckt iso_forward dif ref out pdif pref ibp vdd vss

xpair dif ref pdif pref ibp vdd vss iso_input_pair
xout pdif pref out ibp vdd vss iso_output_stage

.ends iso_forward
