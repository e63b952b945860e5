.subckt iso_blr_ota out vref ota ibn vdd vss

* TAIL
xtail tail ibn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA, eight times the reference

* PAIR
* The out-gated device drives ota, so a rise of out pulls ota down.
xm_ref mir vref tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2 for a 3 sigma offset near 9 mV
xm_out ota out tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
xp_ref mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same current density as the slew stage's 2/0.5, so ota sits at mir
xp_out ota mir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* GAIN RESISTOR
* Tying ota back to the diode through Rg sets the gain near gm Rg instead of
* gm ro, which moves several times over the corners. It also holds the ota
* pole above 25 MHz.
xrg1 ota rg vss sky130_fd_pr__res_high_po w=0.35 l=100 $ Rg = 200 kOhm in two segments
xrg2 rg mir vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends iso_blr_ota
