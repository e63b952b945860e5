.subckt iso_level_shift lpf ref vdd vss

* FOLLOWER
* Long so that ref sees little flicker noise, which would reach the pair with
* the whole forward gain. At 16 um wide its VGS left ref and vcm so high that
* the first pair's tails had 89 mV across them at ss_cold. At 4 um ref and vcm
* sit 80 to 95 mV lower over the corners (schematic operating point). The
* restorer's share of the output noise, this follower's included, is 0.98 mV
* at ss_hot (noise bench, make corners).
xfollow vdd lpf ref vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 0.76 V at 4.6 uA at tt (gains bench)

* SINK
* A resistor rather than a mirror, so that no bias line carries out back into ref.
xsink1 ref sink vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 74 kOhm in two segments, 2.9 to 5.7 uA over the corners (gains bench)
xsink2 sink vss vss sky130_fd_pr__res_high_po w=0.35 l=36

.ends iso_level_shift
