Design failures
===============

Each failure below was met while the channel was brought up, first at typical and then,
after the plan's revision, over corners and mismatch and in layout. It gives what was
seen, the cause and the fix. They are kept so that the same mistake is not made twice.

Amplifier loop rang with a long feedback stack
----------------------------------------------

With Mf as five 1 x 8 um segments in series, the amplifier output rang for several
microseconds after a 6 ke hit and the ringing grew. The loop gain showed the phase
passing -180 degrees near 1 MHz. The cause is the stack's internal nodes, which make Mf a
distributed RC line in weak inversion, so its feedback lags by far more than one pole.
A single 0.42 x 8 um device settled cleanly. Mf is now two 0.42 x 8 um segments, which
keeps the loop stable, at the cost of a smaller gate area than the plan's 35 um²
(see R6 in ``doc/design_review.rst``).

Mf zero against the loop crossover
----------------------------------

With Cf at 10 fF the zero of Cf and Mf's source transconductance sits near 5 MHz, so the
amplifier loop behaves as two integrators below it. A large Cf (30 and 60 fF) fixed the
loop but made the PZC capacitance so large that the shaper amplifier, which sees
Cs over Cpz as its feedback factor, became too slow. Cf stays at 10 fF, and the loop
crossover is kept near 20 MHz, four times the zero, by leaving only a small capacitor on
the amplifier's output node.

The Mf gate followed the amplifier output
-----------------------------------------

The first loop-gain run with the real bias cell gave only 20 dB at 10 kHz. vfb came from
a replica whose source sat on a 4 Mohm resistor, so vfb was a 4 Mohm node, and the
gate capacitance of Mf and its ten copies coupled the amplifier output onto it. That
makes a second, positive feedback path through Mf. The replica source is now an NMOS
diode and vfb has 1.7 pF of gate capacitance to ground.

Loop gain measured by voltage injection alone
---------------------------------------------

Breaking the loop at the follower gates with a voltage source gave a loop gain that rose
again above 100 MHz. The amplifier's output node has a higher impedance there than the
follower gates, so voltage injection alone does not hold. The loop benches combine a
voltage and a current injection at the break, as Middlebrook's method does.

Operating point lost in xhigh_po overflow
-----------------------------------------

ngspice reported ``out of range for ^`` in the xhigh_po resistors during gmin and
source stepping, which voids a run. xhigh_po also loses its temperature coefficient in
ngspice, which would hide the drift the plan relies on. Every resistor is now
res_high_po. The cost is area: Rs alone is 750 um of 0.35 um wide poly.

Shaper feedback port shorted the folding node
---------------------------------------------

Adding a port ``fb`` for the loop break reused the name of a folding node inside the
shaper, so the output cascode was shorted and the shaper ran as a different amplifier.
The folding nodes are now ``folda`` and ``foldb``.

Folded cascode starved by its own tail
--------------------------------------

With a 3 uA tail and 2.5 uA folding sources, a large input step sent the whole tail
into one side, the other side's branch ran dry and the operating point settled with the
shaper output near 1.3 V. Each folding source now carries 3 uA against a 2 uA tail.

Two followers did not track on large hits
-----------------------------------------

One follower for Cf and Mf and a matched one for the PZC network kept the loop fast, but
on a 12 ke hit the PZC follower, with ten times the load, lagged. Mpz then saw a
different gate-source voltage from Mf on the exponential part of the discharge and the
gain at 12 ke fell by a quarter at -40 C. One follower now drives Cf, Mf and the PZC
network.

PMOS bias out of headroom at ss and -40 C
-----------------------------------------

The amplifier's output load and its reference diode were standard PMOS with an
overdrive of 0.45 V. At ss, 1.62 V and -40 C the load left saturation and the loop gain
fell below unity. Both are now lvt devices at low overdrive.

Leakage device noise below 2qI
------------------------------

A long PMOS in weak inversion as the sensor leakage gave only 0.56 of 2qI in .noise.
The leakage is now a PNP's collector current, which gives 0.997 of 2qI.

Bias noise through the folding sink
-----------------------------------

The folding sink mirrors its reference fifteen times, and the bias cell's noise was a
third of the output noise. The sink gate is now filtered (200 kohm and 1.7 pF), and
vshin, whose noise the shaper amplifies by 1 + Cpz/Cs, has 1.7 pF to ground. ENC at tt
went from 254 e to 182 e.

Operating point found in the zero-current state
-----------------------------------------------

With source stepping forced, a second analysis in the same run found the bias cell's
zero-current state, and the loop gain at ss fell to -2 dB. The option was removed once
the xhigh_po resistors were gone, and the default gmin stepping finds the running state
at all three corners.

Floating trim bit in the loop bench
-----------------------------------

A comparator in the loop bench had its trim MSB on a node named ``1`` instead of vdd,
which left a floating node. ngspice fell back to a transient operating point and the
loop gain was meaningless. Command benches now fail when ngspice reports a transient
operating point.

Sensor leakage saturated at ff_hot
----------------------------------

The window bench at ff_hot counted 1 ke hits and missed vetoes. The bench held the
sensor bias at 1.8 V, while at 1.98 V, 85 C and ff the amplifier input sits at 1.78 V, so
the leakage PNP saturated and the leakage fell away. The sensor bias in every bench is
now 5 V, as a real sensor's is far above the input.

Thresholds calibrated with the test pulse
-----------------------------------------

The window bench first calibrated its thresholds with the test pulse, whose charge it
counted through the nominal Ctp. At ss_cold (capacitors high) and ff_hot (capacitors low)
the real Ctp differs, so the calibrated upper threshold lay near 13 ke at ss_cold and
12.5 and 15 ke were counted. The calibration now uses sensor charge, as an energy
calibration with known photon energies does. Trim and drift searches keep the test pulse,
which is what a production trim has.

A stronger Mf replica made recovery worse
-----------------------------------------

Forty replica units at 600 nA were tried to make vfb recover faster after large hits.
After a 40 ke hit at tt the shaper then overshot its baseline by more than the 1.4 ke
threshold about 500 ns later, and the window bench counted the 40 ke hit. With ten units
at 150 nA the overshoot stays below the threshold at tt, so the replica went back to ten
units.

Amplifier rang after large hits
-------------------------------

After a 40 ke hit the amplifier clipped, and on recovery its output rang for about
500 ns, so the shaper crossed the lower threshold again and the logic counted the vetoed
photon as a small one. The small-signal margin was 67 to 78 degrees, but below the Mf zero
the loop was two integrators, the amplifier's own and the input node's through Mf, with
its phase near -165 degrees at 200 kHz. Clipping drove it through that region. A 5 pF
capacitor on vfb and a lead network (300 kohm with 300 fF) on the amplifier's output node
were tried and left the ringing in place. A 600 kohm load on that node puts its pole
above the Mf zero, so the loop is one integrator from 100 Hz to its crossover (phase
-90 to -104 degrees) and a 40 ke hit now recovers with less than 15 mV of overshoot at
ff_hot. The amplifier's gain at signal frequencies fell with it, so the shaper gain is
now about 20 uV/e at 2 ke.

Co-simulated logic slowed the whole chain
-----------------------------------------

The window bench took over 14 CPU-minutes to classify at tt, most of it in one 38 us
transient. A 4 us piece of that deck took 108 s with the logic and 20 s without it, and the
Newton iterations per time point rose from 2 to about 7 with any XSPICE bridge in the deck,
even with the clock held still. The logic never acts back on the analog chain, so the
window, seeded-noise and power-up benches now run the chain with the logic-side buffers
first, record the buffer outputs, and drive the co-simulated logic from them in a second,
small deck. On the first-cut channel at tt and 10 nA the counts of every hit were the same
as in the joint run, and the classification took 2 CPU-minutes. The two-hit bench still
runs the chain and the logic in one deck.

