hoypix datasheet
================

hoypix is one pixel channel of a hybrid photon-counting X-ray detector on SKY130. A
silicon sensor bump-bonded to its input delivers holes, and the channel counts each photon
whose charge lies between a lower and an upper threshold, from about 1.4 to 12 ke (5 to
43 keV in silicon). Two 12-bit counters see the same window, each through its own gate.

This guide tells you how to operate and trim the channel and what it achieves. Each figure
names the run that made it and whether it comes from the model, the schematic or the
extracted layout. The amplifier, the shaper and the comparators are simulated from their
extracted layout, and the baseline holder and the bias cell from their schematics.

Signal chain
------------

The charge amplifier is a folded-cascode stage with a single PMOS input device and a
40 fF feedback capacitor. Its feedback transistor Mf carries the whole sensor leakage, and
three copies of it across three copies of Cf cancel the amplifier's pole at any leakage.
A C-RC shaper forms a pulse that peaks 45 to 57 ns after the start of a photon over the
corners, and a slow baseline holder keeps the shaper output at VBL, an absolute level of
about 0.65 V from a bandgap on the kit's vertical PNP.

Two identical comparators, each a pre-amplifier, a gain stage and an inverter with no
latch, compare the shaper output with the thresholds vthl and vthh. Each has a 4-bit
binary-weighted trim DAC. The lower comparator has hysteresis on its falling trip, so that
noise near a slow peak neither loses nor doubles a count.

The window and gating logic runs from its own supply, vddd, because the amplifier's input
device references vdd. The rising edge of comp_lo captures both gates and arms the
decision, comp_hi vetoes it for as long as it is high, and the falling edge of comp_lo
clocks each counter whose gate was open through the counter's own clock gate, so a pulse
of any width counts once. The gate's latch holds the decision while comp_lo is low, so
the counter's clock cannot glitch. Each counter stops at 4095. No free-running clock
reaches the logic, which draws power only when a photon arrives.

Ports
-----

=================== ========= ==========================================================
port                direction description
=================== ========= ==========================================================
in                  analog in sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage
tp                  analog in test-pulse strobe; a step of V on Ctp (nominally 9 fF) injects
                              about Ctp V, not calibrated against the sensor's charge, so
                              calibrate energy with photons
vthl, vthh          analog in absolute threshold voltages, above VBL
trim_lo, trim_hi    digital   4-bit trim code of each comparator, 8 is mid-range
clk                 digital   periphery clock, 12.5 MHz, not used by the logic
rst_n               digital   active-low reset of counters and flags
gate[1:0]           digital   gate of each counter, sampled at comp_lo's rising edge
count0, count1      digital   12-bit saturating photon counts
vdd                 supply    analog rail, 1.62 to 1.98 V, kept quiet
vddd                supply    logic rail, same range
vss                 supply    ground and substrate, the sensor's return
=================== ========= ==========================================================

Operation
---------

Apply vdd and vddd together, apply the sensor bias only once vdd is up, and remove it
before vdd falls: while the channel is unbiased nothing carries the sensor's leakage, and
the input, the gate of a 1.8 V device, rises above vdd. Hold rst_n low for at least 20 us.
After a 10 us supply ramp the bias cell's constant-gm core is within 5 % of its current
10.4, 12.5 and 8.4 us from the ramp's start at tt, ss_cold and ff_hot, and its bandgap
13.0, 16.1 and 11.7 us (signoff sim startup on 756cd58). During the start-up and a hold
of 6 to 16 us after it, the bandgap's mirrors are held at the level of a replica leg that
carries a copy of the branch current; its amplifier then takes over. The shaper baseline
takes longer still, because the holder's capacitor starts at vdd and the holder's 20 nA
tail slews it down.
At typical the baseline reaches VBL about 40 us after a 10 us ramp, and at the slow, cold
corner it is still 0.12 V above VBL at 40 us. Wait at least 50 us at typical, and longer
at the slow, cold corner, before you count.
Every flop clears while rst_n is low.

Set vthl and vthh once for each detector at 1.8 V and 27 C with the sensor's leakage, as
an energy calibration does, and keep them fixed afterwards. The gain at the shaper is
about 19.5 uV/e at typical (17.5 and 20.9 uV/e at the slow-cold and fast-hot corners), so
for 1.4 and 12 ke the thresholds lie near VBL + 27 mV and VBL + 234 mV, plus the
comparators' own pulse offset, which the calibration absorbs.

Open a gate (gate[k] high) to count into counter k. A photon counts when gate[k] was high
at the rising edge of comp_lo. The count lands as comp_lo falls, so read the counters
with the gates closed and at least 200 ns after the last photon.

Keep vdd quiet. A 1 mV step on vdd injects charge through the sensor capacitance into the
amplifier's input, which references vdd, and moves the idle shaper output by -30 mV
(about -1540 e) with a 6.8 mV overshoot (plot below). The logic takes vddd for this
reason.

Trim
----

