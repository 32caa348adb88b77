.subckt lna_input rfin g1 vss
* Lsh resonates the pad and the off S_T at the band centre and grounds RFIN for ESD
xlsh rfin vss ind_q10 l=2.13n
* 1.42 pF DC block, the series arm of the high-pass T
xcin rfin mid cap_cmim w=30.8u l=30.8u
* Lg with Ls and M1's Cgs resonates near 7.8 GHz
xlg mid g1 ind_q10 l=1.65n
.ends lna_input