Mf and Mpz drains at different levels
-------------------------------------

With Mf and the Mpz units at 2 um length, the Mpz to Mf current ratio was 0.945 at tt,
1.05 at ss_cold and 0.895 at ff_hot. The drain of Mf sits on the amplifier input, 1.0 to
1.8 V over the corners, while the Mpz drains sit on the shaper input, and the output
conductance of a 2 um device in weak inversion moves its current about 12 % over that
range (still 9 % at 3 um). Mf and each Mpz unit now have an lvt cascode with its gate on
vfb, so every drain sits about 0.1 V above the amplifier output. The ratio is 0.996,
1.003 and 0.992 at the three corners.

Noise of the Mf cascode
-----------------------

The first Mf cascode (w=12 um) added about as much output noise as Mf itself, because its
channel noise reaches the input above gm/C of its source node, a few MHz at 20 nA. It was
narrowed to w=8 um. A native cascode put the drain 0.65 V above the output and left no
headroom at ss_cold, so it was dropped.

Shaper loop below 60 degrees with a distributed Rs
--------------------------------------------------

Rs of 1.6 Mohm is eight res_high_po segments, whose body capacitance the kit's model
places at each segment's ends, so no extra capacitors are added. That line delays the Rs
current by about RC/6, and with an ideal resistor instead the peak came 13 ns earlier. A
folded-cascode shaper amplifier of 2 to 8 uA reached only 43 to 55 degrees against the
line and the output RC, and without the RC the shaper rang (-111 mV of undershoot on a
194 mV pulse). The shaper amplifier is now a single differential stage followed by an lvt
source follower, whose 1/gm against the comparator inputs is the third pole, and Cs went
from 8.6 to 11 fF to raise the feedback factor. The loop has 82 to 93 degrees at the three
corners, and the gain is still above 15 uV/e.

Standing current through Rs
---------------------------

With the shaper output at VBL and its input near 1.1 V, Rs carried 0.26 uA, so the holder
ran at 0.32 uA, was noisy and fast, and left a -36 mV undershoot. The output follower
drops the output to VBL from the level of the shaper input, so Rs carries only 20 to
50 nA.

Amplifier open-loop gain short of 66 dB
---------------------------------------

A single PMOS load (w=5 l=4) gave 61.7, 53.8 and 60.8 dB at tt, ss_cold and ff_hot,
limited by the load and by the short input device's output conductance. Longer load and
bias devices (l=8) and a longer folding cascode gave 65.1, 60.4 and 64.4 dB. A cascode on
the load, with the amplifier output moved from 0.6 to 0.53 V for its headroom at ss,
gives 69.1, 66.5 and 66.5 dB.

Folding sink noise at ff_hot
----------------------------

With 0.12 V across the sink's degeneration resistor the sink made half of the input
device's noise, and ENC at ff_hot was 234 e. A 0.25 V drop and a wider sink, a shorter
shaper input pair, Rs raised from 1.2 to 1.6 Mohm, narrower cascodes and a 7 uA shaper
tail brought it to about 198 e.

Trim unit four times too large
------------------------------

The first trim unit was 2.05 mV at the comparator input (a step of about 270 e), because
its reference device was longer than the units. The reference is now 26 unit fingers, the
unit about 0.74 mV, and a fifth of the trim current is PTAT, since the pre-amplifier's gm
does not follow 1/R exactly and a flat unit moved the step by -6.7 % from -40 to 85 C.

Slow upper comparator
---------------------

At the upper threshold, 0.2 to 0.3 V above the baseline, the pre-amplifier sits fully
switched until the pulse arrives and its loads recover slowly, so a 35 ns pulse had to
exceed the static threshold by about 60 mV, and that overdrive moved 6.9 mV from -40 to
85 C (about 400 e). The second stage now runs at the pre-amplifier's current (1 uA), and
the overdrive moves 0.6 to 0.7 mV.

Operating point between two states
----------------------------------

With the hysteresis on, the lower comparator has two stable states near its threshold, and
gmin and source stepping failed in the trim and seeded-noise decks. Every command bench
now sets both comparator outputs low with .nodeset before the operating point.

Bandgap too slow to start
-------------------------

A bandgap on the vertical PNP held VBL within 0.05 to 0.45 mV from -40 to 85 C and cut its
mismatch spread from about 16 to 3.3 mV rms, but the bias cell then settled 27 to 50 us
after the supply ramp against the start-up row's 20 us. The bandgap starts after the core,
its start-up device pulls the amplifier output to ground, every leg overshoots, and the
amplifier then rings with a period near 10 us. About ten start-up variants were tried
(weaker pulls, capacitors on the amplifier output, other ratios, a start-up into the other
input), none under 24 us. VBL went back to the flat reference, and its spread and drift
stand in the threshold rows below.

Layout: generators without a box
--------------------------------

Magic's device generators drew a wrong device (w=3.88 l=1.06, its gate on the guard
ring) when no box existed at the call. The script sets an empty box after every load.

Layout: label on the wrong net
------------------------------

The first csa build shorted the ports in and ib in LVS, because the ib label sat over the
m4 riser of in and Magic attached it there. Labels now sit on the longest m2 stub of their
own net, where no m4 runs.

Layout: short devices and close stubs
-------------------------------------

The 0.15 um trim inverters put their drain and source via1 pads 0.44 um apart (m1.2,
m2.2), and two stubs of one net landing 0.18 um apart on a track made a notch (via2.2,
m2.2). Short devices whose source is the ring's supply now drop the lower gate contact and
tie the source in li, and a second stub joins the first via with an m2 jog. MIM plates
keep 1.4 um between each other and from tracks (capm.2b_a, capm.11), and rows in deep
n-well keep their spacing sideways (nwell.7, dnwell.2).

Layout: slow comparator from its wiring
---------------------------------------

In the first floorplan the comparator's gain node carried 22.5 fF of wiring, and on a
35 ns pulse it needed 47 mV of overdrive at the lower threshold and made no decision within
100 mV at the upper one. Every fast node now lives in one routing channel with split
tracks and a short riser (gain 7.5 fF). The drawn comparator still needs 83 to 97 mV at the
upper threshold against 25 mV on the schematic. The channel's calibration absorbs the mean.

Layout: shaper loop from its wiring
-----------------------------------

The drawn shaper alone first had 47.6 degrees at tt. The bench's replicas of vfb and vshin
had no capacitance, so the amplifier output coupled into vshin; the bias cell's 1.7 pF
capacitors were added to the bench. The sin and fb risers ran side by side and added
16.6 fF across Cs (11 fF), so Rs moved beside the MIM array and fast risers keep 2.8 um
apart (1.3 fF left). Its amplifier output node is the most sensitive, 5 to 10 degrees for
12 fF of wiring at ff_hot, and the block keeps 61.2 degrees there.

Extracted core slower and noisier
---------------------------------

With the channel rows on the extracted core, ENC rose from 184, 175 and 192 e to 203, 196
and 209 e at tt, ss_cold and ff_hot, and the peaking time from 41, 47 and 37 ns to 52, 58
and 45 ns. The wiring on the amplifier input (about 23 fF against 5 fF estimated), on the
amplifier output and shaper input (about 80 fF together) and on the shaper's virtual
ground (about 38 fF) costs noise and loop bandwidth.

Upper threshold moved by the lower comparator's code
----------------------------------------------------

In the trim bench the upper threshold of one sample moved from 16,005 to 16,327 e when
only the lower comparator's code went from 8 to 11, so the two searches do not settle
independently and that sample's upper figure ended 291 e from its target. The shaper's
output follower runs at 0.5 uA, and the comparators' input pairs load it directly, so the
lower comparator's switching during a large pulse reaches the upper one's input. This is
not fixed yet and is part of the threshold_spread row below.

