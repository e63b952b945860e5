.subckt iso_level_shift lpf ref ibn vdd vss

xfollow vdd lpf ref vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VGS 0.94 V at 5 uA puts ref near 0.35 V
xsink ref ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 uA

.ends iso_level_shift
