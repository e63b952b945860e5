.subckt iso_bias ibp ibn ibl vdd vddq vss

* SUPPLY FILTER
* The references sit behind the filter with every tail that copies them.
xfilter vdd vddq vss iso_supply

* PMOS TAILS, 10 UA DRAWN OUT
xp_ref ibp ibp vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L=1 keeps vdsat near 0.16 V and ro high

* NMOS SINKS, 1 UA PUSHED IN
xn_ref ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, vdsat 80 mV

* FOLLOWER BIAS, 10 NA DRAWN OUT
xl_ref ibl ibl vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long so leakage stays far below 10 nA

* The ibl diode is a 2.6 MOhm node. A gate capacitor to vddq helps the line follow
* supply ripple on vddq, which its wiring to vss holds back from the 10 nA sources. At a
* VSG near 0.55 V the device is below threshold, so it gives only its overlap and
* depletion capacitance, tens of fF rather than the 0.27 pF of its oxide; the
* extracted line followed vdd at 0.81 at ss_cold (supply rejection failure note).
xc_ibl vddq ibl vddq vddq sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ below threshold, see above

.ends iso_bias