Model: two poles were not enough for the amplifier
--------------------------------------------------

The first model fitted the amplifier alone to one rise and one fall time constant. Driven
by the recorded amplifier output, the fitted shaper reproduced the transistor channel's
peak within 1.4 % at ff_hot, but driven by the fitted amplifier it fell 9.5 % short
(model.peak_error_pct 9.98 at ff_hot, 4.7 at tt). The amplifier's output also carries the
pole of its input node. A second rise pole brought the fitted drive within 2 % of the
recorded one at tt and ff_hot.

Model: the shaper fit with its zero taken from the amplifier
------------------------------------------------------------

Taking the pole-zero network's zero at the amplifier's fitted fall time left a fit
residual of 16 % and a model peak 9.5 % low at 12 ke. The fall time of a two-pole fit is
not the Mf pole, and the shaper block's own response rings slowly after 100 ns (the
holder and the shaper input). The zero and three shaper poles are now fitted together up
to the fall to a tenth of the peak.

Model: comparator trips from dc sweeps
--------------------------------------

A dc sweep of the comparators' input needed gmin stepping at every point past the lower
comparator's trip, whose hysteresis gives two solutions there, and took minutes. Trips now
come from ramps at 0.35 mV/ns, each read one step delay earlier.

Model: trapezoidal integration on the comparators
-------------------------------------------------

A threshold scan of the model with one lower comparator for each level took more than
7 minutes, at internal steps of a few picoseconds for microseconds at a time, whenever a
pulse peaked near a threshold. The comparators' regenerative decision is stiff and the
trapezoidal rule rang on it. The model decks integrate with Gear, and the same scan takes
about a second a level.

Window classification on a knife edge
-------------------------------------

The window bench's 30 us classification transient at ss_cold with 10 nA stopped advancing
at 28.26 us, where the 6 ke hit arrives 250 ns after the 15 ke one just as the lower
comparator falls back, and ran into signoff's 30-minute limit. The chain transients now use
Gear with a tenfold trtol and steps of at most 20 ns, which finish in 89 s there, keep
every comparator edge at tt within 2.4 ns of the 1 ns run, and cut the window bench from
6.3 to 2.3 CPU-minutes. The 1.8 ke hit 2 us after the 40 ke one at tt and 20 nA peaks
within 0.1 mV of the lower comparator's trip: it is lost with 1 ns or 0.5 ns steps and
counted with the new control, a trtol of 0.03, 5 ns steps or a reltol of 1e-4. That count
is not decided by ngspice's default accuracy, so window_typical stays listed.

Runt pulses judged at half the supply
-------------------------------------

The seeded-noise bench at tt listed one lost hit on the extracted core (clean-clone run
on 781965c). The 12 ke hit at 29 us peaked at the upper threshold, and the upper
comparator gave a runt that stopped at 0.862 V. The bench read the comparator outputs at
half the supply, so it saw no upper edge and expected a count, but the logic's input
buffer passed the runt as a full pulse (1.84 V) and the veto held, which is the right
outcome for that hit. The bench now reads both comparators at the buffer outputs, as the
logic does, and prints every runt. At tt the same seed gives 0 lost, 0 doubled and runts
of 1.41, 0.21 and 0.86 V on the upper comparator (signoff sim noise_hits on 0d81475).
Hysteresis on the upper comparator was tried first, to turn such runts into whole
pulses, but with it the noise bench's operating point failed every stepping method, so
it was not kept.

Operating point probe passed a failed operating point
-----------------------------------------------------

The drift bench at ff_hot stopped at 85 C with a failed transient. The nodeset probe before
it had failed too, but ngspice reports that on stderr and the probe read only stdout, so
the unsettled values of ngspice's pseudo-transient fallback became the next session's
nodesets. The probe now reads both streams and, when its start values fail, tries again
from the deck alone. The drift bench then gives a figure at ff_hot, 940 e (signoff sim
drift on 0bbc451), and in the clean-clone run on 781965c one trim session had passed in
the same way.

Operating point with the bandgap off
------------------------------------

With the smaller bias references of the second power attempt, the channel's operating
point at ss_cold failed gmin and source stepping, and ngspice fell back to a transient
operating point that stopped before the bandgap loop had settled. The noise bench then
started from VBL at 0.29 V and held the shaper output near 0.24 V (ENC 2807 e). A 60 us
transient from the same point reaches a VBL of 0.652 V by 30 us, so it is not a second
stable state. The unchanged channel's decks converge by gmin stepping at every corner in
the clean-clone run, but the margin is small, and a nodeset of vg and VBL in the channel
decks would remove the chance.

Production trim sample moved by the device count
------------------------------------------------

The production trim row checks one fixed-seed mismatch sample, and ngspice draws the
sample device by device in netlist order. Longer bias resistors in more segments and one
comparator reference finger fewer gave residuals of -76.5 and -110.3 e instead of -42.6
and 16.7 e, and with the segment counts and the comparator unchanged they were -27.2 and
-24.6 e. The row reads a different pixel whenever a drawn leaf gains or loses a device.

Production trim stopped at code 0
---------------------------------

The clean-clone run on f7d1043 ended in SIGNOFF FAIL because the production trim bench
stopped. With the bandgap start-up clamp the netlist has one device more, so the fixed-seed
sample is another pixel, whose lower threshold at code 8 lies 400 e below its target. At
code 0 its trip sits about 930 e (19 mV) above the baseline by the code step, less than
the lower comparator's hysteresis in the model fit (28 mV at tt), so the comparator stays
high and fires on every pulse. The scan ran into its 200 e floor and the procedure
stopped. It now leaves out an end code that takes one threshold out of reach, holds that
side at code 8 for the scan, and picks the code from the codes it has. The same sample
then trims to +48.9 and -38.5 e (signoff sim production_trim on f6ca254). A tester will see
such a pixel count every pulse at code 0.

Logic power over its budget
---------------------------

With its gate netlist on transistors at 50 MHz, the logic draws 12.7 uW against the plan's
8 uW, and the channel 92.9 uW against 80 uW. Only four flops and two clock-gate latches
see the free-running clock, but each dfrtp_1 draws about 0.85 uW, each dlxtn_1 0.61 uW and
each clkbuf_1 0.47 uW at that rate, and the clock wires and pins add about 5 uW. A denser
placement and met1 clock wiring made the wires worse and were undone. The analog blocks
alone draw 79.7 uW, so the power row cannot be met by the logic alone.

The clock then went to 12.5 MHz, with every bench and the flow's constraints at 80 ns
and the logic bench's cases kept at the same number of clock periods. The logic drew
4.58 uW against its own limit of 4 uW (signoff sim power at tt on f569dae). A copy of
that deck with the comparator outputs as sources and a current probe on each group of
cells gave 4.53 uW, and 120 fC drawn at every clock cycle while idle, so the
free-running clock alone took 1.5 uA. Over the counting microsecond the three clkbuf_1
of the clk tree drew 0.82 uA, the four synchronizer flops 0.56 uA and the two
clock-gate latches 0.23 uA, against 0.33 uA for the 24 counter flops and 0.17 uA for
their gated trees. A lower clock does not help enough, because two comp_lo falls about
100 ns apart (the dead time at ff_hot) must still give two toggles that the
synchronizer sees.

The counters now count at the falling edge of comp_lo, each through its own clock gate,
and the toggles, the synchronizer and the clk tree are gone. The logic draws 1.10 uW and
the channel 81.3 uW while counting 1 Mcps at tt (signoff sim power at tt on ed4c470).
The flow's worst slack is then 0.00 ns, because the decision latches open with the same
edge of comp_lo that launches their data and borrow about 1.5 ns of its high phase. The
channel's excess over 80 uW is now the analog blocks' own.

