LNA alone: S-parameters, noise and operating point
.include $ROOT/cells/lna_core.spice
.option num_threads=1

.subckt lna_dut rfin rfout vdd
* stand-ins for the pad and the off S_T at RFIN, and the pad, S_B, R_TERM and detector at RFOUT
xcin rfin 0 cparasitic c=140f
xcout rfout 0 cparasitic c=170f
xinput rfin g1 0 lna_input
xls s1 0 ind_q10 l=0.125n
xl3 d1 x ind_q10 l=2.68n
xl5 d2 vdd ind_q10 l=1.6n
xcore g1 s1 d1 x d2 rfout vdd 0 vdd 0 0 vdd 0 vdd 0 lna_core
.ends

vdd vdd 0 {vdd}

* FORWARD, REVERSE AND NOISE COPIES
vs1 n1 0 dc 0 ac 1
rs1 n1 p1 50
xf p1 p2 vdd lna_dut
rl2 p2 0 50
rs3 p3 0 50
xr p3 p4 vdd lna_dut
vs4 n4 0 dc 0 ac 1
rl4 n4 p4 50
vsn nn 0 dc 0 ac 1
rsn nn pn 50 noisy=0
xn pn po vdd lna_dut
rln po 0 50 noisy=0

.control
op
let idd = -i(vdd)/3
let vds1 = v(xf.d1) - v(xf.s1)
let vds2 = v(xf.d2) - v(xf.x)
let id1 = @n.xf.xcore.xstack.xm1.nsg13_lv_nmos[ids]
let vsat1 = @n.xf.xcore.xstack.xm1.nsg13_lv_nmos[vdss]
let vsat2 = @n.xf.xcore.xstack.xm2.nsg13_lv_nmos[vdss]
let id3 = @n.xf.xcore.xbuffer.xm3.nsg13_lv_nmos[ids]
echo "op_x = $&v(xf.x)"
echo "op_vds1 = $&vds1"
echo "op_vsat1 = $&vsat1"
echo "op_vds2 = $&vds2"
echo "op_vsat2 = $&vsat2"
echo "op_id1_ma = $&id1"
echo "op_id3_ma = $&id3"
echo "op_idd = $&idd"
echo "op_vb1 = $&v(xf.xcore.vb1)"
echo "op_vb2 = $&v(xf.xcore.vb2)"
echo "op_src = $&v(xf.xcore.xbuffer.src)"
echo "op_vgn = $&v(xf.xcore.xbias.vgn)"
echo "op_ns = $&v(xf.xcore.xbias.ns)"
let ir = @n.xf.xcore.xstack.xm1ra.nsg13_lv_nmos[ids] + @n.xf.xcore.xstack.xm1rb.nsg13_lv_nmos[ids] + @n.xf.xcore.xstack.xm1rc.nsg13_lv_nmos[ids] + @n.xf.xcore.xstack.xm1rd.nsg13_lv_nmos[ids]
echo "op_d1r = $&v(xf.xcore.d1r)"
echo "op_xr = $&v(xf.xcore.xstack.xr)"
echo "op_vref = $&v(xf.xcore.xbias.vref)"
echo "op_ir = $&ir"
echo "op_d1 = $&v(xf.d1)"

ac lin 36 6.2e9 9.7e9
let s11db = db(2*v(p1)-1)
let s21db = db(2*v(p2))
let s22db = db(2*v(p4)-1)
let a = vecmin(s21db)
let b = vecmax(s21db)
let c = vecmax(s11db)
let d = vecmax(s22db)
echo "s21_min = $&a"
echo "s21_max = $&b"
echo "s11_max = $&c"
echo "s22_max = $&d"

ac lin 300 0.1e9 30e9
let s11 = 2*v(p1)-1
let s21 = 2*v(p2)
let s22 = 2*v(p4)-1
let s12 = 2*v(p3)
let dd = s11*s22-s12*s21
let mu = (1-abs(s11)^2)/(abs(s22-dd*conj(s11))+abs(s12*s21))
let e = vecmin(mu)
echo "mu_min = $&e"
print mu[0] mu[1] mu[2] mu[5] mu[10] mu[30] mu[60] mu[100] mu[200] mu[299]
let s11m=abs(s11)
print s11m[0] s11m[1]

noise v(po) vsn lin 15 6.2e9 9.7e9
setplot previous
let nf = 10*log10(1+inoise_spectrum^2/(4*1.380649e-23*290*50))
let f = vecmax(nf)
echo "nf_max = $&f"
.endc
.end
