# hoypix

hoypix is one pixel channel of a hybrid photon-counting X-ray detector on SKY130. A
bump-bonded silicon diode delivers holes to a charge amplifier, a C-RC shaper forms the
pulse, and two trimmed comparators compare its peak with a lower and an upper threshold
(about 1.4 and 12 ke). Window and gating logic counts a photon in each of two 12-bit
counters whose gate was open at the photon's leading edge, and only when the peak lay
inside the window.

The analog blocks are hand-written SPICE on the sky130A kit. The logic is synthesisable
SystemVerilog and runs inside the channel's ngspice benches through d_cosim and
Verilator. The amplifier, the shaper and the comparator are also drawn, by a short Magic
Tcl script, and the channel's rows run on their extracted layout.

```
 tp ─┤Ctp├─┐      Cf = 40 fF, Mf            Cpz = 3 Cf, Mpz = 3 Mf        Cs, Rs
            │   ┌─────────┐               ┌─────────┐               ┌─────────┐
 in ────────●───┤   CSA   ├── follower ───┤   PZC   ├───────●───────┤ shaper  ├── RC ──● shp
 (sensor)       └─────────┘    cout       └─────────┘       │ sin   └─────────┘       │
                                                            └──── baseline holder ────┤
                      vthl, trim_lo[3:0] ──► comparator lo (hysteresis) ◄─────────────┤
                      vthh, trim_hi[3:0] ──► comparator hi ◄───────────────────────────┘
                                                 │ comp_lo, comp_hi (vdd)
                                     sky130_fd_sc_hd buffers on vddd
                                                 │
                      clk, rst_n, gate[1:0] ──► window and gating logic ──► count0, count1
```

The feedback transistor Mf carries the sensor leakage, and three copies of it (Mpz) sit
across three copies of Cf in the pole-zero network, so the amplifier's pole is cancelled at
any leakage. The bias cell feeds every block from a constant-gm reference, sets VBL (the
shaper baseline, 0.65 V) from a bandgap on the kit's vertical PNP, and sets the gate of Mf
through a replica of it. At start-up a follower holds the bandgap's mirrors at the level of
a replica leg that carries a copy of the branch current until a timed hold ends, so the
bandgap's slow loop takes over near its own state. The lower comparator has about 500 e of hysteresis on its falling
trip, so that noise near a slow peak neither loses nor doubles a count.

## Running it

You need ngspice 45 with Verilator (ngspice's `vlnggen`), OpenVAF, Icarus Verilog, the
OpenROAD flow scripts under `$FLOW_HOME`, Magic and KLayout, the sky130A kit under
`$PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for the datasheet's plots), and the
sign-off command `signoff`, which is installed on the project's machines and judges every
figure. Only a run whose last line reads `SIGNOFF PASS` is signed off. While rows are
still open the last line reads `SIGNOFF OPEN`, and `signoff/pending` lists every open row
with its reason.

| command | what it does |
|---|---|
| `make logic` | verilates the logic for ngspice's d_cosim |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/` |
| `make layout` | draws the amplifier, shaper and comparator into `build/gds/` |
| `make flow`, `make gates` | runs the logic through the stock OpenROAD flow into `build/flow/`, and writes its routed gate netlist as SPICE for the power bench |
| `make typical` | runs the window, two-hit and power benches at typical |
| `make test` | builds all of the above, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (outside CI) |
| `make production_trim_model` | runs the production trim over every code of 16 seeded model pixels (outside CI) |
| `make datasheet` | remakes the datasheet's plots in `doc/images/` from their own runs (outside CI) |

A single bench at one corner runs with, for example,
`signoff sim signoff/hoypix.toml window --corner tt`.

The configurations are `signoff/hoypix.toml` (every row of the specification, with the
drawn leaves extracted and the rest on schematics, the model, the logic and the production
trim), `signoff/hoypix_core.toml` (DRC, LVS and one row on each drawn leaf alone) and
`signoff/hoypix_schematic.toml` (the window bench on the schematics of every block). The
datasheet in `doc/datasheet.rst` describes the channel for its users.

## Ports

| port | direction | description |
|---|---|---|
| in | analog in | sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage |
| tp | analog in | test pulse, a step of V on Ctp (nominally 9 fF) injects about Ctp V; not calibrated against the sensor's charge, so calibrate energy with photons |
| vthl, vthh | analog in | absolute threshold voltages, above VBL |
| tl0..tl3, th0..th3 | digital in | trim code of each comparator, 8 is mid-range |
| comp_lo, comp_hi | digital out | comparator outputs on vdd, to the logic's buffers |
| clk | digital in | 12.5 MHz periphery clock, not used by the logic |
| rst_n | digital in | active-low reset of counters and flags |
| gate[1:0] | digital in | gate of each counter, sampled at the photon's leading edge |
| count0[11:0], count1[11:0] | digital out | saturating photon counts |
| vdd | supply | analog rail, 1.62 to 1.98 V |
| vddd | supply | logic rail, same range |
| vss | supply | ground |

## Results

The extracted figures come from one run of `bash .ci/run` on a fresh clone of commit
f456a60 with an empty HOME (`make test`: the unit tests, then `signoff run` on the three
configurations side by side; 39.5 minutes of wall time on 8 cores and 224.8 CPU-minutes),
which is over the 30-minute aim by 9.5 minutes and over the budget of about 200
CPU-minutes. A fresh-clone run of 148f99f gave the same figures in 37.6 minutes and 217.0
CPU-minutes, and one of 7615d1a, with the earlier model, took 34.5 minutes and 191.9
CPU-minutes on the same day (33.4 minutes and 187.4 CPU-minutes on 6d16f99 before). On an
idle machine the model bench now takes about 100 CPU-seconds a corner against 52 before
(the threshold calibration, the follower's ac runs and the comparator's input sweep), and
the input sweep adds about 12 CPU-seconds to each run of the model rate and spectrum
benches. An earlier fresh-clone run on 446c9c9, with a slow baseline holder that was then
withdrawn, ended in SIGNOFF FAIL and took 48.0 minutes and 260 CPU-minutes
(doc/failures.rst). The schematic figures come from `signoff sim signoff/hoypix.toml BENCH ...
--schematic` on commit a34ee63, run once outside CI before the model, the logic's gate
netlist and the chain transients' step control (Gear with trtol=0.1 and steps up to
20 ns), so the schematic window and power figures are from the earlier benches. Corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 85 C, resistors and capacitors low). Where a row runs at two leakages or
supplies, both figures are given, 10 nA (or 1.62 V) first. "none" is a run that gave no
figure: the gain bench's operating point failed at ss_cold on the schematic. Model rows
come from the behavioural model fitted at each corner to the drawn blocks alone, and the
logic rows from the RTL, the model and the routed gate netlist.

