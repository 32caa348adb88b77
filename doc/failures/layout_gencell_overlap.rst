Layout script lost a device generated inside another
=====================================================

When M4's second row was added, ``make layout`` stopped with "no label
m4a/D0". split_array generated each device at the origin and then moved it;
the upper row's first device was generated inside the box of the lower
row's, which Magic does not keep as a new instance (a two-device test in
Magic showed the same). Fix: split_array generates each device 10 um above
where it will stand, then moves it; the other arrays come out as before, and
``signoff run signoff/core.toml`` passes drc and lvs.
