.subckt iso_input_pair dif ref pdif pref ibp vdd vss

* BIAS FILTER
* The tails get their own filtered copy of ibp. On the shared line the output
* stage's tails couple the signal back into these tails.
xrbias ibp pbias vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm
xcbias vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate to vdd, so the tails also hold their VSG against supply ripple

* TAILS
* Each tail is a Widlar copy of the 10/1 reference, 7.2 times wider with 8.5 kOhm
* in its source. Its current rises with temperature and falls with the
* resistor corner, so the pair's gm times RL stays nearly constant.
xrw_dif vdd wsa vss sky130_fd_pr__res_high_po w=0.69 l=17 $ 8.5 kOhm
xrw_ref vdd wsb vss sky130_fd_pr__res_high_po w=0.69 l=17
xtail_dif tail_a pbias wsa vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ 11.8 uA at tt, 10.5 to 13.7 uA over the corners
xtail_ref tail_b pbias wsb vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6

* DEGENERATION
* Each side has its own tail, with Rs between the two sources, so the
* degeneration costs no headroom.
xrs_dif tail_a mid vss sky130_fd_pr__res_high_po w=0.69 l=3.5 $ Rs/2 = 2.17 kOhm, light, as its noise adds to the pair's own
xrs_ref mid tail_b vss sky130_fd_pr__res_high_po w=0.69 l=3.5

* PAIR
* Each device sits in its own well, tied to its source, so no body effect eats
* the tail's headroom at ss_cold or adds to the degeneration.
xm_dif pdif dif tail_a tail_a sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4.3 um2 for offset, gm/Id near 15
xm_ref pref ref tail_b tail_b sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* LOADS
xrl_dif1 pdif load_dif vss sky130_fd_pr__res_high_po w=0.69 l=39.4 $ 38.2 kOhm in two segments, output common mode 0.45 V
xrl_dif2 load_dif vss vss sky130_fd_pr__res_high_po w=0.69 l=39.4
xrl_ref1 pref load_ref vss sky130_fd_pr__res_high_po w=0.69 l=39.4
xrl_ref2 load_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=39.4

.ends iso_input_pair