Model agreement with the comparators at their thresholds
--------------------------------------------------------

The model bench compared the model with a transistor channel whose vthl and vthh were
both at 1.5 V, where neither comparator's input pair is near its trip, and printed 2.3,
4.2 and 3.6 % at tt, ss_cold and ff_hot. The channel never runs there. With both channels
at the thresholds that the window's calibration gives (1.8 V and 27 C, held at the
corner's supply and temperature), the model lay +9.69, +11.02 and +7.46 % above the
extracted channel at 2 ke, and -5.25 % below it at 12 ke at ff_hot (``signoff sim
signoff/hoypix.toml model`` on 666a247). Its hits also came 0.4 us apart, where the
model's undershoot was still recovering and added about 3 % to its 6 and 12 ke peaks, so
they now come 1 us apart.

The loss is in the shaper's output follower alone. At ss_cold the amplifier output, the
follower's gate, peaks at 18.67, 18.75 and 18.67 uV/e at 2, 6 and 12 ke, and the same
with the comparators at 1.5 V and at their thresholds. The follower carries 0.33 uA, so
it gives 9.8 uS into 128 fF with the comparators at 1.5 V, and 174 fF at their
thresholds (ac at the shaper output). One comparator's input capacitance at 10 MHz is
46 fF far below its trip, 78 fF some 60 mV below it, and falls back to 47 fF well
above it, where the tail follows the input. The lower comparator rests 14 mV below its
trip, so a 2 ke pulse spends its peak on that bump, while a 12 ke pulse passes through
it. The follower's exponential characteristic adds its own share, since it is faster
while it sources more than its bias current: it loses 11 % of the amplifier's peak at
2 ke and 6.4 % at 12 ke with the comparators at 1.5 V, and 17 and 6.6 % at their
thresholds. The model drove its output from an ideal source after three linear poles,
so it carried neither the load nor the follower's curvature.

The model now carries both. Its output is a weak-inversion follower into the output
node's capacitance, with the bias (0.33, 0.52 and 0.73 uA at ss_cold, tt and ff_hot) and
slope (34, 45 and 52 mV) taken from the shaper output's conductance at 10 MHz with 0.1 uA
pushed in and pulled out, and the capacitance (123 to 128 fF) at 100 MHz. Written as an
exponential current into the output node, the follower made every stepping method of the
operating point fail (a singular matrix, with the output near 1e17 V), while the same
deck with a linear follower converged. The follower is therefore written through an
internal node that carries its current, which keeps the operating point a linear problem.
Each model comparator draws the charge of its input capacitance beyond its level far
below the trip, fitted to ac runs of one comparator at its threshold against one far
below it (32 fF at 65 mV below the trip at tt, within 2 to 4 % rms). With these alone the
model's follower gate still peaked 3.3 % low and 4 ns late at tt, because the shaper was
fitted to the recorded amplifier output while the amplifier's own fit is 6 % rms off it.
The shaper is now fitted to the fitted amplifier's response, so the two together give the
follower's gate its recorded shape. The model then lies within 2.49, 1.96 and 2.10 % of
the extracted channel at 2, 6 and 12 ke at tt, ss_cold and ff_hot, with the comparators
at their calibrated thresholds (clean-clone run on f456a60).

With the load in the model, the stretch rows on the model moved (clean-clone run on
f456a60). A pulse that peaks near the scanning comparator's trip loses more of its peak
than a larger one, so the threshold scan of the 20 keV line is wider and its midpoint
lies 5 to 10 % below the line: the energy resolution is 1.64, 1.32 and 1.38 keV at tt,
ss_cold and ff_hot, against 1.11, 1.40 and 1.41 before, and the row is missed at tt. The
slower output node lengthens the comp_lo pulses, and the dead time is 130.3, 158.4 and
98.8 ns, against 116.5, 151.3 and 98.1.

The lower small-pulse gain also put the production trim's model pixel at a lower
threshold, 25.2 mV above the baseline, which lies within the model's fitted hysteresis
(27.7 mV, read from ramps, against the 7.4 mV designed). Its operating point then came
up with comp_lo high and ``make production_trim_model`` stopped at the reference scan.
The model pixel's lower threshold now starts 50 mV higher for the first nanosecond of
each transient, which moves the same charge on the shaper output in every scan. A model
pixel's scan that never reached 84 % of its pulses then stopped the S-curve's first
guess with an index error, and such a level is now taken at the scan's upper end.

Rows still missed
-----------------

The rows below miss their limits, and each stays in ``signoff/pending`` with its best
figure. Figures are from the runs named in the README. The first cut's attempts are kept
where they still apply.

window, window_typical, window_leakage and window_supply
  These four rows are the same bench, with the leakage swapped after calibration or the
  supply moved, and miss on the same hits, so the attempts below apply to each. First
  cut: six attempts (sensor bias, calibration with sensor charge, replica strength, a
  capacitor on vfb, a lead network, a 600 kohm load). Revised channel: Cf of 40 fF with
  an unloaded amplifier, and a bandgap for VBL, which took the ff_hot misses from 10 to
  2 wrong counts (a 1.8 ke hit 2 us after a 40 ke one is lost). The upper threshold's
  misses (12.5 ke counted at ss_cold and at 1.62 V) follow the gain at large hits. Since
  the chain transients moved to Gear (above), ss_cold with 10 nA gives a figure again, 6
  wrong counts, and tt with 20 nA gives 0.
  A ninth attempt put 1.7 pF on VBL, which the holder's input pair kicks by up to 48 mV
  during large hits, and the window bench at tt gave the same 2, 0, 2 and 0 wrong counts
  (signoff sim window on a copy of b5bf3a5). A probe of that run shows the lost hit.
  During the 40 ke pulse the holder runs at its saturated 20 nA and winds its holding
  node down by 6 mV, so 2 us later the baseline is still 3.6 mV (about 200 e) below its
  level before the hits, against the plan's 50 e. The 1.8 ke pulse has the same height
  as the earlier ones (30.8 mV) but peaks 3.6 mV lower, and the lower comparator does
  not fire. The holder's slew that makes this also sets the power-up time
  (powerup_count), so a smaller saturated current or a larger holding capacitor trades
  one row against the other.

threshold_spread and threshold_spread_lower
  Both rows come from the same trim bench, so the attempts below apply to each. First
  cut: three attempts at the size of Mf. Revised channel: Mf and each Mpz unit 22 um²
  with cascodes (current ratio within 0.8 %); a larger comparator input pair (offset 2.5
  mV rms); a bandgap for VBL (spread 2.9 mV rms against 16 mV for the flat reference).
  Over 30 samples on the extracted core the spread after trim is 103.3 e rms at the
  upper threshold and 108.2 e rms at the lower one (464 and 582 e before trim) in the
  clean-clone run on f7d1043, against 124.9 and 160.8 e (482 and 630 e) before the
  bandgap clamp added a device and so moved every mismatch draw. The measured trim step
  is 150 to 170 e, so half a step alone passes 50 e, and the upper threshold is disturbed
  by the lower comparator's code (above).

threshold_drift
  First cut: three attempts. Revised channel: an unloaded amplifier with 66 dB, PTAT
  share in the trim current, a faster second comparator stage (its overdrive in the
  block bench moves 0.6 mV instead of 6.9 mV over temperature), a bandgap for VBL. The
  drift bench splits each change into baseline, gain and comparator terms. At tt the
  upper threshold at code 8 moves +543 e, of which +335 e is the comparator and trim
  term and +184 e the shaper's peak per electron at 12 ke, which falls with temperature
  while it holds at 1.5 ke. At ff_hot the figure is 940 e, with +786 e from the
  comparator and trim term (signoff sim drift on 0bbc451, the first figure there).

