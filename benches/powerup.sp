iso_baseline powerup: supply and biases ramp in 10 us, init high for 20 us, code 7
.param csa_base=0.9

* SUPPLY, BIASES AND PINS RAMP TOGETHER
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
iibp ibp 0 pwl(0 0 10u 10u)
ribp ibp 0 20meg
iibn vdd ibn pwl(0 0 10u 1u)
ribn vdd ibn 200meg
iibl ibl 0 pwl(0 0 10u 10n)
ribl ibl 0 20g
vvref vref 0 pwl(0 0 10u {vref})
vcsa csa 0 pwl(0 0 10u {csa_base})
rcsa csa in 20k
vcode code_drive 0 pwl(0 0 10u {vdd})
rcode0 code_drive code0 1k
rcode1 code_drive code1 1k
rcode2 code_drive code2 1k
vinit init_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0)
rinit init_drive init 1k
cload out 0 100f
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out
tran 10n 400u 0 20n
wrdata powerup.dat v(out)
.endc
.end
