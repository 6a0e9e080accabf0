* sensor model
.subckt sensor det pad hv vss ileak=10n

* diode capacitance
Csen det vss 200f

* leakage with shot noise
* The leakage device runs in weak inversion, where its channel noise is 2qI. Its gate
* comes from a replica through a 1 s filter, so the replica adds no noise of its own.
Iref ref vss {ileak}
XMref ref ref hv hv sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Rflt ref gate 1meg
Cflt gate hv 1u
XMleak det gate hv hv sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bump
Rbump det pad 2
Cbump pad vss 10f
.ends sensor
