Design review
=============

The plan of the channel was reviewed before the design started, by reviewers who had
the requirements and the plan and nothing else. Each finding below states the case that
fails, how much it matters, what changed, and the test or run that now covers it. A key
of the form ``hoypix:spec:ROW`` or a bare key such as ``logic_bench`` is a row of
``signoff/pending``, where the finding is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VBL was a fraction of VDD while the thresholds are absolute, so thresholds set at
       1.8 V moved the lower edge to 3.1 ke at 1.62 V.
     - blocks the window row
     - VBL comes from a gate-source voltage plus a PTAT drop in the bias cell. The window
       bench calibrates the thresholds once per process corner at 1.8 V and 27 C and
       classifies at the corner's own supply and temperature.
     - ``window``, ``window_typical``, ``window_supply``, ``threshold_drift``
   * - R2
     - An ideal leakage source is silent in .noise, so 83 e of shot noise went missing.
     - blocks the ENC row
     - The sensor leakage is the collector current of a PNP, whose noise is 2qI. The noise
       bench prints the ratio of its current noise to 2qI, and a row holds it within 10 %.
     - ``enc``, ``leakage_shot_noise``
   * - R3
     - The veto flag was never cleared, and a decision could be changed by the next photon.
     - blocks the window row
     - comp_lo rising clears the flag, comp_hi sets it while high, comp_lo falling toggles
       one flop per counter, and only the toggles cross into the clock domain.
     - ``window`` (15 ke then 6 ke), ``two_hits``, ``logic_bench`` (comp_hi before, with and
       after comp_lo, reset during a pulse), ``logic_reset``
   * - R4
     - A linear holder lowers the baseline after each hit, so a 1.8 ke photon after 40 ke
       is lost.
     - blocks the window row
     - The holder is a transconductor whose output saturates a few tens of millivolts from
       balance and is never frozen.
     - ``window`` (1.8 ke 2 us after 40 ke); the baseline shift against rate is printed by
       the model's rate bench and plotted in the datasheet
   * - R5
     - A trim DAC that steered all units one way left code 8 on a PTAT offset.
     - blocks the drift row
     - Each bit steers its units to one branch or the other, with one fixed unit, so code 8
       nets zero. The unit current is a flat voltage over a high_po resistor.
     - ``threshold_drift`` at codes 8 and 15
   * - R6
     - An 8 um² Mf gave 3.7 % Mf to Mpz mismatch, beyond the trim range.
     - blocks the spread row
     - Mf and each of the three Mpz units are 11 x 2 um (22 um²), each a separate
       instance, with a cascode that holds every drain 0.1 V above the amplifier output.
       The untrimmed spread is still dominated by VBL and is listed.
     - ``threshold_spread``, ``threshold_spread_untrimmed``
   * - R7
     - A fast hit dipped the shaper input until Mpz left saturation near 12 ke.
     - threatens drift and window
     - The Mpz cascodes hold each Mpz drain 0.1 V above the amplifier output, whatever the
       shaper input does during a hit.
     - ``window`` (hits up to 40 ke); ``model_agreement`` compares the model with the
       extracted channel at 2, 6 and 12 ke at every corner, so the channel's own
       nonlinearity up to 12 ke stays within the row's 5 %
   * - R8
     - Rs in xhigh_po drifted against a constant-gm pole.
     - blocks the drift row
     - Rs, the constant-gm resistor and the trim reference are all res_high_po, whose
       temperature coefficient ngspice keeps.
     - ``threshold_drift``
   * - R9
     - The amplifier rise time was left out, so the peak came at 53 ns.
     - misses the peaking time
     - The peaking time is printed at every corner, on the transistors and on the model.
     - ``peaking_time``, ``model_peaking_time`` (printed only)
   * - R10
     - The ENC budget left out the folding sink and 2qI/N of Mpz and the holder.
     - degrades ENC
     - The sink runs at 0.35 V overdrive from a filtered gate (200 kohm, 1.7 pF), and vshin
       has 1.7 pF to ground, since the shaper amplifies its noise by 1 + Cpz/Cs.
     - ``enc``
   * - R11
     - A trim search over every code bit took 96 transients a sample.
     - threatens CI time
     - Thresholds at codes 0, 8 and 15, then one check, by bisection on the test pulse
       changed with alter in one ngspice session.
     - ``threshold_spread``
   * - R12
     - The input device references vdd, so logic switching on the same rail injects charge.
     - degrades the window row in use
     - The logic and its buffers take their own rail, vddd.
     - the 1 mV supply-step run of the datasheet

Second review
-------------

