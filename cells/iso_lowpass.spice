.subckt iso_lowpass sr lpf code0 code1 code2 init ibl vdd vss

* FOLLOWER
* The drain switch opens while init holds lpf at vdd, so the follower draws
* nothing from the init switch.
xsource lpf ibl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 nA copy of the ibl diode
xm_fol drain sr lpf lpf sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, as its gate-to-well capacitance feeds sr past the lowpass
xrun drain initb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INIT
xinv_p initb init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n initb init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinit lpf initb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.5 for leakage far below 10 nA when off

* FIXED BANK, 3.0 PF
xc_fix1 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5 $ unit of 0.43 pF
xc_fix2 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_fix3 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_fix4 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_fix5 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_fix6 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_fix7 lpf vss sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* CODED BANK
* Bottom plates switch to vss, so the switches see no swing of lpf.
xc_b0 lpf bottom0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xs_b0 bottom0 code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron well under 1 / (2 pi f_u C)

xc_b1a lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_b1b lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xs_b1 bottom1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc_b2a lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_b2b lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_b2c lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xc_b2d lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
xs_b2 bottom2 code2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends iso_lowpass
