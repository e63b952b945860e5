.subckt iso_input_pair dif ref pdif pref tail_a tail_b ibp vdd vss

* BIAS FILTER
* The tails get their own filtered copy of ibp. On the shared line the output
* stage's tails couple the signal back into these tails.
xrbias ibp pbias vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 50 kOhm
xcbias vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate to vdd, so the tails also hold their VSG against supply ripple

* TAILS
* Each tail is a Widlar copy of the 10/1 reference, 14.4 times wider with 4.25 kOhm
* in its source. Its current rises with temperature and falls with the
* resistor corner, so the pair's gm times RL stays nearly constant.
xrw_dif vdd wsa vss sky130_fd_pr__res_high_po w=0.69 l=8.5 $ 4.25 kOhm
xrw_ref vdd wsb vss sky130_fd_pr__res_high_po w=0.69 l=8.5
xtail_dif tail_a pbias wsa vdd sky130_fd_pr__pfet_01v8 w=144 l=1 ad=41.76 as=41.76 pd=288.6 ps=288.6 $ twice the current of the first cut, as the pair's own noise leads after Rd
xtail_ref tail_b pbias wsb vdd sky130_fd_pr__pfet_01v8 w=144 l=1 ad=41.76 as=41.76 pd=288.6 ps=288.6

* DEGENERATION
* Each side has its own tail, with Rs between the two sources, so the
* degeneration costs no headroom. Rs sets the gain below the pulse band, where
* the restorer and supply ripple sit. The MIM across it (Cs, 2 pF in the array)
* takes Rs and its noise out from about 27 MHz, so the pulse band gets the
* pair's whole gm. The step between the two gains leaves an undershoot after
* each pulse, deepest at ss where Rs and Cs are both high. With 4.3 kOhm it was
* 7 mV at ss_cold on the schematic, and a large step then overshot the restorer.
xrs_dif tail_a mid vss sky130_fd_pr__res_high_po w=0.69 l=2 $ Rs/2 = 1.47 kOhm, undershoot 2 mV at ss_cold (schematic)
xrs_ref mid tail_b vss sky130_fd_pr__res_high_po w=0.69 l=2

* PAIR
* Each device sits in its own well, tied to its source, so no body effect eats
* the tail's headroom at ss_cold or adds to the degeneration.
xm_dif pdif dif tail_a tail_a sky130_fd_pr__pfet_01v8 w=48 l=0.22 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/Id near 15, and L 0.22 lifts ro at ff_hot from 33 to 90 kOhm, which had spread the gain across RL
xm_ref pref ref tail_b tail_b sky130_fd_pr__pfet_01v8 w=48 l=0.22 ad=13.92 as=13.92 pd=96.58 ps=96.58

* LOADS
xrl_dif1 pdif load_dif vss sky130_fd_pr__res_high_po w=0.69 l=19.7 $ 19.3 kOhm in two segments, output common mode 0.45 V
xrl_dif2 load_dif vss vss sky130_fd_pr__res_high_po w=0.69 l=19.7
xrl_ref1 pref load_ref vss sky130_fd_pr__res_high_po w=0.69 l=19.7
xrl_ref2 load_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=19.7

.ends iso_input_pair
