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
three copies of it across three copies of Cf cancel the amplifier's pole at any leakage,
so the pulse shape depends neither on the leakage nor on temperature. A C-RC shaper forms
a pulse that peaks 42 to 52 ns after the photon, and a slow baseline holder keeps the
shaper output at VBL, an absolute level of about 0.65 V from a bandgap on the kit's
vertical PNP.

Two identical comparators, each a pre-amplifier, a gain stage and an inverter with no
latch, compare the shaper output with the thresholds vthl and vthh. Each has a 4-bit
binary-weighted trim DAC. The lower comparator has hysteresis on its falling trip, so that
noise near a slow peak neither loses nor doubles a count.

The window and gating logic runs from its own supply, vddd, because the amplifier's input
device references vdd. The rising edge of comp_lo captures both gates and arms the
decision, comp_hi vetoes it for as long as it is high, and the falling edge of comp_lo
toggles one flop per counter whose gate was open. Only these toggles cross into the clk
domain, through two flip-flops, so a pulse of any width counts once. Each counter is
clocked through its own clock gate, which opens for one cycle when a count is due, and
stops at 4095.

Ports
-----

=================== ========= ==========================================================
port                direction description
=================== ========= ==========================================================
in                  analog in sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage
tp                  analog in test-pulse strobe; a step of V on the 9 fF Ctp injects Ctp V
vthl, vthh          analog in absolute threshold voltages, above VBL
trim_lo, trim_hi    digital   4-bit trim code of each comparator, 8 is mid-range
clk                 digital   logic clock, 50 MHz
rst_n               digital   active-low reset of counters and flags
gate[1:0]           digital   gate of each counter, sampled at comp_lo's rising edge
count0, count1      digital   12-bit saturating photon counts
vdd                 supply    analog rail, 1.62 to 1.98 V, kept quiet
vddd                supply    logic rail, same range
vss                 supply    ground and substrate, the sensor's return
=================== ========= ==========================================================

Operation
---------

Apply vdd and vddd together and hold rst_n low for at least 20 us. The bias cell settles
within 15.3 us of the supply ramp at every corner, and VBL and the baseline follow within
a few microseconds. Every flop clears while rst_n is low.

Set vthl and vthh once for each detector at 1.8 V and 27 C with the sensor's leakage, as
an energy calibration does, and keep them fixed afterwards. The gain at the shaper is
about 19.5 uV/e at typical (17.5 and 20.9 uV/e at the slow-cold and fast-hot corners), so
for 1.4 and 12 ke the thresholds lie near VBL + 27 mV and VBL + 234 mV, plus the
comparators' own pulse offset, which the calibration absorbs.

Open a gate (gate[k] high) to count into counter k. A photon counts when gate[k] was high
at the rising edge of comp_lo. The count lands three clock periods after comp_lo falls,
so read the counters with the gates closed and at least 200 ns after the last photon.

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
channel of the sample below, and by about 86 e on the model. On the model, 16 seeded pixels
with untrimmed offsets of 630 and 480 e rms trimmed to 25.9 and 33.9 e rms at the lower and
upper thresholds, with 2 and 3 pixels out of the trim's reach (``make
production_trim_model``, commit 330d0d5, 498 CPU-seconds).

Figures
-------

The figures below come from one run of ``bash .ci/run`` on a fresh clone of commit
24fddbd (``signoff run`` on every configuration), at tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C), with 20 nA of leakage unless a row says
otherwise. The same figures, with the rows still missed and their attempts, are in the
README.

.. include:: ../build/../doc/datasheet_figures.txt
   :literal:

Plots
-----

Each plot is made by ``make doc/images/NAME.png`` from its own run; the run's command,
commit and origin are printed in small type under each plot.

.. figure:: images/pulse_shapes.png

   Shaper output for 2, 6 and 12 ke at tt, ss_cold and ff_hot, extracted, and the model at
   tt. The model's undershoot is deeper than the transistors', because its pole-zero zero
   is fitted over the peak only.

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
   paralyzable curve of the fitted dead time (118 ns).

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
