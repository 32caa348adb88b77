Measurement code
================

The package ``dablna`` turns the files that an ngspice run writes into
figures. It is run from the project root, in or after the run, as

.. code-block:: sh

   build/venv/bin/python -m dablna.measure BENCH [FOLDER]

where FOLDER defaults to ``$SIGNOFF_DIR`` and then to the current directory.
It prints each figure as ``name = value`` and exits with status 0. Every file
is written by ``wrdata`` after ``set wr_singlescale`` and ``set wr_vecnames``,
so it has one header line of names with the scale first, and a complex vector
takes two adjacent columns of one name. Columns are found by name, and
``v(x)`` and ``x`` name the same column.

The run fails with one line on stderr and status 1 when a file or a column is
missing, a line does not parse, a value is not a number, the data does not
cover the span a figure needs, or a figure comes out infinite or NaN. Nothing
is printed on stdout then.

The band is 6.2 to 9.7 GHz. Where a figure is taken over the band, the data
is also interpolated linearly onto both band edges, and a figure at 8 GHz is
interpolated likewise.

sparam
------

Reads ``sp_fwd.dat`` and ``sp_rev.dat`` (frequency, then ``v(p1)`` and
``v(p2)``, complex). In the forward run port 1 is driven by an emf of 1 V
behind 50 ohm and port 2 is terminated in 50 ohm, and the reverse run swaps
them. The incident wave is then 1/2 V, so

- S11 = 2 v(p1) - 1 and S21 = 2 v(p2) in the forward run
- S22 = 2 v(p2) - 1 and S12 = 2 v(p1) in the reverse run

The two runs must share their frequencies. A scikit-rf network is built from
them.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``s21_min_db``, ``s11_max_db``, ``s22_max_db``
     - lowest S21 and highest S11 and S22 over the band
   * - ``s21_8g_db``
     - S21 at 8 GHz
   * - ``mu_min``
     - lowest mu = (1 - \|S11\|²) / (\|S22 - D S11*\| + \|S12 S21\|), with
       D = S11 S22 - S12 S21, over every simulated point from 0.1 to 30 GHz

The sweep must reach 0.1 and 30 GHz. Points beyond that range are ignored.

noise
-----

Reads ``noise.dat`` (frequency, ``inoise_spectrum`` in V/√Hz). The input noise
is referred to the emf of the 50 ohm source, whose resistor is at 290 K, so
the noise factor is F = inoise² / (4 k 290 K 50 ohm).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``nf_max_db``
     - highest 10 log10 F over the band, with F interpolated onto the edges
   * - ``nf_8g_db``
     - 10 log10 F at 8 GHz

The 50 ohm load of the noise deck must be noiseless (``noisy=0``), because
ngspice counts its noise in ``inoise_spectrum``. The tests run an ideal 6 dB
pi pad at 290 K with a noiseless load (``tests/cases/noise_pad.cir``), and the
code reads its loss, 5.99978 dB, as the noise figure. A run of the same pad at
27 C with a noisy load, outside the tests, read 9.16 dB.

wakeup
------

Reads ``wakeup.dat`` (time, ``v(rfout)``, ``v(src)`` for the emf of the RFIN
source, ``v(en)`` at the pin). The time steps can be uneven.

- t_en is the first rising crossing of EN through half its last value.
- Each tone signal is resampled uniformly at 32 points per 8 GHz period by a
  cubic spline. Its envelope is twice the magnitude of its I/Q product with
  the 8 GHz carrier, averaged over a sliding window of 4 whole periods and
  placed at the window's centre, so DC and harmonics cancel.
- The final amplitude is the mean envelope over the last 20 ns.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``settle_ns``
     - last time after t_en at which the output envelope lies more than 1 dB
       from final, interpolated to the 1 dB crossing, less t_en, and 0 when it
       never does
   * - ``gain_db``
     - 20 log10 (final output amplitude / (final emf amplitude / 2))

An envelope that is still outside 1 dB at the end of the run fails.

selftest
--------

Reads ``st_ac.dat`` (frequency near 8 GHz, ``v(p1)`` and ``v(p2)`` complex, RFIN
driven by 1 V behind 50 ohm and RFOUT into 50 ohm) and ``st_tran.dat`` (time,
``sig``, ``cmp``, ``strobe``, ``en_st``, ``en_sb``, ``code0`` to ``code4``,
``gain0`` to ``gain4``, ``done``, ``pass``, ``fail``, ``range``, ``limlo0`` to
``limlo4``, ``limhi0`` to ``limhi4`` and ``vdd``). Logic levels are compared
with half of ``vdd`` at the same time point. S21 at 8 GHz is 2 v(p2).

