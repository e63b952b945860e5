.subckt iso_replica vcm lpf_copy init ibp ibl vdd vss

* SLEW LOAD AT 1 UA
xsource sr_copy ibp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA; a narrow device at L=1 would give 1.9 uA
xload sr_copy sr_copy diode vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrload1 diode load vss sky130_fd_pr__res_high_po w=0.35 l=39.5
xrload2 load vss vss sky130_fd_pr__res_high_po w=0.35 l=39.5

* FOLLOWER AT 10 NA
xfol_source lpf_copy ibl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfol drain sr_copy lpf_copy lpf_copy sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrun drain initb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INIT
* lpf_copy charges at only 10 nA, so it is held at vdd during power-up like lpf.
xinv_p initb init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n initb init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinit lpf_copy initb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEVEL SHIFTER
* A flipped voltage follower: the follower carries exactly its source current,
* so its VGS copies the shifter's, and the shunt device holds vcm against the
* current that Rd returns during a pulse. The source's L, not its W, sets its
* current, as a wider device leaves no free track for ibp in the layout.
xsource_fvf fvf ibp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.88 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5.5 uA at tt against 4.6 uA in the shifter (gains bench), a small VGS step that the restorer takes up
xfollow fvf lpf_copy held vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the shifter's follower, so vcm sits as low as ref
xshunt held fvf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ISOLATION
* vcm keeps its MIM hold behind 4.9 kOhm. With the 2.1 pF on vcm the resistor
* filters the follower's noise above about 15 MHz, while its 10.5 ns time
* constant still clears the charge that Rd returns before the next pulse.
xriso held vcm vss sky130_fd_pr__res_high_po w=0.35 l=4 $ 4.9 kOhm

.ends iso_replica
