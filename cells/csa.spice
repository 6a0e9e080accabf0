* charge amplifier
.subckt csa in core fg out tp vfb ib vdd vss

* bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference, strong inversion for a quiet mirror
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS bias diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS reference for the output load
XMb3 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA into the cascode bias diodes
XMb4 vcn vcn vcm vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two diodes hold the fold node near 0.7 V
XMb5 vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower diode

* input device and folding sink
XM1 fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=46 ps=52 $ single input device, 13 uA, lvt keeps the input 0.35 V above the output at ss
XMsink fold ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 nf=2 ad=1.74 as=3.48 pd=14 ps=28 $ 15 uA, long channel keeps its gm near half of M1's
XMcas core vcn fold vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ folding cascode, 2 uA
XMload core pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA load, long channel for over 66 dB

* follower inside the loop, loaded by Cf and Mf alone
XMsf vdd fg fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4 $ 4 uA, its pole near 100 MHz stays far above the loop crossover
XMsfb fb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA

* matched follower outside the loop, drives the PZC network
XMso vdd fg out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4 $ copy of Msf, same gate-source voltage, so Mpz sees the gate-source voltage of Mf
XMsob out ib vss vss sky130_fd_pr__nfet_01v8 w=4.15 l=8 ad=1.2 as=1.2 pd=8.88 ps=8.88 $ 4.15 uA, the extra 0.15 uA carries the nominal N Ileak of Mpz less that of Mf
Cwout out vss 10f $ routing to the PZC network

* feedback
XCf in fb sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF, 42 uV/e at the shaper with N = 10 and Cs = Cf
XMf1 in vfb mf1 fb sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf, 0.42 x 16 um in deep n-well, body on its source, two segments keep its delay short
XMf2 mf1 vfb fb fb sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf, source end

* test pulse
XCtp tp in sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5 fF, 12 ke from a 0.38 V step

* wire loads
Cwin in vss 5f $ input routing to the bump
.ends csa