gain_leakage
  The two Cc attempts below, and one at the pole-zero ratio. The change is -2.52 % at
  6 ke at ss_cold, close to the -2.89 % at 12 ke, so it is not a large-signal effect. If
  the Mpz current ratio and the Cpz ratio differed, the residual tail would grow with the
  leakage, but Mpz units 2.7 % narrower moved the figure only to -2.82 % (5 % narrower
  lost the shaper baseline). These ran on copies of the extracted netlist of the leak_gain
  bench at ss_cold on d33a939. What remains is the amplifier loop's damping, which the
  Mf transconductance, and so the leakage, sets below the Mf zero, as for
  csa_stability_hit.

csa_stability_hit and gain_leakage
  Three attempts: Cc of 100 fF with a 4.3 uA follower (28 and 24 degrees); Cc near 35 fF
  with 6.4 uA (about 49 and 46 degrees, but csa_stability fell to 43 degrees); 40 to
  120 fF on the Mf and Mpz cascode nodes (worse). At 120 nA the Mf zero gf/Cf sits at 12 to
  17 MHz, at the loop's 17 MHz crossover. A resistor in series with Cc (90 kohm, 75 fF)
  gave 80, 80 and 62 degrees with csa_stability above 69, but lowered the 12 ke gain by
  about 8 % and raised ENC to 201 e at tt and 210 e at ff_hot, so it was not kept.

peaking_time, on the extracted core
  Met on the schematic at every corner. The drawn amplifier and shaper were moved twice
  to shorten the input, output and virtual-ground nets (input 35.8 to 20 fF, shaper
  virtual ground 55 to 46 fF). Dropping every extracted capacitor of the shaper brings the
  peak at tt from 50.8 to 43 ns, and most of that is device-level capacitance (the isolated
  p-wells of Mf and Mpz against their deep n-wells, drain metal over the bodies) that
  routing cannot remove. The same two attempts brought ENC on the extracted core from
  203, 196 and 209 e to 192, 184 and 198 e, within its row. Two attempts at Rs followed,
  each with the layout redrawn (signoff sim noise on copies of d33a939). Rs of 1.4 Mohm
  gave 47.5, 53.7 and 42.5 ns at tt, ss_cold and ff_hot with ENC of 188, 178 and 199 e,
  and 1.2 Mohm gave 44.9, 50.5 and 40.5 ns with ENC of 188, 174 and 202 e. ss_cold has
  resistors and capacitors high, so its peak stays about 13 % behind tt, and ENC at
  ff_hot passes 200 e before the peak at ss_cold reaches 50 ns. Neither was kept, since
  the row stays missed with both and every threshold figure would move with the gain.

power_analog and power
  Three attempts on the extracted core, each judged first on the power bench at tt
  (signoff sim on copies of d33a939, with the layout redrawn where a drawn leaf
  changed). At idle the channel drew 44.3 uA on vdd. The amplifier took 22.4 uA (input
  device 11.8, follower 6.2, cascode branch 2.5, its own bias branches 1.5), the shaper
  9.4 uA (tail 8.9), each comparator 2.2 to 2.3 uA, the holder 0.13 uA and the bias cell
  7.8 uA, of which 3 uA were the references copied into the blocks and 2.2 uA the
  constant-gm core. First, the core ran at 0.4 uA a side with every output copy
  unchanged (77.2 and 90.4 uW for power_analog and power), but the bias cell then
  settled 26.7 us after the ramp at ss_cold, because the bandgap start-up pulled vg
  below its final value and the bandgap loop took 15 us to recover. Second, the
  references into the amplifier and the shaper went from 1 to 0.4 uA and those into the
  comparators from 0.4 to 0.2 uA, with the blocks' reference devices scaled (w=1, l=20)
  so that every block current stays within 1.4 % at every corner: 76.7 and 90.0 uW, but
  the noise bench at ss_cold then started from an operating point with the bandgap off
  (below). Third, on top of it, the amplifier's own bias branches were halved: 75.4 and
  88.6 uW. Without the comparator part it gave 75.5 and 88.7 uW with every met row met
  at every corner (ENC 191.5, 183.9 and 198.9 e), but the peaking time came 0.45 to 0.65
  ns later, threshold_drift rose from 543 and 464 e to 573 and 481 e at tt and ss_cold,
  csa_stability_hit fell by 1.0 to 1.6 degrees and window_typical went from 2 to 4 wrong
  counts at 10 nA. It was not kept, because both power rows stay missed and the binding
  window and drift rows lose ground. The rest of the supply sets ENC and the loop
  margins in the amplifier and the shaper. power_analog needs another 5.8 uA and power
  another 4.8 uA on vdd beyond the third attempt.

dead_time, energy_resolution and model_peaking_time, on the model
  Printed only. The model's dead time is 158.4 ns at ss_cold (130.3 at tt, 98.8 at
  ff_hot) against the stretch limit of 150 ns, its energy resolution at the 20 keV line
  is 1.64 keV at tt (1.32 at ss_cold, 1.38 at ff_hot) against 1.5 keV, and its peak comes
  2 to 3 ns after the transistors', at 51.7, 58.9 and 46.1 ns. Both moved when the model
  took the comparators' load (above).

powerup_count
  On the extracted core the channel counts 0 at tt and ss_cold and 1 at ff_hot, because
  the shaper baseline has not reached VBL when the hit arrives at 40 us. Four start-up
  terms add up. The holding node vc starts at vdd through its gate capacitor, and the
  holder slews it from 1.8 to 0.79 V between 20 and 40 us at tt, while at ss_cold it is
  still at 1.23 V at 40 us. The shaper's vshin charges at 0.1 uA into 1.7 pF and settles
  near 25 us at tt, and at ss_cold it follows vr, which still rises at 45 us. VBL rings
  after the bandgap start-up releases (0.640 V at 16 us and 0.677 V at 22 us at tt against
  0.651 V), and at ss_cold it dips to 0.557 V at 25 us and is 0.659 V at 40 us, above the
  lower comparator's falling trip. The amplifier's own start also sends a pulse through
  the shaper (0.86 V at 17.3 us at tt). It is vetoed now because it crosses vthh, but a
  baseline that settles sooner can leave it between the thresholds.

  Three attempts were run with the power-up bench (signoff sim powerup on copies of
  d33a939). Counts and the baseline before the hit:

  ======= ==== ======= ====== ====================================
  attempt tt   ss_cold ff_hot baseline at tt, ss_cold and ff_hot
  ======= ==== ======= ====== ====================================
  none    0    0       1      0.737, 0.769 and 0.649 V
  1       3    0       1      0.652, 0.667 and 0.649 V
  2       1    0       1      0.656, 0.361 and 0.652 V
  3       3    1       1      0.654, 0.628 and 0.649 V
  ======= ==== ======= ====== ====================================

  1. A start-up clamp in the holder. A copy of Mh at twice its width, loaded by 20 nA,
     detects vc above the level at which Mh would carry about 10 nA, and a 0.2 uA sink then
     pulls vc back. A hit only moves vc down, and in the window bench the clamp stayed off.
     While the shaper starts, the holder winds vc up to the clamp, so the baseline then
     overshoots VBL by about 40 mV at 24 us. Together with VBL's ringing, the lower
     comparator fires from 22 to 31 us at tt. At ss_cold the baseline stays 11 mV above VBL.
  2. The clamp, and the bandgap compensation capacitor xcc raised from 2.5 to 5 pF. At tt
     VBL no longer rings and comes up to its level from below. At ss_cold the bandgap
     stalls with bga and bgb balanced near 0.61 V (0.755 V settled), and VBL is 0.33 V at
     40 us. At tt two_hits (2 counts), enc (191.2 e), peaking time (50.15 ns),
     loop_stability (69.7 degrees) and startup (11.5 us) held. The window bench rose from
     2, 0, 2 and 0 to 4, 2, 2 and 2 wrong counts (10 nA, 20 nA, 1.62 V and 1.98 V), and the
     run does not show whether xcc or the clamp's gate on vc caused it.
  3. The clamp, 5 pF, and xsb as a standard-threshold device, so that the start-up releases
     at a higher bga. ss_cold counts 1, with VBL still rising at 40 us. At tt the later
     release lifts VBL 85 mV above its level at 16 us, and the comparator fires from 23 to
     33 us.

  Further bandgap variants were run on the bench's deck only: xcc of 3.5 pF, a doubled
  amplifier tail, xsb as a long lvt device, and bga shorted to bgb in place of the lift.
  None suited tt and ss_cold at once, and the doubled tail oscillated at ss_cold. A fixed
  gate threshold cannot release the start-up at the right point at both corners, because
  bga settles 0.135 V higher at ss_cold than at tt. None of the attempts was kept.
  Since then the clamp on the bandgap amplifier's load gates (crossing_startup, below)
  lets VBL settle sooner, and tt counts its hit (1, 0 and 1 at tt, ss_cold and ff_hot,
  signoff sim powerup at tt and ss_cold with the clamp merged).

