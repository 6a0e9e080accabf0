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
through a replica of it. The lower comparator has about 500 e of hysteresis on its falling
trip, so that noise near a slow peak neither loses nor doubles a count.

## Running it

You need ngspice 45 with Verilator (ngspice's `vlnggen`), Magic and KLayout, the sky130A
kit under `$PDK_ROOT`, Python 3 with pytest, and the sign-off command `signoff`, which is
installed on the project's machines and judges every figure. Only a run whose last line
reads `SIGNOFF PASS` is signed off. While rows are still open the last line reads
`SIGNOFF OPEN`, and `signoff/pending` lists every open row with its reason.

| command | what it does |
|---|---|
| `make layout` | draws the amplifier, shaper and comparator into `build/gds/` |
| `make typical` | builds the logic and runs the window, two-hit and power benches at typical |
| `make test` | builds the logic and the layout, runs the unit tests of the bench code, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (outside CI) |

A single bench at one corner runs with, for example,
`signoff sim signoff/hoypix.toml window --corner tt`.

The configurations are `signoff/hoypix.toml` (every row of the specification, with the
drawn leaves extracted and the rest on schematics), `signoff/hoypix_core.toml` (DRC, LVS
and one row on each drawn leaf alone) and `signoff/hoypix_schematic.toml` (the window
bench on the schematics of every block).

## Ports

| port | direction | description |
|---|---|---|
| in | analog in | sensor node, holes in, 200 fF sensor, 10 to 20 nA leakage |
| tp | analog in | test pulse, a step of V on Ctp injects Ctp V |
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

RESULTS_TABLE

## Repository

| folder | contents |
|---|---|
| `cells/` | one SPICE cell a file: `csa`, `shaper`, `baseline`, `comparator`, `bias`, the analog top `hoypix_afe` and the estimated wire loads of the drawn leaves |
| `layout/` | the Magic Tcl script that draws the core |
| `rtl/` | the window and gating logic |
| `benches/` | ngspice decks, the sensor model and the logic's co-simulation wrapper |
| `hoypix/` | command benches (window, trim, drift, power-up, seeded noise) and their measurements |
| `tests/` | unit tests of the measurements, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `crossings/` | the configuration of the crossing corners, run by `make crossings` |
| `doc/` | the design review table, the design failures, the crossing runs and the layout pictures |