These cases were found by reading the plan and the specification after the first cut
was planned. Each was checked with the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - C1
     - A holder frozen while comp_lo is high can lock the channel at power-up.
     - blocks counting after power-up
     - The holder is never frozen, so it always integrates back to VBL. A power-up run
       ramps the supply, holds vthl at 1.4 ke with 20 nA and counts a 6 ke hit.
     - ``powerup_count``
   * - C2
     - comp_hi rising before comp_lo let a large photon through a narrow window.
     - wrong counts
     - comp_hi sets the veto asynchronously while it is high and overrides the clear from
       comp_lo's rising edge.
     - ``logic_bench`` (comp_hi before, with and after comp_lo)
   * - C3
     - Mf and its copies load the amplifier output too heavily for the rise time.
     - misses the peaking time
     - A source follower inside the loop drives Cf, Mf and the PZC network. The peaking
       time is printed at every corner.
     - ``peaking_time``, ``csa_stability``
   * - C4
     - Rows required on the extracted core are judged without an extracted core.
     - coupling could double count
     - The amplifier, shaper and comparator are drawn by a Magic Tcl script and
       extracted, and every channel row in ``signoff/hoypix.toml`` runs on that
       extraction. ``signoff/hoypix_core.toml`` checks DRC and LVS and one row on each
       drawn leaf alone.
     - ``csa_alone``, ``shaper_alone``, ``comparator_alone`` and every channel row
   * - C5
     - The window bench left a gap around the upper threshold, so supply drift passed.
     - window holds only at 1.8 V
     - The window bench sends 11.5 and 12.5 ke, and a row runs it at 1.62 and 1.98 V with
       the thresholds and codes calibrated at 1.8 V.
     - ``window``, ``window_supply``

Review of the revision
----------------------

The first channel missed the spread, drift, ENC, peaking-time and shaper-stability rows,
so the plan was revised (Cf of 40 fF, N of 3, an unloaded amplifier core, short and wide
feedback devices, a separate third pole and hysteresis on the lower comparator) and
reviewed again by one reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The amplifier's damping was sized with n·UT at 27 C. At -40 C a 12 ke excursion
       grows the feedback transconductance far more, and the loop rings on large hits.
     - threatens csa_stability and the window row for large hits
     - Cf is 40 fF, so 12 ke moves the output only 48 mV, and the damping is sized at
       -40 C with the 12 ke growth included.
     - ``csa_stability`` and ``csa_stability_hit`` (loop gain at the Mf current of a
       12 ke excursion) at every corner, ``window`` (40 ke hits) at ss_cold
   * - R14
     - An Rs of about 2 mm of high_po poly is a distributed line whose body capacitance
       delays the feedback by about 20 ns. Neither a lumped instance nor a
       capacitance-only extraction shows it.
     - threatens peaking_time and two_hits
     - Rs is simulated as eight or more series segments, each with its body capacitance.
     - ``peaking_time``, ``two_hits``, ``loop_stability``
   * - R15
     - With Rs·Cs equal to the OTA's closed-loop time constant the shaper loop cannot
       reach 60 degrees, since its feedback factor is below 0.08.
     - blocks loop_stability
     - The OTA's β·GBW is at least 1.3/(Rs·Cs), and the third pole comes from a separate
       RC.
     - ``loop_stability`` (shaper) at every corner
   * - R16
     - Without hysteresis, noise near a slow peak gives a second comp_lo pulse 10 to
       30 ns after the first. Two toggles within one clock period cancel and the photon is
       lost, or one clock edge between them counts it twice. Devices are silent in
       transient, so every other bench passes.
     - threatens the window row in use
     - The lower comparator has about 500 e of hysteresis on its falling trip. A bench adds
       seeded noise sized to the channel's own .noise at the shaper output and sends hits
       at each threshold.
     - ``noise_hits_lost``, ``noise_hits_doubled``
   * - R17
     - The drift terms add with their signs at a fixed code (162 e against 150 e), and the
       DAC's reach with its fixed unit is -800 to +700 e, which covers only 2.8 σ of a
       250 e spread.
     - threatens threshold_drift, degrades threshold_spread
     - Drift budget of 120 e with each threshold's change printed at each code, and an
       untrimmed spread of at most 230 e at either threshold.
     - ``threshold_drift``, ``threshold_spread``, ``threshold_spread_lower``

Findings of the first channel
-----------------------------

These faults were found in the results of the first channel rather than in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The 12 ke threshold calibrated at 10 nA and at 20 nA differed by 40 mV at tt and
       57 mV at ff_hot. The loaded amplifier's charge gain fell short of q/Cf, so the
       pole-zero network's zero missed the amplifier's pole and the error grew with the
       leakage. The window bench calibrated and classified at one leakage and missed it.
     - blocks the window row in use, as leakage rises after calibration
     - The amplifier core is unloaded, with 66 dB of open-loop gain. A row holds the peak
       per electron at 12 ke within 1 % between 10 and 20 nA, and the window bench also
       classifies at each leakage with the thresholds calibrated at the other.
     - ``gain_leakage``, ``window_leakage`` at every corner
   * - F2
     - The trim bench set vthh with sensor charge and then trimmed toward 12,000 electrons
       counted through the nominal Ctp, so the figure after trim mixed the capacitor corner
       into the spread, and only the upper comparator was trimmed.
     - makes threshold_spread unreadable
     - Both comparators are trimmed in the same transients toward the mismatch-free
       design's own test-pulse threshold at code 8.
     - ``threshold_spread``, ``threshold_spread_lower``
   * - F3
     - The trim bench took about 11 CPU-minutes a sample, so the whole run was about 550
       CPU-minutes, beyond what a 2-core machine finishes in 120 minutes.
     - blocks CI on a smaller machine
     - A search that needs fewer transients than bisection, a shorter hit train in the
       window bench and a shorter power-up transient.
     - the CPU time of ``make test``, stated in the README
   * - F4
     - The power row held only the two logic-side buffers on vddd, not the clocked logic.
     - the power row reads low
     - The logic's gate netlist from the flow, clocked and counting, joins the power bench
       once the flow is built.
     - ``power``; the flow is open as ``logic_flow``
