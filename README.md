# hoypix

hoypix is one pixel channel of a hybrid photon-counting X-ray detector on SKY130. A
bump-bonded silicon diode delivers holes to a charge amplifier, a C-RC shaper forms the
pulse, and two trimmed comparators compare its peak with a lower and an upper threshold
(about 1.4 and 12 ke). Window and gating logic counts a photon in each of two 12-bit
counters whose gate was open at the photon's leading edge, and only when the peak lay
inside the window.

The analog blocks are hand-written SPICE on the sky130A kit. The logic is synthesisable
SystemVerilog and runs inside the channel's ngspice benches through d_cosim and
Verilator.

```
 tp ─┤Ctp├─┐      Cf, Mf                  Cpz = 10 Cf, Mpz = 10 Mf       Cs, Rs
            │   ┌─────────┐               ┌─────────┐               ┌─────────┐
 in ────────●───┤   CSA   ├── follower ───┤   PZC   ├───────●───────┤ shaper  ├──● shp
 (sensor)       └─────────┘    cout       └─────────┘       │ sin   └─────────┘  │
                                                            └── baseline holder ─┤
                      vthl, trim_lo[3:0] ──► comparator lo ◄────────────────────┤
                      vthh, trim_hi[3:0] ──► comparator hi ◄────────────────────┘
                                                 │ comp_lo, comp_hi (vdd)
                                     sky130_fd_sc_hd buffers on vddd
                                                 │
                      clk, rst_n, gate[1:0] ──► window and gating logic ──► count0, count1
```

The bias cell feeds every block with currents from a constant-gm reference, and sets
VBL (the shaper baseline, 0.65 V), the shaper input level and the gate of the feedback
transistor Mf through a replica of Mf.

## Running it

You need ngspice 45 with Verilator (ngspice's `vlnggen`), the sky130A kit under
`$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which is installed
on the project's machines and judges every figure. Only a run whose last line reads
`SIGNOFF PASS` is signed off. While rows are still open the last line reads
`SIGNOFF OPEN`, and `signoff/pending` lists every open row with its reason.

| command | what it does |
|---|---|
| `make typical` | builds the logic and runs the window, two-hit and power benches at typical, printing their figures |
| `make test` | builds the logic, runs the unit tests of the bench code, then `signoff run signoff/hoypix.toml` at every corner, and prints `signoff/pending` |

A single bench at one corner runs with, for example,
`signoff sim signoff/hoypix.toml window --corner tt`.

## Ports

| port | direction | description |
|---|---|---|
| in | analog in | sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage |
| tp | analog in | test pulse, a step of V on Ctp (5 fF) injects Ctp V |
| vthl, vthh | analog in | absolute threshold voltages, above VBL |
| tl0..tl3, th0..th3 | digital in | trim code of each comparator, 8 is mid-range |
| comp_lo, comp_hi | digital out | comparator outputs on vdd, to the logic's buffers |
| clk | digital in | 50 MHz logic clock |
| rst_n | digital in | active-low reset of counters and flags |
| gate[1:0] | digital in | gate of each counter, sampled at the photon's leading edge |
| count0[11:0], count1[11:0] | digital out | saturating photon counts |
| vdd | supply | analog rail, 1.62 to 1.98 V |
| vddd | supply | logic rail, same range |
| vss | supply | ground |

## Results

Figures from `bash .ci/run` on a fresh clone of commit aaf0ab8 (commit 7fe42d1 reran it with the same figures), which runs
`signoff run signoff/hoypix.toml` on the schematic (no layout is extracted yet). Corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C). The last
line of that run reads SIGNOFF OPEN.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| window_typical, wrong counts at 10 and 20 nA | 0 | 0, 0 | | | met |
| window, wrong counts at 10 and 20 nA | 0 | 0, 0 | 2, 0 | 6, 6 | open |
| window_supply, wrong counts at 1.62 and 1.98 V | 0 | 0, 0 | | | met |
| two_hits, hits counted at 10 and 20 nA | 2 | 2, 2 | 2, 2 | 2, 2 | met |
| enc at 20 nA, e rms | 200 | 198 | 188 | 214 | open |
| peaking_time, ns | 50 | 49.1 | 61.3 | 41.5 | open |
| leakage_shot_noise, share of 2qI | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | met |
| threshold_spread after trim, e rms of 30 samples | 50 | 415 | | | open |
| threshold_spread_untrimmed, e rms of 30 samples | printed | 1139 | | | printed |
| threshold_drift, e | 150 | 879 | 508 | 1231 | open |
| power, uW | 80 | 77.4 | | | met |
| csa_stability, degrees | 60 | 102.3 | 97.1 | 87.6 | met |
| loop_stability (holder, shaper), degrees | 60 | 83.1, 47.4 | 86.0, 49.3 | 83.8, 45.6 | open |
| startup of the bias cell, us | 20 | 14.5 | 18.4 | 13.0 | met |
| powerup_count, hits counted | 1 | 1 | 1 | 1 | met |

The model, the logic's own bench, reset test and flow, and the layout are not built
yet. Every open row and part is listed in `signoff/pending`, and `doc/failures.rst`
records the attempts made on each missed row.

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE cell a file: `csa`, `shaper`, `baseline`, `comparator`, `bias`, and the analog top `hoypix_afe` |
| `rtl/` | the window and gating logic |
| `benches/` | ngspice decks, the sensor model and the logic's co-simulation wrapper |
| `hoypix/` | command benches (window, trim, drift, power-up) and their measurements |
| `tests/` | unit tests of the measurements, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table and the design failures met so far |
