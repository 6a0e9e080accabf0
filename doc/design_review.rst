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
     - comp_lo rising clears the flag, comp_hi sets it while high, and comp_lo falling
       clocks each counter whose gate was open through its own clock gate, whose enable is
       latched while comp_lo is high. The next photon cannot change a decision already made.
       (The first logic crossed a toggle per counter into a 50 MHz clock domain; R25 removed
       that clock.)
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
       30 ns after the first. With the counters clocked by the fall of comp_lo, the second
       pulse counts the photon twice (with the earlier clocked toggles, two toggles within one
       clock period cancelled and the photon was lost). Devices are silent in transient, so
       every other bench passes.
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

Review of the drawn core
------------------------

The revised channel was drawn, extracted and run through the whole sign-off on a fresh
clone. Its waveforms were then read on the extracted core: a 2, 6 and 12 ke train at
20 nA at each corner and at -40 and 85 C, the comparator block bench on the drawn
comparator, the loop-gain data and the datasheet's plots. Each finding below was measured
there. R20 to R22, R24 and R27 concern the amplifier and the shaper, whose next revision
carries the fix, so they are covered for now by the pending keys named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - On a 35 ns CR-RC² pulse at tt the drawn comparator fires 12.5 mV above its static
       trip at the lower threshold (45 % of the pulse) and 71 to 85 mV above it at the
       upper one, more at higher codes. The pulse stays 3 mV above a trip for only about
       14 ns at 12 ke, and 440 kohm poly loads with 1 uA stages cannot decide in that
       time. The overdrive moves with temperature (+335 to +785 e of drift) and magnifies
       the trim step to 150 to 170 e and the untrimmed spread to 464 and 582 e.
     - blocks drift, spread and window
     - MOS loads of a few fF on the fast nodes, each stage's swing clamped, at most 3 uA a
       comparator. The decision must come within 3 mV (lower) and 5 mV (upper) of the
       static trip and move at most 0.5 mV from -40 to 85 C.
     - ``hoypix_core:spec:comparator_overdrive_lower``, ``..._upper`` and ``..._drift``,
       ``hoypix:spec:trim_step_lower`` and ``..._upper``, ``hoypix:spec:threshold_drift``
   * - R19
     - The lower comparator's code moves the upper threshold by up to 320 e, because both
       comparator inputs hang on the shaper's 0.5 uA output follower and the lower one's
       switching kicks it.
     - blocks spread
     - Each comparator's input is isolated, and the upper threshold may move by at most
       20 e as the lower code goes from 0 to 15.
     - ``hoypix:spec:comparator_crosstalk``
   * - R20
     - The shaper's loop gain is 10.7 dB at 3 MHz, so its virtual ground swings 11.6 mV on
       12 ke and the charge gain follows its amplifier. The gain at 12 ke is 3.0 % lower
       at 85 C than at -40 C, 11 % above the gain at 2 ke, and 1.1 to 2.9 % lower at 10 nA
       than at 20 nA. Rs is 1.6 mm of poly carrying several times Cs.
     - blocks drift
     - A feedback shaper whose loop gain, at least 10 at the pulse's frequency, tracks the
       time constants through the constant-gm reference, with Rs of the bias resistor's
       type. Next revision of the shaper.
     - ``hoypix:spec:threshold_drift``, ``hoypix:spec:gain_leakage``, ``shaper_gain_tracking``
   * - R21
     - Every hit leaves the shaper 15 to 20 % of its peak below its baseline about 150 ns
       later and the amplifier output 20 % above its own at 280 ns. vfb follows the
       output dip by 17 %, and the holder's input pair kicks VBL by 18.5 mV.
     - threatens window (pile-up) and drift
     - CR-RC² shaping with at most 2 % undershoot in the next revision of the shaper. vfb
       stays unbuffered, since its motion cancels at the shaper. VBL reaches the holder
       through a filter, within 0.2 mV during a hit.
     - ``pulse_shape``, ``holder_slow_counting``
   * - R22
     - The amplifier's loop has 23 to 32 degrees at the Mf current of a 12 ke hit, with
       about 130 MHz of GBW and the follower's pole near 80 MHz.
     - threatens window and drift
     - Cf of 60 fF, where a damping of 0.7 needs about 82 MHz of GBW. Next revision of the
       amplifier.
     - ``hoypix:spec:csa_stability_hit``
   * - R23
     - A 40 ke hit winds the holder's node 6 mV, so 2 us later the baseline is 3.6 mV
       (about 190 e) low and a 1.8 ke photon is lost. The same slew leaves the baseline
       0.12 V high at ss_cold when counting starts after power-up.
     - blocks window and powerup_count
     - The holder runs fast while rst_n is low and slow once counting starts, with a move
       of at most 1 mV 2 us after a 40 ke hit.
     - ``holder_slow_counting``, ``hoypix:spec:window_typical``, ``hoypix:spec:powerup_count``
   * - R24
     - A 1 mV step on vdd moves the shaper output by -30 mV (-1540 e) at tt, so a 1 mV dip
       counts as a photon. The PMOS input sits at vdd minus its VSG, and Cdet·ΔV enters.
     - blocks the window row in an array
     - The input device is referenced to vss, with the input kept 0.2 V above the output.
       Next revision of the amplifier.
     - ``supply_rejection``
   * - R25
     - The channel draws 92.9 uW, of which the logic takes 12.7 uW at 50 MHz.
     - blocks power
     - Each counter is clocked through its own clock gate by the fall of comp_lo, and no
       free-running clock reaches the logic, which then draws 1.1 uW while counting
       1 Mcps. A 12.5 MHz clock drew 4.6 uW, most of it in the clock tree, the
       synchronizer flops and the gate latches, and could not separate two comp_lo pulses
       100 ns apart.
     - ``power_logic``, ``hoypix:spec:power``
   * - R26
     - The leak-gain deck's operating point at tt came from ngspice's transient fallback,
       so its figure could come from an unsettled channel.
     - degrades a row's evidence
     - Every plain deck turns ngspice's transient operating point off and stops on a failed
       one, with nodesets for the holder's and the bias cell's nodes where gmin stepping
       cannot find them. The comparator block deck has the guard so far.
     - ``fallback_guard``
   * - R27
     - The peak comes at 56.9 ns at ss_cold on the extracted core, while ENC has 1 % of
       margin at ff_hot (198 e).
     - blocks peaking time, threatens ENC
     - A peak at 36 to 44 ns at tt with CR-RC² shaping, and the noise budget rebuilt with
       Mf's full shot noise. Next revision of the shaper.
     - ``hoypix:spec:peaking_time``, ``hoypix:spec:enc``

Found while the channel was run
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At the calibrated thresholds the model lay up to 11 % above the extracted channel
       at 2 ke, as the comparators' inputs load the shaper's follower.
     - blocks model agreement
     - The model carries the follower and each comparator's input capacitance.
     - ``model_agreement``
   * - U2
     - The bandgap's branch settled 35.4 us after the supply ramp's start at ss_cold.
     - blocks startup
     - Until a hold ends, a follower holds vg at a replica leg carrying a copy of the branch
       current, and the amplifier's loads are preset.
     - ``startup``