crossing_csa_gain
  At ss_cold_rc_low the loop-gain deck's operating point puts the amplifier's load cascode
  23 mV from triode, with five times its output conductance at tt, because the follower's
  gate-source voltage at -40 C sets the amplifier output at 1.29 V while the replica holds
  the follower output at 0.63 V. Three attempts, none kept (make crossings on copies of
  d33a939). The replica's source diode xmx at w=3 gave 65.6 dB there but 64.7 dB at
  ff_hot_low, and ff_hot fell to 66.0 dB and 60.0 degrees. A 3.29 Mohm resistor in place
  of xmx gave 67.8, 68.1 and 68.6 dB at ss_cold_rc_low, ss_cold and ff_hot and 60.5
  degrees at ff_hot_rc_high, but 64.3 dB at ff_hot_low, and noise, drift and the window
  rows were not rerun with it. The fold-node diode XMb5 at l=8 (layout redrawn, LVS
  matched) gave 64.5 dB at ff_hot_low and 64.7 dB at ff_hot, so the folding sink is not the
  cause there.

crossing_csa_stability
  The amplifier's phase margin is 59.4 degrees at ff_hot_rc_high, where the high
  capacitors load the follower's output node and 85 C lowers the follower's gm. Three
  attempts reached 60 degrees there, and each costs another row, so none was kept
  (signoff sim csa_loop on the crossings configuration, copies of 2d5ce2d with the layout
  redrawn). The follower at 7 uA instead of 6 uA gave 60.5 degrees (61.3 at ff_hot), for
  1.8 uW more against the missed power rows. Cc of 130 fF instead of 118 fF gave 61.4
  degrees (62.4 at ff_hot), but csa_stability_hit fell from 23.3 to 20.8 degrees at ss_cold,
  the peaking time rose to 51.3, 58.1 and 45.5 ns at tt, ss_cold and ff_hot, and ENC to
  199.2 e at ff_hot. The resistor in place of xmx (crossing_csa_gain) gave 60.5 degrees,
  with 64.3 dB at ff_hot_low.

crossing_peaking_time
  The peak comes 58.1 ns after the hit at tt_rc_high and 60.1 ns at ff_hot_rc_high, where
  the high resistors and capacitors lengthen every time constant of the amplifier and the
  shaper by about a fifth. The attempts of peaking_time apply. Of the runs at these two
  crossings, Rs of 1.4 Mohm gave 54.9 and 57.1 ns and a fifth more amplifier current gave
  55.9 and 58.1 ns (crossing_enc, below).

crossing_enc
  Noise runs at 5 and 10 nA split the terms. Against ff_hot, ENC squared grows by 1090
  instead of 662 e² per nA of leakage at ff_hot_rc_high, while the part that does not scale
  with leakage stays at 163 e (162 e at ff_hot), so the growth is the leakage's parallel
  noise under the longer shaping there. One attempt, Rs cut from 1.6 to 1.2 Mohm in the
  drawn shaper, gave 214.4 e at ff_hot_rc_high and 197.0 e at tt_rc_high, but ff_hot rose
  to 202.1 e and ff_hot_low to 204.5 e, so it was not kept. A second attempt, Rs of
  1.4 Mohm (the peaking_time attempt), gave 215.5, 199.0 and 200.9 e at ff_hot_rc_high,
  tt_rc_high and ff_hot_low (signoff sim noise on the crossings configuration). The
  passives move the shaping time by about 20 %, so the leakage's parallel noise at one end
  and the series noise at the other both pass 200 e with the present input device. A third
  attempt raised every amplifier current by a fifth through the bias cell's output mirror
  (xo1 at m=6): 215.1 e at ff_hot_rc_high, 201.4 e at tt_rc_high and 192.2 e at ff_hot
  (signoff sim noise on a copy of 811f204), for about 8 uW more. At ff_hot_rc_high the
  parallel term alone is about 148 e (1090 e² per nA at 20 nA), so 200 e needs the series
  term to fall from 163 to about 135 e, near half as much input current again.

Comparator decision on a pulse
------------------------------

The comparator rows ask the drawn comparator to fire within 3 mV (lower) and 5 mV (upper)
of its static trip on the block bench's 35 ns pulse, at codes 0, 8 and 15, and its
dynamic part to move at most 0.5 mV from -40 to 85 C. The drawn first cut stays in the
channel, because none of the three redesigns below decided at its static trip on its own
layout, and the best of them held its output high after a near-threshold pulse, which
fails comparator_alone. Every figure comes from ``signoff sim signoff/hoypix_core.toml
comparator_block`` at the corner given, on the extracted layout unless the table says
schematic (``--schematic``).

========================  =======  =========  =========  =========  ===============
run                       commit   lower, mV  upper, mV  drift, mV  wrong decisions
========================  =======  =========  =========  =========  ===============
first cut, tt             e185c37  12.7       85.2       4.1        0
first cut, ss_cold        e185c37  14.6       106.4      5.1        0
first cut, ff_hot         e185c37  11.8       71.2       3.3        0
attempt 1, schematic, tt  f69cfab  3.6        4.7        1.9        0
attempt 1, tt             f69cfab  14.8       over 60    none       9
attempt 2, schematic, tt  f5911ee  4.9        none       12.3       8
attempt 3, tt             be2ad7e  11.7       51.4       2.4        3
========================  =======  =========  =========  =========  ===============

Attempt 1 replaced the 440 kohm poly loads with a cascoded lvt pair (40 um² a side) into a
5-transistor output node, pre, whose pmos mirror is 9 um² for matching, with bleeds on
both drains and a replica-set clamp that holds pre about 0.1 V above the trip of a small
pmos output stage. On the schematic it met the upper row at tt and missed the lower one
by 0.6 mV, and the upper threshold's dynamic part was 3.3 mV at -40 C and 5.2 mV at 85 C.
On its layout the pre-amplifier's nodes carried 16.7 fF (pre), 16.4 fF (the mirror gate),
31.5 and 26.4 fF (the pair's drains) of wiring (``signoff extract
signoff/hoypix_core.toml comparator``), and it fired 13 to 15 mV late at the lower
threshold and made no decision within 60 mV at the upper one at codes 0 and 8 (53.0 mV
at code 15). The lower comparator stayed high after every near-threshold pulse, so
comparator_alone failed.

Attempt 2 held the inn half of the pair at a fixed 0.4 uA with a flipped follower on the
common source, so that the inn side needs no mirror and the whole signal current reaches
pre. The follower loop has no compensation, responds to the pulse's edge and fired
more than 20 mV below the static trip in four of six cases on the schematic, so it was
not drawn.

