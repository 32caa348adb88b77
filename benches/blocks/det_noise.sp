det_noise: thermal noise at the squarer load, for the per-trial noise estimate
.option num_threads=1 reltol=1e-4 rshunt=1e12
.include $ROOT/benches/blocks/det_parts.sp

* ngspice has no noise in transient, so the noise that each strobe sees is
* estimated from .noise at the load nodes, with en and az held high so that
* every node has its operating point. The squarer and replica share one gate
* node, so the bias noise on it reaches both alike.
vsup vdd 0 {vdd}
vlogic_en en_in 0 {vdd}
vlogic_az az_in 0 {vdd}
xdrv_en en_in en en_b vdd 0 det_driver
xdrv_az az_in az az_b vdd 0 det_driver
xsource en en_b ibias vdd 0 det_source
vth_src vth_ext 0 22m
rth vth_ext vth 1k
vdrive drive 0 dc 0 ac 1
xrf drive rf 0 det_rfout
xdet rf vth az az_b en en_b ibias outp outn vdd 0 detector
xcmp outp outn 0 cmp vdd 0 comparator

.control
noise v(xdet.rep,xdet.sig) vdrive dec 20 10k 20g
setplot noise1

* DENSITY AND PER-TRIAL NOISE
* Below 2 MHz the noise changes little over one self-test and counts as an
* offset. Above it every strobe sees a new sample, and integrating over the
* load pole alone overstates it, because the later stages narrow the band.
* The stages after the load are taken as one pole of chain_tau: det_gain gives
* 6.2 ns for the whole chain at tt (out_tau_ns) and 1.4 ns for the load.
let chain_tau = 4.7n
let psd = onoise_spectrum^2
let weighted = psd/(1+(2*pi*frequency*chain_tau)^2)
let cumulative = integ(weighted)
let last = length(psd)-1
let density_1mhz_nv = 1e9*onoise_spectrum[40]
let density_100mhz_nv = 1e9*onoise_spectrum[80]
let trial_noise_uv = 1e6*sqrt(cumulative[last]-cumulative[46])
print density_1mhz_nv density_100mhz_nv trial_noise_uv
setplot noise2
let load_noise_uv = 1e6*onoise_total
print load_noise_uv
.endc
.end
