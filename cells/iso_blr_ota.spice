.subckt iso_blr_ota out vref ota ibn vdd vss

* TAIL
* A Widlar copy of the 2/1 reference, 64 times wider with 3.1 kOhm in its
* source. Its current rises with temperature and falls with the resistor
* corner, so gm Rg and the OTA's gain stay within 3% of 26 over the corners
* (gains bench, 25.3 to 26.8).
xrw_tail wso vss vss sky130_fd_pr__res_high_po w=0.69 l=5.5 $ 3.1 kOhm
xtail tail ibn wso vss sky130_fd_pr__nfet_01v8 w=128 l=1 ad=37.12 as=37.12 pd=256.6 ps=256.6 $ 16.8 uA at tt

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
xrg1 ota rg1 vss sky130_fd_pr__res_high_po w=0.35 l=42.5 $ Rg = 520 kOhm in twelve segments, a_blr 13.1 at ff_hot (gains bench)
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg5 rg4 rg5 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg6 rg5 rg6 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg7 rg6 rg7 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg8 rg7 rg8 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg9 rg8 rg9 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg10 rg9 rg10 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg11 rg10 rg11 vss sky130_fd_pr__res_high_po w=0.35 l=42.5
xrg12 rg11 mir vss sky130_fd_pr__res_high_po w=0.35 l=42.5

.ends iso_blr_ota
