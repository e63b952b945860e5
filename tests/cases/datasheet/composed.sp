composed: a deck that composes the blocks
vsup vdd 0 1.8
xdiff in dif vcm 0 iso_differentiator
xfwd dif ref out pdif pref ibp vdd 0 iso_forward
.end
