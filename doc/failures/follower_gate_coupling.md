# Follower gate coupling bypassed the lowpass

With a 20/0.5 follower the loop gain stopped falling above 400 kHz, and the crossover moved from the expected 2.5 MHz to 6.5 MHz at tt and 12 MHz at ss_cold. The follower's well is tied to lpf, so its gate-to-well capacitance passes sr straight to lpf, a floor of about 0.5% of the bank at code 0.

The follower is now 4/0.18, with a small gate. Its VSG of 0.45 V at tt keeps lpf 0.18 V inside its window below vdd at ss_cold.
