.subckt iso_differentiator in dif vcm vss

* DIFFERENTIATOR CAPACITOR
xcd in dif sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF, Cd (20k + Rd) = 8 ns

* POLE-ZERO RESISTOR
xrpz1 in pz1 vss sky130_fd_pr__res_high_po w=0.35 l=144.9 $ 145 kOhm a segment, Rpz Cd = 290 ns
xrpz2 pz1 pz2 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz3 pz2 pz3 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz4 pz3 pz4 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz5 pz4 pz5 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz6 pz5 pz6 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz7 pz6 pz7 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz8 pz7 pz8 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz9 pz8 pz9 vss sky130_fd_pr__res_high_po w=0.35 l=144.9
xrpz10 pz9 dif vss sky130_fd_pr__res_high_po w=0.35 l=144.9

* RETURN TO VCM
xrd dif vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.14 $ 20 kOhm

.ends iso_differentiator
