# Supply rejection below 20 dB

10 mV at 1 MHz on VDD gave 10.3 dB of rejection at tt and 4.9 dB at ss_cold. The path was vcm. Its replica follower's gate was a bare 10 nA node, which VDD reached through the overlap capacitance of its current source and of the followers, and vcm feeds dif through Rd.

MIM now holds the replica's follower node (0.43 pF) and vcm (2.7 pF), and the tails' filtered gates are bypassed to vdd. Rejection is 29.5 to 32.3 dB over the corners.
