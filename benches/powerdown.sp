dablna power-down current after receive, with CLK stopped
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
.option num_threads=1

* TEST is high through reset and never rises again; EN falls at 150 ns and CLK stops with it,
* as a duty-cycled radio leaves the IP between bursts
.param period=10n edge=100p
vdd vdd 0 {vdd}
vclk clk_src 0 pwl(0 0 5n 0 {5n+edge} {vddd} 10n {vddd} {10n+edge} 0 15n 0 {15n+edge} {vddd} 20n {vddd} {20n+edge} 0
+ 25n 0 {25n+edge} {vddd} 30n {vddd} {30n+edge} 0 35n 0 {35n+edge} {vddd} 40n {vddd} {40n+edge} 0
+ 45n 0 {45n+edge} {vddd} 50n {vddd} {50n+edge} 0 55n 0 {55n+edge} {vddd} 60n {vddd} {60n+edge} 0
+ 65n 0 {65n+edge} {vddd} 70n {vddd} {70n+edge} 0 75n 0 {75n+edge} {vddd} 80n {vddd} {80n+edge} 0
+ 85n 0 {85n+edge} {vddd} 90n {vddd} {90n+edge} 0 95n 0 {95n+edge} {vddd} 100n {vddd} {100n+edge} 0
+ 105n 0 {105n+edge} {vddd} 110n {vddd} {110n+edge} 0 115n 0 {115n+edge} {vddd} 120n {vddd} {120n+edge} 0
+ 125n 0 {125n+edge} {vddd} 130n {vddd} {130n+edge} 0 135n 0 {135n+edge} {vddd} 140n {vddd} {140n+edge} 0)
vrst rst_src 0 pwl(0 0 20n 0 {20n+edge} {vddd})
ven en_src 0 pwl(0 {vddd} 150n {vddd} {150n+edge} 0)
vtest test_src 0 {vddd}
vlim lim 0 0
rlo0 lim lim_lo0 1
rlo1 lim lim_lo1 1
rlo2 lim lim_lo2 1
rlo3 lim lim_lo3 1
rlo4 lim lim_lo4 1
rhi0 lim lim_hi0 1
rhi1 lim lim_hi1 1
rhi2 lim lim_hi2 1
rhi3 lim lim_hi3 1
rhi4 lim lim_hi4 1

* PORTS
rin rfin 0 50
rout rfout 0 50
rtone tone 0 50
rvth vth 0 1k

.control
* keep the default trtol, which XSPICE would lower to 1 for the bridges and the sequencer
set xtrtol=7
save i(vdd)
tran 100p 1.2u
meas tran irx avg i(vdd) from=100n to=145n
meas tran idd avg i(vdd) from=1.0u to=1.2u
let receive_ma = -irx * 1000
let idd_ua = -idd * 1e6
echo "receive_ma = $&receive_ma"
echo "idd_ua = $&idd_ua"
.endc
.end
