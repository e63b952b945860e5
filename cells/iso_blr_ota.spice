.subckt iso_blr_ota out vref ota ibn vdd vss

* TAIL
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 uA, sixteen times the reference

* PAIR
* The out-gated device drives ota, so a rise of out pulls ota down.
xm_ref mir vref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 um2, a compromise between offset and the load on out
xm_out ota out tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MIRROR
xp_ref mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the slew stage's current density, as its limiter takes the rest of the VSG
xp_out ota mir vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* GAIN RESISTOR
* Rg from ota back to the diode sets the gain to gm Rg / 2, which holds over
* the corners far better than gm ro. Rg is also the whole resistance at ota,
* so it sets that pole.
xrg1 ota rg1 vss sky130_fd_pr__res_high_po w=0.35 l=100 $ Rg = 300 kOhm in three segments
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrg3 rg2 mir vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends iso_blr_ota
