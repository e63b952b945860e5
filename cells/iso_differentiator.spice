.subckt iso_differentiator in dif vcm vss

* POLE-ZERO RESISTOR
* Rpz Cd = 290 ns, 2.02 MOhm in twenty-four straight segments of 84.3 kOhm
xrpz1 in pz1 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz2 pz1 pz2 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz3 pz2 pz3 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz4 pz3 pz4 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz5 pz4 pz5 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz6 pz5 pz6 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz7 pz6 pz7 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz8 pz7 pz8 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz9 pz8 pz9 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz10 pz9 pz10 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz11 pz10 pz11 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz12 pz11 pz12 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz13 pz12 pz13 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz14 pz13 pz14 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz15 pz14 pz15 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz16 pz15 pz16 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz17 pz16 pz17 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz18 pz17 pz18 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz19 pz18 pz19 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz20 pz19 pz20 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz21 pz20 pz21 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz22 pz21 pz22 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz23 pz22 pz23 vss sky130_fd_pr__res_high_po w=0.35 l=83.75
xrpz24 pz23 dif vss sky130_fd_pr__res_high_po w=0.35 l=83.75

* RETURN TO VCM
xrd dif vcm vss sky130_fd_pr__res_high_po w=0.35 l=45.5 $ 46.2 kOhm, so 70% of the CSA step reaches dif where 35.8 kOhm passed 64%, and Rf takes the gain back

.ends iso_differentiator
