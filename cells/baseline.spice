* baseline holder
.subckt baseline shp vref sin ib rst_n vdd vss

* reset levels on vdd
XIp rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so a vddd below vdd leaks little through it
XIn rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter pull-down
XJp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second inverter, low while rst_n is low
XJn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-down

* reference filter
* The switch tracks VBL during reset. While counting, VBL reaches the pair through
* the resistor, and the capacitor takes what is left of the pair's kick.
XSf vbl rst vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorts the filter during reset
XRf vref vbl vss sky130_fd_pr__res_high_po w=0.35 l=199.4 $ 200 kohm
XCf vbl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF to vss

* tail bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.15 uA reference
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy into the pmos diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ten units of the tail's own width, so the ratio below holds in weak inversion
XMt1 t1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.5 nA counting tail, a 1/320 stack, sets the slow holder
XMt2 t2 pb t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt3 t3 pb t2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt4 t4 pb t3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt5 t5 pb t4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt6 t6 pb t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt7 t7 pb t6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt8 tail pb t7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack

* reset tail
* The 0.15 uA tail runs only while rst_n is low, so the baseline settles within the reset.
XMf ftail pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ copy of XMb2
XSt tail rstb ftail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* transconductor, saturates a few tens of mV from balance
* A PMOS pair keeps its common source on the VBL side during a hit, because the shaper
* side turns off. An NMOS pair's source followed the pulse, charged its own node from vc
* and kicked VBL.
XMa na shp tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the tail source headroom at 1.62 V
XMb nb vbl tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Ma
XNa na na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
XNb nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode
XNc kc na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Ma's current into the pmos mirror
* The cascodes take their gates from vref. On the filtered vbl they held ngspice's
* time step near 56 ps after a hit at 10 nA, and a 430 ns transient took hours.
XKc pc vref kc vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode on the unfiltered VBL, holds XNc near the diode's drain level
XPc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror diode
XPo vc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sources Ma's current into vc
XNo ko nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks Mb's current from vc
XKo vc vref ko vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode, as XKc

* holding capacitor, to vdd so the source current ignores supply steps
XMch1 vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.5 pF gate capacitor
XMch2 vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.5 pF gate capacitor

* current into the shaper input
XRdeg vdd hs vss sky130_fd_pr__res_high_po w=0.35 l=399.4 $ 400 kohm degeneration lowers the loop gain, its noise and the wind per hit
XMh sin vc hs vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources N Ileak plus the Rs current
.ends baseline
