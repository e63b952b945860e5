# Supply rejection below 20 dB

10 mV at 1 MHz on VDD gives 10.3 dB of rejection at tt and 4.9 dB at ss_cold, against 20 dB. At 1 MHz the restorer's loop gain is only about 3, so a supply path into either input of the first pair reaches out with most of the forward gain. The path has not been traced yet. Candidates are the replica's vcm, which feeds dif through Rd directly, and the tails of both stages, which follow VDD through the ibp mirror. The row stands in signoff/pending.