Every rising edge of ``strobe`` is one trial. A trial belongs to the LNA
search when ``en_st`` is high and to the bypass search when ``en_sb`` is high,
and a strobe with both or neither fails. It records the code at the rising
edge, ``sig`` averaged over the 5 ns before it, and ``cmp`` at the following
falling edge. A search must have 5 trials, or 6 when none of the five was
kept. Its code is that of the last kept trial. With no kept trial the code is
0 and the sixth trial, at code 0, must be kept, or else the search is out of
range. A search that ends at 31 is out of range too.

With the codes and sig values of the two final trials, the unquantised gain is

   G* = c_lna - c_bypass + 10 log10 (sig_lna / sig_bypass)

because sig is proportional to the RF power at RFOUT.

Every pair of consecutive trials of one search whose codes differ by exactly
one is a one-code step, and the last step of a search always is one. Across
such a step sig must move by the attenuator's 1 dB, so the measurement fails
when 10 log10 (sig_after / sig_before) + (c_after - c_before) departs from 0
by more than 0.5 dB, when either sig is not positive, or when a search has no
one-code step. Steps of more than one code are not checked, because at high
codes sig is close to the detector's zero.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``bits_ok``
     - 1 when, at every point from 1 ns after ``done`` rises to the end,
       ``gain`` equals max(c_lna - c_bypass, 0), ``range`` equals either
       search being out of range, ``pass`` equals lim_lo <= gain <= lim_hi
       and not range, and ``fail`` is not ``pass``
   * - ``gain_code``
     - the ``gain`` bits at the end of the run
   * - ``gain_unq_db``
     - G*
   * - ``s21_8g_db``
     - 20 log10 \|S21\| at 8 GHz
   * - ``code_lna``, ``code_bypass``
     - the two rebuilt codes
   * - ``range_flag``
     - 1 when a rebuilt search is out of range
   * - ``code_margin``
     - the least of c_lna, 31 - c_lna, c_bypass and 31 - c_bypass
   * - ``step_error_db``
     - the largest departure of a one-code step from 1 dB
   * - ``error_db``
     - \|G* - S21 at 8 GHz in dB\| + 1.0, the 1 dB being the worst
       quantisation of two 1 dB searches
   * - ``gain_error_db``
     - \|GAIN - S21 at 8 GHz in dB\|, with GAIN the ``gain`` bits at the end
       of the run

When a search is out of range no unquantised gain exists. ``gain_unq_db``,
``error_db`` and ``gain_error_db`` are then left out, with a note on stderr,
and the run still exits with status 0. ``done`` must rise in the run.

iip3
----

Reads ``iip3.dat`` (time, ``v(rfout)``, ``v(src)``), with two equal tones at
8.0 and 8.1 GHz in the emf. The last 20 ns, two whole periods of the 100 MHz
spacing, are resampled uniformly at 4096 points by a cubic spline and
transformed with a rectangular window, which puts 7.9, 8.0, 8.1 and 8.2 GHz
on exact bins.

- The input power per tone is the available power of the emf into 50 ohm,
  (A_emf / 2)² / (2 · 50 ohm), taken from the weaker emf tone.
- P_fund is the weaker of the output tones at 8.0 and 8.1 GHz and P_IM3 the
  stronger of the products at 7.9 and 8.2 GHz, both into 50 ohm.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``iip3_dbm``
     - P_in + (P_fund - P_IM3) / 2, powers in dBm

Tests
-----

``tests/test_*.py`` build synthetic inputs with known answers in temporary
folders, using the writer in ``dablna.wrdata``. The reader is also checked on
a file that ngspice wrote (``tests/cases/wrdata_ac.dat`` from the deck beside
it), and the sparam and noise tests run ngspice on the pad decks in
``tests/cases`` and compare with a nodal solution of the pad. For every
measure the tests cover a missing file, a missing column and a garbled line,
and every worst-case pick is tested with unequal values in both orders. ``make test`` ran the Icarus
testbench and 87 Python tests, all passing.
