.subckt rf_pad pad vdd vss
xesd_vdd vdd pad vss diodevdd_2kv
xesd_vss vdd pad vss diodevss_2kv
xcpad pad vss cap_cmim w=5.44u l=5.44u  ; 44.4 fF tops the diodes' 55.6 fF up to 100 fF at tt
.ends rf_pad