Attempt 3 kept attempt 1's circuit and redrew it with the cascodes under the loads and the
output stage beside them, which brought pre to 8.0 fF and the mirror gate to 10.2 fF, but
the pair's drains grew to 38 and 32 fF, since their steering switches, bleeds and
cascodes sit in three rows. It fired 11 to 12 mV late at the lower threshold and 46 to
51 mV late at the upper one, and the lower comparator stayed high after the pulse at
every code.

The cause is the signal charge. Above the trip by 5 mV, the upper pulse gives a pair of
about 11 uS some 0.5 fC. The inp drain, a cascode's source, moves by n UT ln(3.7), about
45 mV, as that half goes from its bleed alone to balance, and pre travels about 0.1 V
from its clamp, so the drawn nodes take several femtocoulombs before the output stage
sees a change. Within 3 uA a decision at the static trip needs either a few femtofarads
on every node that swings, which the channel-routed rows do not give, or a pre-amplifier
that is not fully switched at rest, so that no node moves by more than a few millivolts
near the trip.

The trim rows follow from the same comparator. With the first cut the step is 137.9 e at
the lower threshold and 155.2 e at the upper one, and the upper threshold moves 449.2 e
when the lower code goes from 0 to 15 (``signoff sim signoff/hoypix.toml trim --corner tt
--samples 0`` on e185c37). None of the attempts reached the channel, so the spread, drift
and window rows keep their figures in the README.

Checks met after attempts
-------------------------

Splitting Mf and the Mpz units
  With Mf and each Mpz unit split into two series segments of 11 x 1 um, the peak per
  electron at 12 ke and 20 nA moved from 22.506 to 22.909 uV/e (+1.8 %) at tt and by
  +1.0 % at ss_cold on the channel of the first extracted layout, against the 1 % that
  shows the quasi-static model is enough. On the present extracted channel (a temporary
  copy of the cells with the split, in the leak_gain bench's deck on d33a939, steps of
  at most 0.5 ns) the split moves it by +0.23 % at 20 nA and +0.49 % at 10 nA at tt, and
  by -0.30 % and +0.30 % at ss_cold, so the check is met. The same decks with the
  trapezoidal rule and 20 ns steps had printed +1.30 % at 10 nA at tt, which is the
  integration's error (see the leak_gain bench).

crossing_startup
  The bias cell settled 21.2 us after the ramp at tt_rc_high. The ramp lifts the bandgap
  amplifier's load gates (ax) to the supply while its tail is off, and after the start-up
  released, the tail alone took about 8 us to pull them down, so vg stayed low and the
  cell drew up to 7 % above its final current. Presetting ax while su is high overshot vg
  (30.6 us at tt_rc_high with a 0.15 uA sink, and a switch from ax to vg gave 11.8 us there
  but 20.7 us at tt and 32.7 us at ss_cold). A faster bandgap loop (tail xa0 at 0.225 uA)
  gave 18.29, 11.56, 15.38 and 10.57 us at tt_rc_high, tt, ss_cold and ff_hot, but it adds
  current, moves VBL by 2.3 to 2.9 mV, and no bench measures that loop's margin. The
  third attempt was kept: xsk, a diode from ax to vg, clamps ax during start-up and is off
  in operation.

Slow holder withdrawn
---------------------

A holder that runs fast only while rst_n is low was built and then withdrawn. Its input
pair was a pair of pmos devices on a 0.66 nA tail while counting, with a 0.15 uA tail
switched in during reset, a mirror load of 0.42 x 1 um devices with cascodes, 400 kohm of
output degeneration and VBL reaching the pair through 200 kohm and 0.8 pF. On the
extracted core at tt, ss_cold and ff_hot the baseline moved 0.25, 0.31 and 0.25 mV 2 us
after a 40 ke hit, and VBL moved 7 to 9 uV during a 12 ke hit (``signoff sim
signoff/hoypix.toml holder`` on 467f3e7), so the 1.8 ke hit after 40 ke was counted at tt.
The power-up rows got worse (1, 0 and 0 counts at tt, ss_cold and ff_hot, the baseline
120 to 177 mV above its settled level when the hit arrives), because during the 15 us
reset the shaper output has not yet crossed VBL and the holder is already slow when it
does. Three variants of the reset timing and tail (the fast tail held 12 us longer, and
with 0.75 uA) gave 30.1, 120.7 and 10.4 mV and the same counts.

The whole sign-off on a fresh clone of 446c9c9 showed why it could not stay. Its mirror
devices of 0.42 x 1 um, which keep the mirror nodes fast at a nanoampere, carry a
threshold mismatch that reaches the shaper baseline almost one to one: the baseline of
the trim bench's 30 samples spread by about 17 mV rms (+36 to -41 mV from the
mismatch-free design), against 2.9 mV for VBL before. Six samples had a lower threshold out
of the trim's reach, the production trim's fixed-seed pixel sat 20 mV low and its target
lay beyond the reach, and both spread rows and both production trim rows gave no figure.
The same run took 48 minutes and 260 CPU-minutes. The first holder was restored, and
the open holder rows stand in ``signoff/pending`` as ``holder_slow_counting``. A holder
of this kind needs mirror devices large enough for a baseline spread near 1.5 mV rms, and
with them the mirror nodes are too slow at a nanoampere, so its counting tail or its load
must change.

Bandgap start-up judged on its own current
------------------------------------------

The start-up bench judged the bias cell's total supply current on diode loads, which was
within 5 % 15.4 us after the ramp's start at ss_cold while the bandgap's own branch was
still 20 % low. On each block's own leg in the channel (signoff sim startup on 6dd5f74) the
core settles at 11.8, 16.6 and 10.0 us and the bandgap at 18.2, 35.4 and 16.7 us at tt,
ss_cold and ff_hot, so startup went on ``signoff/pending``. At ss_cold the start-up releases
(su falls) with vg near its final level but bgb, lifted by xsi, 0.29 V above bga; the
amplifier then raises vg, the branch falls to 77 % at 26 us, and the loop, whose crossover
is 26.6 kHz with 61 degrees of margin at every corner (an ac break between the amplifier
output and the mirror gates), takes until 35 us to recover.

Variants run on the start-up deck (not kept), figures for tt, ss_cold and
ff_hot in us:

