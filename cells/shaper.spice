* shaper with pole-zero network
.subckt shaper cin sin amp fb shp vfb vshin ib vdd vss

* pole-zero capacitor, three copies of Cf
XCpz1 cin sin sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF unit equal to Cf, N = 3
XCpz2 cin sin sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
XCpz3 cin sin sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* pole-zero transistor, three Mf copies, bodies on cin
XMpz1 pz1 vfb cin cin sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ same gate and source as Mf
XMpz2 pz2 vfb cin cin sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMpz3 pz3 vfb cin cin sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58

* Mpz cascodes, copies of the Mf cascode
XMcpz1 sin vfb pz1 pz1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcpz2 sin vfb pz2 pz2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcpz3 sin vfb pz3 pz3 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference

* amplifier, sin on the output side
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 7 uA, the whole supply current of the amplifier goes into gm
XMa na vshin tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short, so its gate adds little to the input node
XMb amp sin tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to Ma
XMpa na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, low overdrive so a 15 ke pulse still fits under 1.62 V
XMpb amp na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches Mpa

* feedback
* Rs is 1.6 mm of poly, so it is split into eight segments and the kit's end capacitance
* of each one spreads its body capacitance along the line.
XCs sin fb sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ 11 fF, raises the loop feedback factor while the gain stays near 20 uV/e

XRs1 sin rs1 vss sky130_fd_pr__res_high_po w=0.35 l=200.2 $ 200 kohm segment, Rs 1.6 Mohm, the bias resistor type
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=200.2
XRs8 rs7 fb vss sky130_fd_pr__res_high_po w=0.35 l=200.2

* output follower
* The follower isolates the comparator inputs from the amplifier and drops the output
* from the level of sin to VBL, so Rs carries almost no standing current. Its own 1/gm
* against the comparator inputs is the third pole of the pulse.
XMfo vdd amp shp shp sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ in deep n-well, body on source, wide so the amplifier output sits low
XMfs shp ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA

.ends shaper
