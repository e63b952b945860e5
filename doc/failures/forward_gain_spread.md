# Forward gain spread over corners

The gain from the reference input to out (A_fwd) is 13.6 at tt but 21.6 at ss_cold and 7.9 at ff_hot. The output stage is a five-transistor stage whose gain is gm ro of short devices, which moves with process and temperature, while the split-tail degeneration only steadies the first pair.

The spread loads both ends of the restorer loop. The offset row is tightest at ff_hot (0.47 mV against 0.5 mV) and the phase margin is lowest at ss_cold (54 degrees). We kept the stage and sized the restorer for both ends. A degenerated or resistively loaded output stage would narrow the spread and is the next step when the corners are reworked.
