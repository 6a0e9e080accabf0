Crossing runs
=============

The sign-off corners move process, supply, temperature and the passives together. The
runs below move them apart, to the crossings that the specification's ranges allow. They
are made outside CI on the extracted core, as the rows are, because
``crossings/hoypix_crossings.toml`` includes ``signoff/hoypix.toml``. The amplifier, the
shaper and the comparators are therefore extracted from ``build/gds``, and the core wiring
is ``cells/core_wires_drawn.spice``. You run them with

.. code-block:: sh

   make crossings CROSSING_BENCHES="csa_loop noise startup"
   make crossings CROSSING_BENCHES="loops two_hits" CROSSING_CORES=1

which runs ``signoff sim crossings/hoypix_crossings.toml BENCH --corner ...`` for each
bench in turn, on ``CROSSING_CORES`` cores (2 unless set), with its log in
``build/crossings/``. The figures below are from commit d33a939, whose circuit is that of
the clean-clone run on 781965c. The two commands took 11.5 and 20 CPU-minutes.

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
and in the noise bench (20 nA), the comparators and the logic inside the two-hit bench,
and the bias cell in the start-up bench.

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
     - 63.06
     - 66.29
     - 73.78
     - 184.1
     - 56.95
     - 2, 2
   * - ff_hot_low
     - 60.66
     - 65.38
     - 66.73
     - 200.2
     - 45.35
     - 2, 2
   * - ss_cold_rc_low
     - 64.38
     - 62.89
     - 63.94
     - 159.5
     - 41.35
     - 2, 2
   * - ff_hot_rc_high
     - 59.36
     - 67.68
     - 76.61
     - 220.2
     - 60.15
     - 2, 2
   * - tt_rc_low
     - 63.92
     - 69.25
     - 64.94
     - 181.3
     - 42.55
     - 2, 2
   * - tt_rc_high
     - 62.94
     - 69.47
     - 74.98
     - 204.2
     - 58.15
     - 2, 2

The start-up bench ran before and after the clamp on the bandgap amplifier's load gates
(``xsk`` in ``cells/bias.spice``, from the commit that adds it), with

.. code-block:: sh

   signoff sim crossings/hoypix_crossings.toml startup \
     --corner tt_rc_high,tt,ss_cold,ff_hot,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_rc_low

.. list-table:: Start-up after a 10 us supply ramp
   :header-rows: 1

   * - corner
     - bias cell settled, before (us)
     - bias cell settled, with the clamp (us)
     - whole channel settled, with the clamp (us)
   * - tt
     - 11.5
     - 11.51
     - 38.7
   * - ss_cold
     - 15.26
     - 15.34
     - 56.8
   * - ff_hot
     - 10.4
     - 10.41
     - 30.2
   * - ff_hot_low
     - 12.21
     - 10.65
     - 31.7
   * - ss_cold_rc_low
     - 13.71
     - 13.83
     - 48.3
   * - ff_hot_rc_high
     - 10.98
     - 10.87
     - 34.3
   * - tt_rc_low
     - 11.57
     - 11.47
     - 35.3
   * - tt_rc_high
     - 21.25
     - 18.57
     - 41.1

Figures before the clamp at tt and ff_hot are from the clean-clone run, and the others
from the crossing runs above. Those runs took the settling time against the bias cell's
last sample, and a trace that touches the 5 % band moved it by a few microseconds (at
ff_hot_low the current peaks near 5 % at 12 us, and that corner read 12.2 us in one run
and 10.6 us in another). The final value is now the mean over the run's last tenth. With
it the start-up bench gives 17.76, 10.65, 13.83, 10.87 and 11.47 us at tt_rc_high,
ff_hot_low, ss_cold_rc_low, ff_hot_rc_high and tt_rc_low, and 11.51, 15.36 and 10.41 us at
tt, ss_cold and ff_hot (signoff sim startup on the commit that makes that change).

Missed at the crossings
-----------------------

Every block kept working at every crossing, and two_hits counted both hits everywhere.
These figures miss their rows:

* The amplifier's open-loop gain is 62.9 dB at ss_cold_rc_low and 65.4 dB at
  ff_hot_low, against 66 dB. An operating point of the loop-gain deck shows that at
  ss_cold_rc_low the load cascode is at the edge of saturation (94 mV across it against a
  saturation voltage of 71 mV), and its output conductance is five times that at
  tt_rc_high. The follower's gate-source voltage at -40 C puts the amplifier output at
  1.29 V, 0.33 V below the supply, and the replica holds the follower output at 0.63 V
  rather than 0.53 V. At ff_hot_low the cause is not yet clear. A longer fold-node diode
  (XMb5), which gives the folding sink more headroom, lowered the gain there to 64.5 dB.
  It is listed in ``signoff/pending`` as ``crossing_csa_gain``.
* The amplifier's phase margin is 59.4 degrees at ff_hot_rc_high, against 60.
* ENC is 220.2 e at ff_hot_rc_high, 204.2 e at tt_rc_high and 200.2 e at ff_hot_low,
  against 200 e. Noise runs at 5 and 10 nA (``--at ileak=5n,10n``) at ff_hot_rc_high and
  ff_hot split the terms. The square of ENC grows by 1090 e² per nA of leakage at
  ff_hot_rc_high against 662 e² at ff_hot, while the part that does not scale with the
  leakage is 163 and 162 e. The growth is in the leakage's parallel noise, which rises
  with the longer shaping under high resistors and capacitors (peaking at 59 to 60 ns
  against 44 ns). It is listed as ``crossing_enc``.
* The peaking time reaches 58.1 ns at tt_rc_high and 60.1 ns at ff_hot_rc_high, where
  the row at the sign-off corners is already missed at ss_cold.

The bias cell used to settle 21.2 us after the ramp at tt_rc_high. Its cause was the
bandgap amplifier's load gates (``ax``), which the ramp lifts to the supply while the
amplifier's tail is still off. After the start-up released, the tail alone pulled them
down to their level in about 8 us. Until then vg stayed low, the bandgap legs carried
too much current, and the cell drew up to 7 % above its final current. The clamp holds ax within a threshold of vg and is off in
operation, where ax sits 6 to 90 mV above vg. With the bias cell alone on the start-up
bench's ramp, VBL and the cell's current moved by less than 0.2 mV and 0.01 uA at every
corner.
