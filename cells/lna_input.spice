.subckt lna_input rfin g1 vss
* Lsh tunes out the pad and the off S_T and grounds RFIN for ESD
xlsh rfin vss ind_q10 l=1.5n
* 1.29 pF DC block, the series arm of the high-pass T
xcin rfin mid cap_cmim w=16u l=16u
* Lg with Ls and M1's input capacitance completes the match
xlg mid g1 ind_q10 l=2.2n
.ends lna_input