* bga shorted to bgb while su is high: 26.7, 34.3, 23.7. After the release bgb trails
  bga (the 48 emitters' node behind R1), the amplifier pulls vg down and the branch
  overshoots.
* the lift into bga in place of bgb, with or without ax switched to vg: 30.9 to 33.2,
  39.7 to 42.6, 26.7 to 28.5.
* a hold after the release (bga shorted to bgb until a 128 fF timer charges), with the
  amplifier still driving vg: 22.6 to 25.6 at tt and 24.8 to 43.3 at ss_cold, because
  the amplifier's tail node and ax are out of balance when the short closes and move vg.
* the same hold with the amplifier's output switched from vg to ax during the start-up
  and the hold, and a replica of its load (four pfet_01v8_lvt 1 x 5 um in series at
  0.3 uA) on ax during both: 12.4, 19.0 and 20.3 us; with the lift kept on through the
  hold, 12.4, 19.0 and 20.6 us. vg is held during the hold, so the remaining error is vg
  at the release, which is 15 % high at ff_hot, where the core's PTAT pull on vg (xse) is
  strongest against the bandgap's flat current.

A second round on the same deck (signoff sim startup on variants of cells/bias.spice as of
64d2350, not kept), figures for tt, ss_cold and ff_hot in us, all on top of the last
variant above unless said:

* the core's trickle ended by a copy of the core's own current (pfet_01v8_lvt 2 x 2 um from
  vp onto sn) rather than by the bandgap's mirrors: the core settles at 10.4, 12.5 and
  8.4 us, but without the core's overshoot xse pulls vg more slowly and the bandgap takes
  17.1, 24.2 and 21.9; with xse 60 or 80 um wide, 22.3 to 23.8, 23.4 to 31.3 and 22.0
  to 22.4.
* su buffered by two inverters, so that xse's pull ends at once: 12.2, 33.0 and 15.4. The
  release comes at 84 % at ss_cold and the hold lasts 7 us there. With xsb 1 to 2 um wide
  or 2 um long, or a hold twice as fast, ss_cold ranges from 18.3 to 38.7, tt from 12.2
  to 21.0 and ff_hot from 12.8 to 20.3: the figure jumps with small changes, so none of
  these sizes is a design.
* a coarse pull of a few uA until a short copy of the mirror (one 0.5 x 20 um device)
  carries 0.1 uA: the copy answers too late, the branch passes 150 % at tt, and the
  figures are 25.9, 27.8 and 20.9.
* the amplifier's tail doubled: the recovery after the release speeds up from a time
  constant of about 6 us to about 3 us, but the loop rings (from 105 % down to 71 % and
  back to 106 % at tt with the hold timed from the core's start), and the figures are
  20.4, 28.3 and 17.4 with the timer as before.
* vg pinned by an ideal source to its final level until 12 or 14 us, with xse and the lift
  removed, and then handed to the amplifier: 22.3, 29.4 to 30.0 and 9.0 (the core's own
  time at ff_hot); without the replica on ax, 24.8, 30.0 and 22.5. At ss_cold at 14 us,
  with the branch current at its final value, bga and bgb are still 55 and 97 mV below
  their final levels and ax is 0.56 V from its level; after the hand-over ax takes about
  15 us to settle and the branch swings by up to 10 %. The share of the amplifier's input
  gates (20 x 20 um each, body on the tail) in the slow bga and bgb was not separated.

So even a vg placed exactly does not meet 20 us: the amplifier's own slow nodes (ax on four
1 x 20 um loads at 75 nA, and bga and bgb as its inputs load them) have to be placed as
well.

Fix (a0bbff8, c3d8dde): the start-up places all of them. From the core's start until a
timed hold after su falls, a follower holds vg at the gate voltage of a replica mirror leg
that carries a copy of the branch current built as the branch builds it (VBE of two PNPs
over half of Rc, plus a PTAT share mixed from a core copy and vn over a resistor, because
the core alone rises too steeply with temperature and process). The amplifier's output is
switched from vg to ax and a short replica of its loads holds ax. At the end of the hold
the branch is within 2.1 % of its final current at every corner and stays within 2.2 %
after the hand-over. The core's trickle now ends on a copy of the core's own current. The
first cut had three faults of its own, found by running the other decks: nodes of the
follower, the replicas and the reference floated in operation, so in ngspice's hsa mode
the noise deck's operating point failed and fell back to a transient one (peak at 300 ns,
1147 e at tt); a timer charged upwards from zero left gmin stepping starting from the hold
state, and the loops and leak-gain decks fell back too, now mended by a timer that falls
from vdd; and while sh followed the timer's slow ramp, a pull-up and a switch to vp
conducted together and the core dipped by up to 7 % at the end of the hold, mended by
positive feedback on the timer. A hold timer with 43 % more current still gave 23.1 us at
ss_cold, so the hold is now 9.5, 15.5 and 6.1 us long at tt, ss_cold and ff_hot. The
bandgap now settles at 13.0, 16.1 and 11.7 us and the core at 10.4, 12.5 and 8.4 us
(signoff sim startup on c3d8dde).

A fresh-clone .ci/run on 13e8123, with that circuit, failed in three command benches. In
the trim bench's third session at tt the operating point failed gmin stepping, and source
stepping found the bandgap at zero (bga 6 mV) with su high but the timer latched in its
operating state: xhf held sx at 0.31 V, below the inverter's threshold, against xhs. The
comparators never fired and the search found no root; five of the 30 mismatch samples
stopped in the same state. That state was a true operating point: an op from its node
voltages converged at once. In the drift bench at ff_hot and -40 C, and in the leak-gain deck at
ss_cold and ff_hot once the circuit changed again, every solver method but the transient
fallback failed, and small changes to the timer moved the failure from deck to deck.
Fix (756cd58): xhq, in series with xhf and gated by su inverted, lets the feedback act only
while su is low, so a bandgap at zero restarts the hold and is no operating point (an op
from the old zero state's voltages ends, through the transient fallback, at bga 0.62 V); it
is 8 um long, because at 0.5 um the drift deck still failed. A .nodeset in the cell puts
su, sx and sh at 0, as operation has them; with it the operating points of six decks (the
trim bench's reference and third session at tt, the drift bench's at -40 C and the
leak-gain deck at three corners) converge by gmin stepping, where each variant without it
failed in at least one. Start-up, trim
steps, cross-talk and drift at ff_hot read as before (signoff sim on 756cd58).

On 756cd58 four of the trim bench's 30 samples still stopped: their operating points
failed gmin stepping from the previous session's nodesets and from the deck alone, and
fell back to the pseudo-transient (sx left at 1.09 to 1.15 V). Dynamic gmin stepping
stalls there near 7e-9 S, where the sensor's input and the core change state, and whether
true gmin stepping gets through turns on small changes to the circuit or its mismatch; on
the earlier bias cell every operating point of these benches needed gmin stepping too.
Fix (e43e160): the command benches' operating point is tried again from the fallback's own
node voltages, at most three times, and the four samples converged by gmin stepping after
one or two such tries.

A fresh-clone .ci/run on 88cd981 then failed two_hits at ss_cold with 10 nA (0 counts) and
leakage_shot_noise at tt (0.53 of 2qI). Both plain decks' operating points had fallen back
to the transient one, which leaves the sensor's 1 s filter and the holder unsettled, and
plain decks have no retry. Just above the gmin step that failed, the sensor's input sat at
4.9 V and both comparators had latched high. Over the operating points of that run's decks
(22 plain decks and 138 command-bench operating points from no guess, each rerun as an op
alone in hsa mode with each candidate bias cell), the timer's nodesets alone left these two
plain decks failing, and ten other sets of nodesets, or a shunt on every node, left
between 5 and 48 failing.
Nodesets at the cell's own operating point at tt for the core (vn, vnc, vp, vpc, sn), vfb
and vg, put in the cell (7ada6aa), let every plain deck of that set converge by gmin
stepping, but a fresh-clone .ci/run on 7580796 showed that ngspice takes a cell's nodesets
as initial values in the start-up deck's uic transient (startup 9.6 us at tt and 53.9 us
at ss_cold), and the window bench's classification deck and the noise-hits deck, which
that set had not held, fell back. Fix (5ae7e33, after reverting 7ada6aa): the same
nodesets in the two plain decks that fell back, two_hits.sp and noise.sp. signoff sim of
both at every corner then converges by gmin stepping, with two_hits 2 counts everywhere
and leakage_shot_noise 0.998 at tt. Which decks converge without a guess still turns on
small changes, so a plain deck's fallback stays possible; ``fallback_guard`` on
``signoff/pending`` holds the guard that would stop it.

The production trim's fixed-seed pixel is a different pixel on each of these netlists,
because the devices added to the bias cell change the seeded draws: its shaper baseline sat +3.21 mV from the mismatch-free channel's before, -1.26 mV on 13e8123
and +0.19 mV on 756cd58. On 756cd58 its upper threshold lies -105.5 e from the target at
code 5 and +77.3 e at code 6, so no code comes within 50 e: the code step there is 183 e,
and production_trim_upper joins ``signoff/pending`` with trim_step_upper, whose limit of
100 e would bound the residual to 50 e.
