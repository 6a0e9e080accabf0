Crossing runs
=============

The sign-off corners move process, supply, temperature and the passives together. The
runs below move them apart, to the crossings that the specification's ranges allow, and
were made once outside CI on the schematics (no extracted layout) with

.. code-block:: sh

   make crossings CROSSING_BENCHES="csa_loop loops noise two_hits"
   make crossings CROSSING_BENCHES="startup"

which runs ``signoff sim crossings/hoypix_crossings.toml BENCH --corner ...`` for each
bench. The corners are defined in ``crossings/hoypix_crossings.toml``. The first command
ran on commit ea941f3, before the bandgap reference for VBL and before the channel ran
on the extracted core, so its figures are from the schematics with the earlier flat
VBL reference. The start-up runs are from commit a34ee63, with the bandgap, on the
extracted core.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high

The amplifier ran in its loop-gain bench, the shaper and the baseline holder in theirs
and in the noise bench, and the comparators and the logic inside the two-hit bench.

Results
-------

.. list-table::
   :header-rows: 1

   * - corner
     - csa_stability (deg)
     - csa_open_loop_gain (dB)
     - loop_stability, lowest (deg)
     - enc (e)
     - peaking_time (ns)
     - two_hits at 10 and 20 nA
   * - ss_cold
     - 68.99
     - 66.52
     - 82.14
     - 175.2
     - 46.98
     - 2, 2
   * - ff_hot_low
     - 65.36
     - 65.12
     - 80.77
     - 195.7
     - 36.35
     - 2, 2
   * - ss_cold_rc_low
     - 70.22
     - 63.56
     - 77.15
     - 152.1
     - 33.18
     - 2, 2
   * - ff_hot_rc_high
     - 63.45
     - 66.64
     - 82.13
     - 209.3
     - 48.15
     - 2, 2
   * - tt_rc_low
     - 69.59
     - 68.96
     - 78.89
     - 175.7
     - 34.15
     - 2, 2
   * - tt_rc_high
     - 68.64
     - 69.24
     - 82.10
     - 195.9
     - 47.95
     - 2, 2

.. list-table:: Start-up after a 10 us supply ramp (commit a34ee63)
   :header-rows: 1

   * - corner
     - bias cell settled (us)
     - whole channel settled (us)
   * - ss_cold
     - 15.26
     - 56.9
   * - ff_hot_low
     - 12.21
     - 31.6
   * - ss_cold_rc_low
     - 13.71
     - 48.0
   * - ff_hot_rc_high
     - 10.98
     - 34.3
   * - tt_rc_low
     - 11.57
     - 35.1
   * - tt_rc_high
     - 21.25
     - 41.0

Every block kept working at every crossing. Four figures miss their rows there:

* The amplifier's open-loop gain falls to 63.6 dB at ss_cold_rc_low and 65.1 dB at
  ff_hot_low, below its 66 dB row. Both are at 1.62 V, where the folding node and the
  load cascode have the least headroom, but no run has yet shown which device leaves
  saturation. It is listed in ``signoff/pending`` as ``crossing_csa_gain``.
* ENC reaches 209 e at ff_hot_rc_high, above the 200 e row. High-value capacitors
  lower the gain per electron (Cf, Cs) while the hot devices are at their noisiest, but
  the terms have not been split by a run. It is listed as ``crossing_enc``.
* The bias cell settles 21.2 us after the ramp at tt with resistors and capacitors high,
  above the start-up row's 20 us. The bandgap loop's dominant pole is a 2.5 pF
  capacitor, and high resistors are expected to slow that loop, but no run has yet split
  the cause. It is listed as ``crossing_startup``.
