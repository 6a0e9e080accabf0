* charge amplifier
.subckt csa in core fg out tp vfb ib vdd vss

* bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 1 uA reference, deep in strong inversion so the sink has low gm
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 1 uA into the PMOS bias diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS reference for the output load, lvt and low overdrive leave the core 0.3 V of headroom at ss
XMb3 vcn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA into the cascode bias diodes
XMb4 vcn vcn vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes hold the fold node near 0.7 V
XMb5 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower diode

* sink gate filter
* The sink mirrors the reference 15 times, so its gate is filtered to keep the bias
* noise out of the amplifier's band.
XRfl ib ibf vss sky130_fd_pr__res_high_po w=0.35 l=199.5 $ 200 kohm
XCfl vss ibf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF, corner near 470 kHz

* input device and folding sink
XM1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=46 ps=52 $ single input device, 13 uA, lvt keeps the input 0.35 V above the output at ss
XMsink fold ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=2 ad=0.87 as=1.74 pd=7.7 ps=15.4 $ 14 uA at 0.35 V overdrive, gm near 0.4 of M1's
XMcas core vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folding cascode, 2 uA
XMload core pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA, 1.9 uA of it into Rl
XRl core vss vss sky130_fd_pr__res_high_po w=0.35 l=601.2 $ 600 kohm sets the dominant pole above the Mf zero, so the loop is a single integrator and recovers from large hits without ringing

* follower inside the loop
* One follower drives Cf and Mf as well as the PZC network, so Mf and its copies see
* the same source voltage at every instant, also on the exponential part of a large hit.
XMso vdd fg out vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.3 ps=22.9 $ 5 uA, weak inversion for the most gm into 0.6 pF
XMsob out ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ 5 uA
Cwout out vss 10f $ routing to the PZC network

* feedback
XCf in out sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF, 42 uV/e at the shaper with N = 10 and Cs = Cf
XMf1 in vfb mf1 out sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf, 0.42 x 16 um in deep n-well, body on its source, two segments keep its delay short
XMf2 mf1 vfb out out sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf, source end

* test pulse
XCtp tp in sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF, 12 ke from a 0.38 V step

* wire loads
Cwin in vss 5f $ input routing to the bump
.ends csa
