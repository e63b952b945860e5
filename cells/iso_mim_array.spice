.subckt iso_mim_array in dif lpf code0 code1 code2 lpf_copy vcm ref tail_a tail_b cs_ref cs_dif vdd vss

* DIFFERENTIATOR
xcd dif in sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315 $ Cd, one unit of 0.143 pF; bottom plate on the driven side

* LOWPASS BANK, FIXED 3.0 PF
xc_fix1 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix2 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix3 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix4 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix5 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix6 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix7 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix8 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix9 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix10 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix11 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix12 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix13 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix14 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix15 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix16 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix17 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix18 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix19 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix20 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_fix21 lpf vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

* LOWPASS BANK, CODED 0.43 PF A STEP
* Bottom plates switch to vss, so the switches see no swing of lpf.
xc_b0_1 lpf bottom0 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b0_2 lpf bottom0 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b0_3 lpf bottom0 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xs_b0 bottom0 code0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron well under 1 / (2 pi f_u C)

xc_b1_1 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b1_2 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b1_3 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b1_4 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b1_5 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b1_6 lpf bottom1 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xs_b1 bottom1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xc_b2_1 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_2 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_3 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_4 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_5 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_6 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_7 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_8 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_9 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_10 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_11 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_b2_12 lpf bottom2 sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xs_b2 bottom2 code2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA HOLD CAPACITORS
* 1 pF on the follower node keeps the 10 nA source's supply ripple off vcm.
xc_copy1 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy2 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy3 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy4 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy5 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy6 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_copy7 lpf_copy vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

xc_vcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_vcm15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

* REFERENCE INPUT FILTER
* With the shifter's 130 uS of gm and gmb at tt, 1 pF puts the pole at ref near
* 20 MHz, far above the restorer's crossover. It filters the shifter's noise only
* from there up, and more units here did not lower the output noise.
xc_ref1 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref2 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref3 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref4 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref5 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref6 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_ref7 ref vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

* DEGENERATION BYPASS, OUTER RING
* Across the first pair's Rs (2.0 pF) and the output stage's (1.1 pF). Half the
* units face each way, so both sources carry the same bottom-plate load.
xc_pair_a1 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a2 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a3 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a4 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a5 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a6 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_a7 tail_a tail_b sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b1 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b2 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b3 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b4 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b5 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b6 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_pair_b7 tail_b tail_a sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_a1 cs_ref cs_dif sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_a2 cs_ref cs_dif sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_a3 cs_ref cs_dif sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_a4 cs_ref cs_dif sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_b1 cs_dif cs_ref sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_b2 cs_dif cs_ref sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_b3 cs_dif cs_ref sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_out_b4 cs_dif cs_ref sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

* SUPPLY DECOUPLING, OUTER RING
* The rest of the ring holds the filtered rail (1.7 pF).
xc_rail1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail6 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail7 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail8 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail9 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail10 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail11 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315
xc_rail12 vdd vss sky130_fd_pr__cap_mim_m3_1 w=8.315 l=8.315

.ends iso_mim_array
