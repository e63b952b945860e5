.subckt iso_level_shift lpf ref vdd vss

* FOLLOWER
* Wide and long so that ref sees a low impedance and little noise, which would
* reach the pair with the whole forward gain.
xfollow vdd lpf ref vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ VGS 0.69 V at 5.6 uA at tt (gains bench)

* SINK
* A resistor rather than a mirror, so that no bias line carries out back into ref.
xsink1 ref sink vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 74 kOhm in two segments, 4.0 to 6.7 uA over the corners
xsink2 sink vss vss sky130_fd_pr__res_high_po w=0.35 l=36

.ends iso_level_shift
