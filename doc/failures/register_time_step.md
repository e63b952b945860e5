# Register counts wrong in the powerup bench

The first powerup bench with iso_cfg's gate netlist left init high after the load of code 7, and out sat at 71 mV for the rest of the run. The register alone with the same stimulus showed why: after 25 clock edges from the reset's release the hold counter read 108 instead of 174, with the transient's largest step at 100 ns and at 5 ns alike. With a largest step of 1 ns it read 174. At the default truncation error tolerance (trtol 7) ngspice took steps after the clock edges that were too long for the flip-flops' internal nodes, and some latches resolved the wrong way.

With trtol at 3 the counter read 174 at a 100 ns largest step, with 1,768 time points for the first 12.5 us against 2,843 at trtol 1. Gear integration at the default tolerance still read 170. At ff_hot trtol 3 still ended the hold after the load two cycles early, and trtol 2 counted right there (the register alone, 260 us). The powerup bench now sets trtol to 2, and its guard checks that init falls on the 200th edge after the reset's release and after the load, within 5 ns, so a miscounting register stops the bench instead of giving a settling figure.

Runs: `signoff sim` of the register alone at tt on 2026-12-23, outside CI.
