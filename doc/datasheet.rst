hoypix datasheet
================

hoypix is one pixel channel of a hybrid photon-counting X-ray detector on SKY130. A
silicon sensor bump-bonded to its input delivers holes, and the channel counts each photon
whose charge lies between a lower and an upper threshold, from about 1.4 to 12 ke (5 to
43 keV in silicon). Two 12-bit counters see the same window, each through its own gate.

This guide tells you how to bias and operate the channel, how to trim it, and what it
achieves. Every figure names the run that made it and whether it comes from the model,
the schematic or the extracted layout.

Signal chain
------------

The charge amplifier is a folded-cascode stage with a single PMOS input device and a
40 fF feedback capacitor. Its feedback transistor Mf carries the whole sensor leakage, and
three copies of it across three copies of Cf cancel the amplifier's pole at any leakage,
so the pulse shape does not depend on the leakage. A C-RC shaper forms a pulse that peaks
about 45 to 57 ns after the photon, and a slow baseline holder keeps the shaper output at
VBL, an absolute level of about 0.65 V from a bandgap on the kit's vertical PNP.

Two identical comparators, each with a pre-amplifier, a gain stage and no latch, compare
the shaper output with the thresholds vthl and vthh. Each has a 4-bit trim DAC. The lower
comparator has about 25 mV of hysteresis on its falling trip, so noise near a slow peak
neither loses nor doubles a count.

The window and gating logic runs from its own supply, vddd. The rising edge of comp_lo
captures both gates and arms the decision, comp_hi vetoes it for as long as it is high,
and the falling edge of comp_lo toggles one flop per counter whose gate was open. Only
these toggles cross into the clk domain, through two flip-flops, so a pulse of any width
counts once. Each counter is clocked through its own clock gate, which opens for one cycle
when a count is due, and stops at 4095.

Ports
-----

=================== ========= ==========================================================
port                direction description
=================== ========= ==========================================================
in                  analog in sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage
tp                  analog in test-pulse strobe, a step of V on the 9 fF Ctp injects Ctp V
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

Apply vdd and vddd together and hold rst_n low until the bias cell has settled, which
takes at most 15.3 us after the supply ramp at every corner. VBL and the baseline settle
within another few microseconds, so release rst_n at least 20 us after the supplies are
up. Every flop clears while rst_n is low.

Set vthl and vthh once for each detector, as an energy calibration does, at 1.8 V and
27 C with the sensor's leakage. The channel's gain at the shaper is about 19.5 uV/e at
typical on the extracted layout (17.5 and 20.9 uV/e at the slow-cold and fast-hot corners),
so the thresholds lie near VBL + 27 mV and VBL + 234 mV for 1.4 and 12 ke. Keep them fixed
afterwards; the channel holds its window as supply, temperature and leakage move.

Open a gate (gate[k] high) to count into counter k. A photon counts when gate[k] was high
at the rising edge of comp_lo, which comes 20 to 30 ns after the photon. The count lands
three clock periods after comp_lo falls, so read the counters with the gates closed and at
least 200 ns after the last photon.

Trim
----

Trim each comparator once per pixel with the production procedure in
``hoypix/production_trim.py``. It scans the test-pulse amplitude at several codes for each
comparator, fits an error-function S-curve to each scan (its midpoint is the threshold and
its width the channel's noise), and picks the code whose midpoint lies closest to the target.
The target is the mismatch-free channel's own test-pulse threshold at code 8, so the test
pulse and the sensor charge need not agree. One trim step is about 85 e at the upper and
lower thresholds on the model, and 150 to 170 e in test-pulse charge on the transistors.

Figures
-------

.. include:: datasheet_figures.rst

Plots
-----

.. include:: datasheet_plots.rst
