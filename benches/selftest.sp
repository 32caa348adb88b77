dablna self-test against the ac S21 at 8 GHz
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.param end_of_levels=1
.include $ROOT/benches/selftest_seq.inc
.include $ROOT/benches/harness.inc
.option num_threads=1 klu reltol=7e-4 rshunt=1e12
* reltol of 7e-4 because at the default 1e-3 the run stops with a timestep too small at the
* first attenuator code change at ss_cold. rshunt puts 1 Tohm from every node to ground, 1 pA
* at 1 V, so the operating point at ss_cold converges with the detector's held nodes, which
* have no DC path while their switches are off (it failed once with a threshold of 22 mV).

* SELF-TEST COPY
* EN low, RFIN and RFOUT open, TEST rises at 7 ns; a tone of -10 dBm available at TONE (0.2 V of emf)
.param period=10n edge=100p vth_volts=22m
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vddd} {period/2} {edge} {edge} {period/2-edge} {period})
vrst rst_src 0 pwl(0 0 2n 0 {2n+edge} {vddd})
ven en_src 0 0
vtest test_src 0 pwl(0 0 7n 0 {7n+edge} {vddd})
vtone tsrc 0 sin(0 0.2 8e9)
rtone tsrc tone 50
vvth vth_src 0 {vth_volts}
rvth vth_src vth 1k

* LIM_LO 12 AND LIM_HI 22
vlo0 lim_lo0 0 0
vlo1 lim_lo1 0 0
vlo2 lim_lo2 0 {vddd}
vlo3 lim_lo3 0 {vddd}
vlo4 lim_lo4 0 0
vhi0 lim_hi0 0 0
vhi1 lim_hi1 0 {vddd}
vhi2 lim_hi2 0 {vddd}
vhi3 lim_hi3 0 0
vhi4 lim_hi4 0 {vddd}

.control
* keep the default trtol, which XSPICE would lower to 1 for the bridges and the sequencer
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=8

save v(xdut.outp) v(xdut.outn) v(vth) v(cmp) v(strobe) v(en_st) v(en_sb) v(code0) v(code1) v(code2)
+ v(code3) v(code4) v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(done) v(pass) v(fail) v(range)
+ v(lim_lo0) v(lim_lo1) v(lim_lo2) v(lim_lo3) v(lim_lo4) v(lim_hi0) v(lim_hi1) v(lim_hi2) v(lim_hi3)
+ v(lim_hi4) v(vdd)
* DONE rises near 915 ns, so the run covers every self-test without the extra trial at code 0,
* which only a search that ends at code 0 takes.
tran 100p 940n 0 15p
let sig = v(xdut.outp) - v(xdut.outn) + v(vth)
let limlo0 = v(lim_lo0)
let limlo1 = v(lim_lo1)
let limlo2 = v(lim_lo2)
let limlo3 = v(lim_lo3)
let limlo4 = v(lim_lo4)
let limhi0 = v(lim_hi0)
let limhi1 = v(lim_hi1)
let limhi2 = v(lim_hi2)
let limhi3 = v(lim_hi3)
let limhi4 = v(lim_hi4)
linearize sig v(cmp) v(strobe) v(en_st) v(en_sb) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(done) v(pass) v(fail) v(range)
+ limlo0 limlo1 limlo2 limlo3 limlo4 limhi0 limhi1 limhi2 limhi3 limhi4 v(vdd)
wrdata st_tran.dat sig v(cmp) v(strobe) v(en_st) v(en_sb) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(gain0) v(gain1) v(gain2) v(gain3) v(gain4) v(done) v(pass) v(fail) v(range)
+ limlo0 limlo1 limlo2 limlo3 limlo4 limhi0 limhi1 limhi2 limhi3 limhi4 v(vdd)

* AC S21 OF THE SAME PART
* The sequencer can run only one analysis in a process, so the ac run is a second circuit: this
* run's own header and levels, cut at the end_of_levels line, with the receive-mode copy appended.
* It carries the same seed, and its copy is the first instance as here, so it is the same sample.
shell sed -n -e wst_ac_head.cir -e /end_of_levels/q run.sp
shell cp $ROOT/benches/selftest_ac.cir .
source selftest_ac.cir
.endc
.end
