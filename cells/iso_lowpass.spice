.subckt iso_lowpass sr lpf init ibl vdd vss

* FOLLOWER
* The drain switch opens while init holds lpf at vdd, so the follower draws
* nothing from the init switch.
xsource lpf ibl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA copy of the ibl diode
xm_fol drain sr lpf lpf sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, as its gate-to-well capacitance feeds sr past the lowpass; VSG 0.45 V
xrun drain initb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INIT
xinv_p initb init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n initb init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinit lpf initb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for leakage far below 10 nA when off

.ends iso_lowpass
