# BLR OTA pair widened the pulse

Raising the OTA pair from 8/1 to 16/1 for gain put about 100 fF more on out, and the FWHM at tt went from 16 ns to 20 ns, with 26 ns at ss_hot.

The pair is now 12/0.5 (6 um2), which keeps the gm at 8 uA per side and a 3 sigma baseline error of 12 mV. The FWHM is 17.2 ns at tt and 22.1 ns at ss_hot.
