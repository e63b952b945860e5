.subckt iso_supply vdd vddq vss

* SUPPLY FILTER
* The whole shaper, its bias references included, runs from vddq, so every
* tail keeps its copy ratio over the drop. The decoupling MIM on vddq sits in
* the array's outer ring.
xfilter vdd vddq vss sky130_fd_pr__res_high_po w=5.73 l=1.4 $ 150 Ohm at tt, a 21 mV drop; with 1.7 pF of MIM and the wells the corner is near 500 MHz

.ends iso_supply
