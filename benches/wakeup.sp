dablna wake-up with an 8 GHz tone at RFIN
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
.option num_threads=1

* -40 dBm available from 50 ohm: 6.32 mV of emf
.param period=10n edge=100p
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_src 0 pwl(0 0 10n 0 {10n+edge} {vddd})
ven en_src 0 pwl(0 0 20n 0 {20n+edge} {vddd})
vtest test_src 0 0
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
vsrc src 0 sin(0 6.32m 8e9)
rin src rfin 50
rout rfout 0 50
rtone tone 0 50
rvth vth 0 1k

.control
* keep the default trtol, which XSPICE would lower to 1 for the bridges and the sequencer
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(rfout) v(src) v(en)
tran 10p 320n 0 10p
wrdata wakeup.dat v(rfout) v(src) v(en)
.endc
.end
