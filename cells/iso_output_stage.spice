.subckt iso_output_stage pdif pref out cs_ref cs_dif ibp vdd vss

* BIAS FILTER
* As in the first pair: the tails get their own filtered copy of ibp, so that
* their drain-to-gate capacitance does not carry the signal back into the
* first pair's tails through the shared line.
* ibp lags supply ripple, so the tails' gates must follow vdd through xcbias
* and not through the filter. 114 kOhm gave 22.3 dB of extracted supply
* rejection at ss_cold, where 50 kOhm gave 19 dB.
xrbias1 ibp bias1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3 $ 114 kOhm in three segments, as much as the two left columns hold
xrbias2 bias1 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=30
xrbias3 bias2 pbias vss sky130_fd_pr__res_high_po w=0.35 l=33
xcbias vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate to vdd, so the tails' VSG holds against supply ripple

* TAILS
* Widlar copies of the reference as in the first pair, so that gm tracks 1/R.
xrw_ref vdd wsa vss sky130_fd_pr__res_high_po w=0.69 l=5.85 $ 3.6 kOhm
xrw_dif vdd wsb vss sky130_fd_pr__res_high_po w=0.69 l=5.85
xtail_ref cs_ref pbias wsa vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 0.6 of the first cut's current, paid to the first pair
xtail_dif cs_dif pbias wsb vdd sky130_fd_pr__pfet_01v8 w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* DEGENERATION
* As in the first pair, Rs sets the gain below the pulse band and a MIM across
* it (1.1 pF in the array) bypasses it from about 13 MHz.
xrs cs_ref cs_dif vss sky130_fd_pr__res_high_po w=0.69 l=20 $ Rs = 11.2 kOhm between the sources

* PAIR
* Each device sits in its own well at its source. L 0.22 trades the output
* resistance, which sets the gain's spread, against VSG, which sets the
* window of the sources at ss_cold.
xm_ref mir pref cs_ref cs_ref sky130_fd_pr__pfet_01v8 w=36 l=0.22 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm_dif out pdif cs_dif cs_dif sky130_fd_pr__pfet_01v8 w=36 l=0.22 ad=10.44 as=10.44 pd=72.58 ps=72.58

* MIRROR
xn_mir mir mir vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ VGS near 0.9 V, the level of out
xn_out out mir vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=2 ad=1.044 as=1.044 pd=7.78 ps=7.78

* GAIN RESISTOR
* Rf from out back to the diode makes the stage's gain Rf over the pair's
* degenerated source resistance, instead of gm ro.
xrf out mir vss sky130_fd_pr__res_high_po w=0.35 l=28.5 $ 29.4 kOhm, which centres the peak between the ends of its corner window

.ends iso_output_stage
