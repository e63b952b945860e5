# Slow return to baseline at ss_hot

At ss_hot the pulse was still 2.05% of its peak above the baseline 300 ns after the peak, against 2%, and the tail went 6 mV under the baseline before it recovered. The cause was vcm following dif: its replica follower's gate was a bare node, so the pulse on dif lifted vcm by 5.5 mV and then pulled it under.

With vcm held by MIM and a flipped voltage follower, the pulse check passes at every corner and over the crossings.
