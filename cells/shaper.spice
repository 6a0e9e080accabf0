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
XMcpz1 sin vfb pz1 pz1 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpz2 sin vfb pz2 pz2 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMcpz3 sin vfb pz3 pz3 sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA into the PMOS diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt at low overdrive for output swing at ss and -40 C
XMb3 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA for the cascode gate
XMb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves the folding sources about 0.2 V

* input pair, sin on the output side
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 uA tail
XMa folda vshin tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion for gm per current
XMb foldb sin tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to Ma

* folded cascode
XMp1 folda pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 4 uA, more than the whole tail so a large step never starves the branch
XMp2 foldb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 4 uA
XMc1 na vcp folda vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMc2 amp vcp foldb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low overdrive keeps 12.5 ke linear at 1.62 V
XMn1 na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, small gate keeps its pole high
XMn2 amp na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Mn1

* feedback
* Rs is 1.2 mm of poly, so it is split into eight segments and the kit's end capacitance
* of each one spreads its body capacitance along the line.
XCs sin fb sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92 $ 8.6 fF, 15 uV/e at the comparators

XRs1 sin rs1 vss sky130_fd_pr__res_high_po w=0.35 l=150.2 $ 150 kohm segment, Rs 1.2 Mohm, the bias resistor type
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=150.2
XRs8 rs7 fb vss sky130_fd_pr__res_high_po w=0.35 l=150.2

* third pole
XRo amp shp vss sky130_fd_pr__res_high_po w=0.35 l=250.4 $ 250 kohm
XCo shp vss sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39 $ 25 fF, with the comparator gates near 16 ns

* wire loads
Cwsin sin vss 5f $ routing
Cwshp shp vss 10f $ routing to both comparators and the holder
.ends shaper
