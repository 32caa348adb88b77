dablna two-tone intermodulation at 8.0 and 8.1 GHz
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/dablna_analog.spice
.include $ROOT/benches/receive_mode.inc
.option num_threads=1 reltol=1e-4

vdd vdd 0 {vdd}
xdut rfin rfout tone vth en_bias en_lna en_st en_sb en_term en_det az strobe
+ code0 code1 code2 code3 code4 cmp vdd 0 dablna_analog
vsrc1 src mid sin(0 3.557m 8.0e9)
vsrc2 mid 0 sin(0 3.557m 8.1e9)
rin src rfin 50
rout rfout 0 50
rtone tone 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(rfout) v(src)

* TONE LEVELS
* -45 and -40 dBm available per tone. At -35 dBm the gain is already 0.5 dB down.
foreach level 45 40
  let emf = 0.02 * 10^((30 - $level) / 20)
  alter @vsrc1[sin] = [ 0 $&emf 8.0e9 ]
  alter @vsrc2[sin] = [ 0 $&emf 8.1e9 ]
  tran 2p 40n 0 2p
  wrdata iip3_m{$level}.dat v(rfout) v(src)
end
.endc
.end
