# Slow return to baseline at ss_hot

At ss_hot the pulse is still 3.8 mV above the baseline 300 ns after its peak, 2.05% of the 184 mV peak against the 2% of the pulse check, so the function row fails there. The tail goes about 4.4 mV under the baseline 100 ns after the peak and then the same amount over it.

The likely cause is the pole-zero network with res and cap both high, whose time constant then differs from the 290 ns of the CSA, together with the restorer's recovery from the charge it stored during the pulse. Not fixed yet. The row stands in signoff/pending.
