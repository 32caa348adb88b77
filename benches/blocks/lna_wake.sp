LNA alone: wake-up from enable with an 8 GHz tone
.include $ROOT/cells/lna_core.spice
.option num_threads=1 method=gear reltol=1e-4

vdd vdd 0 {vdd}
* enable pair with 100 ps edges at 50 ns
ven en 0 pwl(0 0 50n 0 50.1n {vdd})
venb enb 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xcin rfin 0 cparasitic c=140f
xcout rfout 0 cparasitic c=170f
xinput rfin g1 0 lna_input
xls s1 0 ind_q10 l=0.125n
xl3 d1 x ind_q10 l=2.68n
xl5 d2 vdd ind_q10 l=1.6n
xcore g1 s1 d1 x d2 rfout en enb en enb 0 vdd 0 vdd 0 lna_core
vsrc src 0 sin(0 6.32m 8e9)
rin src rfin 50
rout rfout 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 4p 300n 0 4p
wrdata wakeup.dat v(rfout) v(src) v(en)
wrdata nodes.dat v(xcore.vb1) v(xcore.vb2) v(x) v(g1) v(xcore.xstack.g2) v(d1) v(d2) v(xcore.vb4) v(xcore.xbias.vp) v(xcore.d1r) v(xcore.xbias.n1) v(xcore.xbias.vref)
meas tran vb2_end find v(xcore.vb2) at=299n
meas tran x_end find v(x) at=299n
.endc
.end
