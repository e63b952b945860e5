iso_baseline aggressor: a toggling inverter chain on a supply shared through 2 Ohm and 1 nH
.param csa_base=0.9 tstep=1 nsteps=0 code=4
.include benches/fixture.inc

* SHARED SUPPLY
vsup vsup 0 {vdd}
rshare vsup vshare 2
lshare vshare vdd 1n
xdut in out vref code0 code1 code2 init ibp ibn ibl vdd 0 iso_baseline

* INVERTER CHAIN, 100 MHZ FROM 200 NS
vclk clk_drive 0 pulse(0 {vdd} 200n 100p 100p 4.9n 10n)
rclk clk_drive a0 100
xinv1 a0 0 0 vdd vdd a1 sky130_fd_sc_hd__inv_1
xinv2 a1 0 0 vdd vdd a2 sky130_fd_sc_hd__inv_2
xinv3 a2 0 0 vdd vdd a3 sky130_fd_sc_hd__inv_4
xinv4 a3 0 0 vdd vdd a4 sky130_fd_sc_hd__inv_8
xinv5 a4 0 0 vdd vdd a5 sky130_fd_sc_hd__inv_16
cchain a5 0 200f

.control
set num_threads=1
op
let vsupply = v(vdd)
let out_level = v(out)
let ota_level = v(xdut.ota)
if out_level < 0.1 | out_level > vsupply - 0.1 | ota_level < 0.1 | ota_level > vsupply - 0.1
  echo "aggressor: operating point on a rail, out $&out_level V, ota $&ota_level V; no figures"
  quit
end
save out
tran 20p 1u

* DISTURBANCE
* Vector arithmetic on the 20 ps grid of linearize rather than meas, which
* would print its intermediate results as figures.
linearize v(out)
let quiet = mean(v(out)[5000,10000])
let deviation = abs(v(out)[10000,50000] - quiet)
let disturbance_mv = 1e3*vecmax(deviation)
print disturbance_mv
.endc
.end
