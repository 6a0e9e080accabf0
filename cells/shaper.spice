* shaper with pole-zero network
.subckt shaper cin sin shp fb vfb vshin ib vdd vss

* pole-zero capacitor, ten copies of Cf
XCpz1 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit equal to Cf, N = 10
XCpz2 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz3 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz4 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz5 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz6 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz7 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz8 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz9 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit
XCpz10 cin sin sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ unit

* pole-zero transistor, ten Mf units, bodies on cin
XMpz1_1 sin vfb pz1 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Mf unit copy, same gate and source as Mf
XMpz1_2 pz1 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz2_1 sin vfb pz2 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz2_2 pz2 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz3_1 sin vfb pz3 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz3_2 pz3 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz4_1 sin vfb pz4 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz4_2 pz4 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz5_1 sin vfb pz5 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz5_2 pz5 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz6_1 sin vfb pz6 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz6_2 pz6 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz7_1 sin vfb pz7 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz7_2 pz7 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz8_1 sin vfb pz8 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz8_2 pz8 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz9_1 sin vfb pz9 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz9_2 pz9 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end
XMpz10_1 sin vfb pz10 cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ unit
XMpz10_2 pz10 vfb cin cin sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ source end

* bias
XMb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA reference
XMb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA into the PMOS diode
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PMOS reference, lvt at low overdrive for output swing at ss and -40 C
XMb3 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.5 uA for the cascode gate
XMb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaves the folding sources about 0.2 V

* input pair, sin on the output side
XMtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail
XMa folda vshin tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ weak inversion for gm per current
XMb foldb sin tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matched to Ma

* folded cascode
XMp1 folda pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 2.5 uA, more than the whole tail so a large step never starves the branch
XMp2 foldb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 2.5 uA, sources 1.5 uA net on a large pulse
XMc1 na vcp folda vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMc2 shp vcp foldb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, low overdrive keeps 12.5 ke linear at 1.62 V
XMn1 na na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, small gate keeps its pole above 60 MHz
XMn2 shp na vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Mn1

* feedback
XCs sin fb sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15 fF, 42 uV/e at the comparators
XRs sin fb vss sky130_fd_pr__res_high_po w=0.35 l=751.7 $ 750 kohm, Rs Cs near 11 ns against the slower amplifier pole, the bias resistor type

* wire loads
Cwsin sin vss 5f $ routing
Cwshp shp vss 10f $ routing to both comparators and the holder
.ends shaper
