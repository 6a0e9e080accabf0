* baseline holder
.subckt baseline shp vbl sin ib vdd vss

* tail bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=8 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 0.2 uA reference
XMt1 tail ib t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 20 nA tail as a 1/10 stack
XMt2 t1 ib t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt3 t2 ib t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt4 t3 ib t4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
XMt5 t4 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack

* transconductor, saturates a few tens of mV from balance
XMa vc shp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail above 0.2 V at 0.65 V in
XMb nd vbl tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Ma
XMpa vc nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
XMpb nd nd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode

* holding capacitor, to vdd so the source current ignores supply steps
XMch1 vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.5 pF gate capacitor
XMch2 vdd vc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 0.5 pF gate capacitor

* current into the shaper input
XRdeg vdd hs vss sky130_fd_pr__res_high_po w=0.35 l=99.4 $ 100 kohm degeneration lowers the loop gain and the pulse step
XMh sin vc hs vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources N Ileak plus the Rs current
.ends baseline
