.subckt iso_level_shift lpf ref vdd vss

* FOLLOWER
* Wide and long so that ref sees a low impedance and little flicker noise.
xfollow vdd lpf ref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 0.76 V at 4.7 uA at tt (gains bench)

* SINK
* A resistor rather than a mirror, so that no bias line carries out back into ref.
xsink1 ref sink vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 74 kOhm in two segments, 3.0 to 5.7 uA over the corners
xsink2 sink vss vss sky130_fd_pr__res_high_po w=0.35 l=36

.ends iso_level_shift
