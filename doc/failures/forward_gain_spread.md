# Forward gain spread over corners

The gain from the reference input to out (A_fwd) was 13.6 at tt but 21.6 at ss_cold and 7.9 at ff_hot. The output stage's gain was gm ro of 0.15 um devices, and both stages still followed gm times R, which is high at ss_cold (resistors high, gm high when cold) and low at ff_hot. Over the CSA baseline range the typ pulse peaked between 77 and 209 mV.

We made both gains ratios of resistors. The output stage got split tails with Rs between its sources and a gain resistor from out to the mirror diode. Degeneration alone moved the spread little, because gm at a fixed tail current still falls with temperature and does not track the resistors. Every tail is now a Widlar copy of its reference, whose current follows UT over R, so gm tracks 1/R. A_fwd is now 15.2 to 21.1 around 18.5, and the peak stays between 100 and 168 mV around 137 mV (peak_window row).

The peak still moves by about 8% either way with the differentiator's RC corner, which the bench's 20 kOhm source does not follow. That part of the window is left as it is.
