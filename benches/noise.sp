dablna noise figure in receive mode
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1

vdd vdd 0 {vdd}
xdut rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog

* NOISELESS SOURCE AND LOAD
* dablna.noise adds the source's own noise at 290 K, because ngspice 45 gives a resistor with
* temp=16.85 the noise of 317 K
vsn nsrc 0 dc 0 ac 1
rsn nsrc rfin 50 noisy=0
rload rfout 0 50 noisy=0
rtone tone 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(rfout) vsn lin 36 6.2e9 9.7e9
setplot previous
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
