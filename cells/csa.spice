* charge amplifier
.subckt csa in core fg out tp vfb ib vdd vss

* reference and sink gate filter
* Every NMOS current source runs at the same density and drops 0.25 V on its own
* degeneration resistor, so the ratios follow the widths and the sink noise stays low.
XMb0 ib ib sb0 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference
XRb0 sb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, 0.25 V
XRfl ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=199.5 $ 200 kohm
XCfl vss ibf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF, corner near 470 kHz

* cascode and load bias
XMb1 pbc ibf sb1 vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS diode and XRpc
XRb1 sb1 vss vss sky130_fd_pr__res_high_po w=0.35 l=250 $ matches XRb0
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt near weak inversion
XRpc pb pbc vss sky130_fd_pr__res_high_po w=0.35 l=150 $ 150 kohm, the load cascode gate sits 0.15 V below pb
XMb3 vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.5 uA
XMb4 vcn vcn vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes hold the fold node near 0.7 V
XMb5 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer, lifts the fold node so the sink keeps its headroom at ff
XCvcn vss vcn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF, the short input device turns cascode gate noise into drain current

* input device and folding sink
XM1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=46 ps=52 $ single input device, 11 uA, lvt keeps the input 0.4 V above the output at ss
XMsink fold ibf ssink vss sky130_fd_pr__nfet_01v8 w=14 l=8 nf=2 ad=2.03 as=4.06 pd=15.5 ps=31 $ 14 uA
XRsink ssink vss vss sky130_fd_pr__res_high_po w=0.35 l=18.3 $ 19 kohm, sink noise current near 4kT/R, about a seventh of the input device's
XMcas core vcn fold vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ folding cascode, 2.5 uA, long enough to lift the short input device's output resistance
XMload lc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA
XMloadc core pbc lc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ load cascode, wide so its drain keeps 0.25 V of the headroom at ss

* dominant pole
XCc core vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 $ 118 fF, loop crossover near 17 MHz, well below the follower pole

* follower inside the loop
* One follower drives Cf and Mf as well as the PZC network, so Mf and its copies see
* the same source voltage at every instant, also on the exponential part of a large hit.
XMso vdd fg out vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ weak inversion for the most gm per current
XMsob out ibf ssob vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 6 uA, the output node carries about 0.35 pF
XRsob ssob vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 27 kohm

* feedback
XCf in out sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF, 48 mV at 12 ke
XMf fx vfb out out sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ 22 um2 in deep n-well, body on source, 2 um keeps the channel transit near 2 ns

* Mf cascode
* The input sits anywhere from 1.0 to 1.8 V over the corners. The cascode holds the Mf
* drain about 0.1 V above the output, as the Mpz cascodes do, so output conductance
* never unbalances the pole-zero ratio.
XMcf in vfb fx fx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, so the gate on vfb leaves Mf in saturation; own deep n-well, no wider because its channel noise reaches the input above gm/C of fx

* test pulse
XCtp tp in sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF nominal, the smallest unit the kit generator draws; a 0.21 V step injects about 12 ke, not calibrated against the sensor's charge

.ends csa