In the run on f456a60 the channel's and the core's configurations ended in SIGNOFF OPEN
(every failing row on `signoff/pending`, all four planted faults caught), and the
schematic configuration in SIGNOFF PASS. The core's comparator rows are missed by the
drawn comparator, which is the first cut's.

| row | limit | schematic tt | ss_cold | ff_hot | extracted tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| window_typical | 0 | 0, 0 |  |  | 2, 0 |  |  |
| window | 0 | 0, 0 | 4, 2 | 0, 0 | 2, 0 | 6, 4 | 2, 0 |
| two_hits | 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 | 2, 2 |
| enc, e | 200 | 183 | 173 | 193 | 192 | 184 | 198 |
| threshold_drift, e | 150 | 375 | 308 | 358 | 543 | 464 | 940 |
| threshold_spread after trim, upper and lower (signoff sim trim on e43e160), e rms | 50 | not run | | | 93.1, 93.8 | | |
| threshold_spread before trim, upper and lower (the same run), e rms | printed | not run | | | 472, 511 | | |
| power (analog and logic), uW | 80 | 78.8 (no logic) |  |  | 81.3 |  |  |
| power_logic (logic on vddd, counting 1 Mcps), uW | 4 | | | | 1.10 | | |
| power_analog, uW | 65 | 78.8 |  |  | 79.7 |  |  |
| model_agreement, % | 5 | | | | 2.5 | 2.0 | 2.1 |
| model_gain (model, 6 ke), uV/e | 15 min | | | | 18.3 | 16.6 | 19.8 |
| model_peaking_time (model, printed), ns | 50 | | | | 51.7 | 58.9 | 46.1 |
| dead_time (model, stretch), ns | 150 | | | | 130.3 | 158.4 | 98.8 |
| energy_resolution (model, stretch), keV FWHM | 1.5 | | | | 1.64 | 1.32 | 1.38 |
| logic_bench, failures | 0 | 0 | | | | | |
| logic_reset, unknown outputs | 0 | 0 | | | | | |
| logic_routed, violations | 0 | 0 | | | | | |
| logic_slack, ns | 0 min | 0.00 | | | | | |
| production_trim_lower, upper (signoff sim on 756cd58), e | -50 to 50 | | | | 37.1, 77.3 | | |
| csa_stability, deg | 60 min | 69.3 | 69.1 | 65.6 | 63.4 | 63.1 | 60.3 |
| loop_stability, deg | 60 min | 86.0 | 90.2 | 82.6 | 69.6 | 73.8 | 66.8 |
| startup (later of the core and bandgap legs, in the channel; signoff sim on 756cd58), us | 20 | | | | 13.0 | 16.1 | 11.7 |
| window_leakage | 0 | 0, 0 | 4, 2 | 0, 0 | 2, 0 | 6, 2 | 4, 0 |
| noise_hits_lost | 0 | 0 |  |  | 0 |  |  |
| noise_hits_doubled | 0 | 0 |  |  | 0 |  |  |
| powerup_count | 1 | 2 | 0 | 1 | 1 | 0 | 1 |
| peaking_time, ns | 50 | 39.7 | 45.9 | 34.9 | 50.1 | 56.9 | 44.6 |
| window_supply | 0 | 0, 0 |  |  | 2, 0 |  |  |
| leakage_shot_noise | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| csa_stability_hit, deg | 60 min | 30.6 | 25.7 | 27.7 | 31.6 | 23.3 | 31.5 |
| csa_open_loop_gain, dB | 66 min | 69.3 | 66.2 | 67.3 | 69.4 | 66.3 | 67.3 |
| gain_leakage (extracted: signoff sim on 756cd58), % | -1 to 1 | -0.64 | none | 0.73 | -1.48 | -2.89 | -0.46 |
| shaper_gain, uV/e | 15 min | 22.4 | none | 24.2 | 19.4 | 17.5 | 21.0 |
| csa_alone (drawn amplifier alone), deg | 60 min | | | | 69.3 | 68.3 | 69.9 |
| shaper_alone (drawn shaper alone), deg | 60 min | | | | 72.1 | 84.3 | 62.7 |
| comparator_alone (drawn comparator alone), wrong decisions | 0 | | | | 0 | 0 | 0 |
| comparator_overdrive_lower (drawn comparator alone), mV | 3 | | | | 12.7 | 14.6 | 11.8 |
| comparator_overdrive_upper (drawn comparator alone), mV | 5 | | | | 85.2 | 106.4 | 71.2 |
| comparator_overdrive_drift (drawn comparator alone), mV | 0.5 | | | | 4.07 | 5.06 | 3.32 |
| trim_step_lower, upper, e | 100 | | | | 137.9, 155.2 | | |
| comparator_crosstalk, e | -20 to 20 | | | | 449.2 | | |
| window_schematic | 0 | 0, 0 | | | | | |