Trim each comparator once per pixel with the production procedure,
``python3 -m hoypix.production_trim``. For each comparator it scans the test-pulse
amplitude at codes 8, 0 and 15, fits an error-function S-curve to each scan (its midpoint
is the threshold, its width the channel's noise), picks the code whose interpolated
midpoint lies closest to the target, and checks the picked pair with one more scan. The
target is the mismatch-free channel's own test-pulse threshold at code 8, so the test pulse
and the sensor charge need not agree. A scan that is garbled (missing points, counts that
fall, a scan of the wrong length) or a lower threshold above the upper one stops the
procedure with an error that names the fault.

One trim step moves a threshold by 150 to 170 e of test-pulse charge on the extracted
channel of the sample below, and by 114 and 99 e at the lower and upper thresholds on the
model. On the model, 16 seeded pixels with untrimmed offsets of 630 and 480 e rms trimmed
to 32.5 and 39.6 e rms at the lower and upper thresholds, with 1 and 3 pixels out of the
trim's reach. One pixel was not trimmed, because its lower threshold lies below the
baseline at every code (``make production_trim_model``, commit b34f5a4, 428
CPU-seconds).

Figures
-------

The figures below come from one run of ``bash .ci/run`` on a fresh clone of commit
f456a60 (``signoff run`` on every configuration), extracted layout unless the table says
model, logic or schematic, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff,
1.98 V, 85 C), with 20 nA of leakage unless a row says otherwise. Rows that miss their
limit are marked, and the README lists the attempts on each.

====================================== ============ ========== ========== ========== =====
figure                                 limit        tt         ss_cold    ff_hot     met
====================================== ============ ========== ========== ========== =====
ENC (estimate from .noise), e rms      200          192        184        198        yes
peaking time, 2 ke, ns                 50           50.1       56.9       44.6       no
gain at the shaper, 12 ke, uV/e        15 min       19.5       17.5       21.0       yes
gain change, 10 against 20 nA, % (b)   -1 to 1      -1.48      -2.89      -0.46      no
two 6 ke hits 250 ns apart, counts     2            2, 2       2, 2       2, 2       yes
wrong counts, window bench, 10, 20 nA  0            2, 0       6, 4       2, 0       no
threshold spread after trim, e rms (c) 50           93 upper, 94 lower               no
threshold spread untrimmed, e rms (c)  printed      472 upper, 511 lower
threshold drift, -40 to 85 C, e        150          543        464        940        no
supply power, analog and logic, uW     80           81.3                             no
logic power, counting 1 Mcps, uW       4            1.10                             yes
analog power, uW                       65           79.7                             no
amplifier loop phase margin, deg       60 min       63.4       63.1       60.3       yes
shaper and holder loops, worst, deg    60 min       69.6       73.8       66.8       yes
bias start-up, us (a)                  20           13.0       16.1       11.7       yes
model against transistors, peak, %     5            2.5        2.0        2.1        yes
dead time (model), ns                  150 stretch  130.3      158.4      98.8       no
energy resolution, 20 keV (model), keV 1.5 stretch  1.64       1.32       1.38       no
logic bench failures (logic)           0            0                                yes
unknown outputs after reset (logic)    0            0                                yes
route violations (logic)               0            0                                yes
worst slack, slow and fast (logic), ns 0 min        0.00                             yes
====================================== ============ ========== ========== ========== =====

(a) The later of the bias cell's two self-biased blocks, each within 5 % of its own
current (the drain current of xp4 for the constant-gm core, of xg1d for the bandgap),
from the start of a 10 us ramp from 0 V, in the channel with the sensor's 20 nA applied
1 us after the ramp (signoff sim startup on 756cd58).

(b) signoff sim leak_gain on 756cd58, whose operating point at tt comes from gmin stepping;
in the run above it came from ngspice's transient fallback and read -1.14 %.

(c) 30 fixed-seed mismatch samples at tt, signoff sim trim on e43e160, whose operating
points retry from the node voltages of ngspice's transient fallback. With the devices added
to the bias cell the fixed seeds draw other pixels than in the run above: the production
trim's pixel, for one, has its shaper baseline 0.19 mV above the mismatch-free channel's,
against 3.21 mV before.

The window bench calibrates the thresholds at 1.8 V and 27 C and then classifies 1.0 to
40 ke with each gate open and closed, a 1.8 ke hit 2 us after a 40 ke one and a 6 ke hit
250 ns after a 15 ke one. At tt with 10 nA the 1.8 ke hit after 40 ke is lost in both
counters, which gives the 2 wrong counts. During the 40 ke pulse the baseline holder
slews at its saturated current, and 2 us later the baseline is still 3.6 mV (about 200 e)
low, so the 1.8 ke pulse does not reach the lower comparator's trip.

Plots
-----

Each plot is made by ``make doc/images/NAME.png`` from its own run; the run's command,
commit and origin are printed in small type under each plot.

.. figure:: images/pulse_shapes.png

   Shaper output for 2, 6 and 12 ke at tt, ss_cold and ff_hot, extracted, and the model at
   tt, with both comparators at the window's calibrated thresholds. The steps on the
   falling edges are the lower comparator's decision, which kicks the shaper output. The
   model's undershoot is deeper than the transistors', because its pole-zero zero is
   fitted over the peak only.

.. figure:: images/enc_leakage.png

   ENC against leakage at tt, extracted, an estimate from .noise: 157, 170, 192 and 230 e
   at 5, 10, 20 and 40 nA.

.. figure:: images/trim_scurves.png

   S-curves of one mismatch sample at tt before trim (code 8) and after, extracted, at both
   thresholds: the lower one moves from -212 to -43 e of its target (code 9), the upper one
   from +213 to +17 e (code 7).

.. figure:: images/trim_codes.png

   Threshold against trim code for the same sample, extracted.

.. figure:: images/count_rate.png

   Counted rate against photon rate for 6 ke photons, model fitted at tt, with the
   paralyzable curve of the fitted dead time (130 ns).

.. figure:: images/baseline_shift.png

   Baseline shift against photon rate, model fitted at tt.

.. figure:: images/supply_step.png

   Shaper output of an idle channel after a 1 mV step on vdd, tt, extracted.

.. figure:: images/csa.png

   Amplifier layout (``make images``).

.. figure:: images/shaper.png

   Shaper layout.

.. figure:: images/comparator.png

   Comparator layout, with its common-centroid input pair.
