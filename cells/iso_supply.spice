.subckt iso_supply vdd vddq vss

* SUPPLY FILTER
* The whole shaper, its bias references included, runs from vddq, so every
* tail keeps its copy ratio over the drop. The decoupling MIM on vddq sits in
* the array's outer ring.
* Two parallel segments stack in one narrow column, as the leaf row has no
* width to spare.
xfilter1 vdd vddq vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ 300 Ohm each, 150 Ohm together at tt, a 21 mV drop at the 137 uA of the power bench
xfilter2 vdd vddq vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ with the 1.7 pF of MIM alone the corner is 620 MHz, and the wells bring it lower

.ends iso_supply