The logic rows run once, with no corner: the reset test in Icarus, the self-checking
bench on the RTL with the model at its tt fit, and the stock OpenROAD flow on
sky130_fd_sc_hd with its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views and a
5 % derate. Each counter counts at the falling edge of comp_lo through its own clock gate,
and no free-running clock reaches the logic. clk stays a port, and every bench drives it
at 12.5 MHz. In the run on 6d16f99 the logic draws 1.10 uW and the channel 81.3 uW while
counting 1 Mcps at tt, against 12.7 and 92.9 uW with the earlier 50 MHz logic. The analog
blocks alone draw 79.7 uW, which is itself over the plan's 65 uW. The flow's worst slack
is 0.00 ns, because the decision latches borrow about 1.5 ns of comp_lo's high phase (the
worst hold slack is 0.118 ns, from `signoff sim signoff/hoypix.toml logic_flow` on
ed4c470).

The model is a Verilog-A description of the amplifier (charge on Cf with its rise, input
and Mf poles), the pole-zero network and shaper up to the output follower's gate (three
poles and the network's zero), the output follower (a weak-inversion follower into the
output node), the baseline holder (a saturating transconductor into a held level) and two
comparators with a smooth edge, a propagation delay, the input pair's capacitance around
the trip and, on the lower one, hysteresis. The comparators' inputs load the 0.3 to
0.7 uA follower, and a 2 ke pulse loses about 6 % of its peak to them at the window's
thresholds, so the model carries that load. `hoypix/model.py` fits its parameters at each
corner to the amplifier, the shaper and the comparators alone on the extracted core,
then runs the model and the transistor channel on the same 2, 6 and 12 ke hits, with the
comparators of both at the thresholds that the window bench's calibration gives. The
production trim on 16 seeded model pixels over every code (`make production_trim_model`
on commit b34f5a4) trimmed the lower and upper thresholds to 32.5 and 39.6 e rms, with 1
and 3 pixels out of the trim's reach and one pixel not trimmed, whose lower threshold lies
below the baseline at every code.

Rows that miss are listed in `signoff/pending` with their best figures, and
`doc/failures.rst` records the attempts on each. The datasheet is `doc/datasheet.rst`.

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE cell a file: `csa`, `shaper`, `baseline`, `comparator`, `bias`, the analog top `hoypix_afe` and the estimated wire loads of the drawn leaves |
| `layout/` | the Magic Tcl script that draws the core |
| `rtl/` | the window and gating logic |
| `flow/` | the logic's run through the stock OpenROAD flow, its constraints and its report script |
| `model/` | the Verilog-A model of the channel and its SPICE wrapper |
| `benches/` | ngspice decks, the sensor model, the logic's co-simulation wrapper and its reset testbench |
| `hoypix/` | command benches (window, trim, drift, power-up, seeded noise, model, rate, spectrum, logic), the production trim procedure, the model fits, the plots and their measurements |
| `tests/` | unit tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `doc/` | the datasheet, the design review table, the design failures, the crossing runs and the plots and layout pictures (`doc/images/`, made by `make datasheet` and `make images`) |
