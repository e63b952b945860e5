.subckt iso_input_pair dif ref pdif pref ibp vdd vss

* TAILS
* Each side has its own tail rather than one shared source, with Rs between
* the two sources. The gain then follows the ratio of RL to Rs, which track
* each other, more than the pair's gm.
xtail_dif tail_a ibp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 24 uA, 2.5 times the reference because VSD is half of its 1.17 V
xtail_ref tail_b ibp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* DEGENERATION
* The pair's well is tied to the midpoint of Rs. It follows the sources at
* DC, so there is no body effect to eat the tail's headroom at ss_cold.
xrs_dif tail_a well vss sky130_fd_pr__res_high_po w=0.69 l=7.5 $ Rs/2 = 4.06 kOhm, A_fwd 14 at tt
xrs_ref well tail_b vss sky130_fd_pr__res_high_po w=0.69 l=7.5

* PAIR
xm_dif pdif dif tail_a well sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4.3 um2 for offset, L 0.18 for VSG 0.94 V at ss_cold
xm_ref pref ref tail_b well sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58

* LOADS
xrl_dif pdif vss vss sky130_fd_pr__res_high_po w=0.69 l=38.0 $ 18.4 kOhm, output CM 0.44 V
xrl_ref pref vss vss sky130_fd_pr__res_high_po w=0.69 l=38.0

.ends iso_input_pair
