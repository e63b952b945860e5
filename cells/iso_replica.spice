.subckt iso_replica vcm ibp ibn ibl vdd vss

* SLEW LOAD AT 1 UA
xsource sr_copy ibp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA; a narrow device at L=1 would give 1.9 uA
xload sr_copy sr_copy diode vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload diode vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* FOLLOWER AT 10 NA
xfol_source lpf_copy ibl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfol drain sr_copy lpf_copy lpf_copy sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun drain vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the drain switch, always on

* LEVEL SHIFTER, THREE COPIES
* Three copies at 5 uA each keep the VGS of the single shifter and lower the
* impedance that Rd returns to.
xfollow1 vdd lpf_copy vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow2 vdd lpf_copy vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow3 vdd lpf_copy vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 vcm ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink2 vcm ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink3 vcm ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends iso_replica
