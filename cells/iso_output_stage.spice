.subckt iso_output_stage pdif pref out ibp vdd vss

* TAIL
xtail cs ibp vdd vdd sky130_fd_pr__pfet_01v8 w=53 l=1 ad=15.37 as=15.37 pd=106.58 ps=106.58 $ 50 uA, 5.3 times the reference because VSD is half of its 1.17 V

* PAIR
* The bulk goes to vdd rather than cs. Body effect raises |Vt| most at
* ff_hot, which keeps cs above the top of the output swing there.
xm_ref mir pref cs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/Id 14, short for a gain near 7 and the output pole
xm_dif out pdif cs vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MIRROR
xn_mir mir mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 0.5 so the PMOS sets the output resistance
xn_out out mir vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends iso_output_stage
