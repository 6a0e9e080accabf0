* channel bias cell
.subckt bias vbl vfb vshin ib_csa ib_shp ib_bl ib_clo ib_chi itr_lo itr_hi vdd vss

* core pmos mirror
xp4 p4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 uA per finger, lvt keeps vsg low at 1.62 V
xp4c vp vpc p4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate area so vpc settles fast at start-up
xp3 p3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xp4
xp3c vn vpc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xp4c

* core nmos pair and resistor
xn1 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion so gm tracks 1/R, l=2 trims the vbl bow
xn1c vn vnc n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode holds n1 near 0.3 V
xn2 n2 vn rs vss sky130_fd_pr__nfet_01v8 w=80 l=2 m=8 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ ratio 8 to xn1
xn2c vp vnc n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as xn1c, cancels drain bias of xn2
xr1 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=70.3 $ 71 kohm sets 1 uA

* cascode bias
xpn pn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 uA into the vnc stack
xpnc vnc vpc pn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same density as xp4c
xnnb vnc vnc vn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps vnc below vn plus vgs of xn1c
xnpb vpc vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 uA sink for vpc
xppb vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, leaves about 0.25 V across xp4

* start-up
* The trickle into vnc runs until sn rises, lifted by a copy of the core's own current (xsm),
* so the core's start no longer waits for the bandgap. vfb alone cannot end it, because at
* ff and 85 C vfb sits 1.2 V below vdd, so the trickle stayed on and moved vbl by 1 mV.
xs1 s0 vfb s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high vt
xs2 s1 vfb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong enough to start the core within the ramp at ss and -40 C
xs3 vnc sn s0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once sn is high
xcn sn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF holds sn low through the supply ramp
xsm sn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of a core finger, about 0.1 uA into xcn; no current once sn is high

* ptat outputs
xo1 o1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, copy of xp4
xo1c ib_csa vpc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, copy of xp4c
xo2 o2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, copy of xp4
xo2c ib_shp vpc o2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, copy of xp4c
xo3 o3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.2 uA, the holder needs only its 20 nA tail
xo3c ib_bl vpc o3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, one finger of xp4c
xo4 o4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 uA, two fingers of xp4
xo4c ib_clo vpc o4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, two fingers of xp4c
xo5 o5 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.4 uA, two fingers of xp4
xo5c ib_chi vpc o5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, two fingers of xp4c

* bandgap reference
* The loop holds bga and bgb equal, so each branch carries VBE/Rc plus ln(48)*UT/R1.
* The ratio is 48 rather than 24 because the amplifier offset reaches vbl in inverse
* proportion to ln(ratio), and 48 brought the vbl spread from 3.9 to 2.9 mV rms.
* Each mirror leg is four long devices in series, because vbl is a copy of that current
* times a resistor and a 1 % copy error is 6.5 mV.
xg1a xg1s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 um^2 at about 0.5 V of overdrive
xg1b xg1s2 vg xg1s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg1c xg1s3 vg xg1s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg1d bga vg xg1s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg2a xg2s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xg1
xg2b xg2s2 vg xg2s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg2c xg2s3 vg xg2s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg2d bgb vg xg2s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xq1 vss vss bga sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one emitter, about 0.1 uA
xq2a vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 48 emitters, one instance each so the area ratio holds
xq2b vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2c vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2d vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2e vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2f vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2g vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2h vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2i vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2j vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2k vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2l vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2m vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2n vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2o vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2p vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2q vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2r vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2s vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2t vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2u vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2v vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2w vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq2x vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3a vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3b vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3c vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3d vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3e vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3f vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3g vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3h vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3i vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3j vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3k vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3l vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3m vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3n vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3o vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3p vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3q vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3r vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3s vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3t vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3u vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3v vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3w vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xq3x vss vss bge sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xq2a
xrd bgb bge vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ R1, ln(48)*UT over about 0.1 uA, trimmed for the flattest vbl
xrca bga vss vss sky130_fd_pr__res_high_po w=0.35 l=6006 $ Rc, sets the CTAT share against R1
xrcb bgb vss vss sky130_fd_pr__res_high_po w=0.35 l=6006 $ matches xrca

* bandgap amplifier
xa0 at vn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.15 uA from the core, sets the crossover near 25 kHz
xa1 ax bgb at at sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um^2 for about 0.5 mV of offset, in deep n-well with the body on the tail so its gate load on bgb stays low
xa2 vgo bga at at sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xa1
xa3a xa3s1 ax vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four in series like the mirror legs, ax sits 10 to 80 mV above vg
xa3b xa3s2 ax xa3s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xa3c xa3s3 ax xa3s2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xa3d ax ax xa3s3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xa4a xa4s1 ax vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xa3
xa4b xa4s2 ax xa4s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xa4c xa4s3 ax xa4s2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xa4d vgo ax xa4s3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xcc vg vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF with the mirror gates sets the dominant pole
xtg1n vgo sg vg vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the output to vg in operation
xtg1p vgo sh vg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the gate

* bandgap start-up
* From the core's start to the end of a hold after su falls (sh high), a follower (xw*)
* holds vg at vgr, the gate voltage of a replica mirror leg (xg7*) that carries a copy of
* the branch current built as the branch builds it: VBE over a copy of Rc (xb*) plus a PTAT
* share from the core (xpn, xpv). Meanwhile the amplifier's output is tied to ax, and a
* short replica of its loads (xra*) holds ax near its level, so at the end of the hold the
* amplifier takes vg over with the branches, bga, bgb and ax already near their final values.
* The loop crosses over near 27 kHz, with a pole of its own on ax (four 1 x 20 um loads at
* 75 nA), so from a state far from its own it takes tens of us to settle.
* su is high while bga is below the threshold of xsb and holds the timer at its start, so
* the follower alone starts the bandgap from zero.
xsa su vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 nA from the core
xsb su bga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, pulls su down at the 0.5 V of bga at ff and 85 C

* hold timer: sh is high while sx, held at vdd while su is high and then discharged by a
* copy of the core, is above the inverter's threshold. sx falls rather than rises so that
* in the operating point a weak node settles where operation has it. Should bga fall below
* xsb's threshold at any time, su rises and the hold starts again.
xsu1 sun su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sun is su inverted
xsu2 sun su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xhs sx sun vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds sx at vdd while su is high
xhc sx vn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 11 to 25 nA: with xch the hold lasts 9.5, 15.5 and 6.1 us at tt, ss_cold and ff_hot, long enough for bga and bgb to settle with margin
xch sx vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF to vdd, so sx follows the supply ramp and the hold starts with it
xhf sx sg hq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ positive feedback: pulls sx down as sg rises, so sh and sg switch fast and xwu does not conduct with xwg long enough to kick the core through vp
xhq hq sun vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the feedback acts only while su is low, so a bandgap at zero (su high) lets xhs restart the hold and zero is no operating point; long: at 0.5 um gmin stepping failed in the drift bench at ff_hot and -40 C
xhi1 sg sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xhi2 sg sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xhg1 sh sg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sh is sg inverted
xhg2 sh sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
* The operating point starts with the timer as operation has it. Without this guess gmin
* stepping failed in several decks, which then fell back to a transient operating point;
* the bandgap at zero is no operating point (xhq), so the guess cannot hold it there.
.nodeset v(su)=0 v(sx)=0 v(sh)=0

* replica leg: two mirror legs side by side at twice the branch current, so the reference
* resistors are half as long
xg7a xg7s1 vgr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same length and density as xg1
xg7b xg7s2 vgr xg7s1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series
xg7c xg7s3 vgr xg7s2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series
xg7d g7d vgr xg7s3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series
xg7s g7d sh vgr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the replica as a diode during the hold; off, no current flows in any reference below

* reference: twice the branch current, drawn from vgr
* VBE over a copy of Rc, as in branch a: a diode lifts be by the follower's gate voltage
xbi bi0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one core finger, 0.2 uA
xbs bi sg bi0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, open in operation
xbz bi sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the follower off in operation, where bi would float near 0.4 V and pass 15 nA
xbd bi bi be vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xbf at the same current
xbqa vss vss be sky130_fd_pr__pnp_05v5_W3p40L3p40 $ two emitters at 0.1 uA each, the density of xq1
xbqb vss vss be sky130_fd_pr__pnp_05v5_W3p40L3p40 $ as xbqa
xbf bp bi bf vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, its source at VBE
xbr bf vss vss sky130_fd_pr__res_high_po w=0.35 l=3003 $ half of Rc, for twice its current
xbp1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror, because the follower's source sits above vgr at ss_cold
xbu bp sh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off in operation, where bp would float
xbp2 bm bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbp1
xbn1 bm bm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror into vgr
xbn2 vgr bm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbn1
* PTAT share: the core's current rises more steeply with temperature and process than
* ln(48) UT/R1, and vn over a resistor is nearly flat, so a mix of the two follows the
* branch's PTAT part; the split puts vg within 2 % of its final current at every corner
xpn vgr vn vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=2 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ about 50 nA, a copy of xn1
xpv vgr vnc pv vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=1 ad=1.6 as=1.6 pd=11.58 ps=11.58 $ the density of xnnb, so its source sits at vn
xpr pv vss vss sky130_fd_pr__res_high_po w=0.35 l=3455 $ about 0.14 uA

* follower: holds vg at vgr; its 4 to 7 uA tail slews vg at 0.7 to 1.2 V/us
xwg wg sg vp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the tail's gate on vp during the hold
xwu wg sh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail off in operation; long, because sh falls before sg rises and both switches conduct for a moment
xwt wt wg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten core fingers at half length
xwz wt sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the pair's sources low in operation, where they would float
xw1 w1 vgr wt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos pair, vg sits 0.6 to 1 V below vdd
xw2 wo vg wt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xw1
xw3 w1 w1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xw4 wo w1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xw3
xws wo sh vg vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output switch, standard threshold so that little leaks from vg in operation
xwy wo sg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds wo low in operation

* amplifier during the hold: output on ax, and a short replica of the loads on ax
xtg2n vgo sh ax vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both loads as diodes share the tail
xtg2p vgo sg ax vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos half of the gate
xra1 xra1s axr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times shorter than xa3 at four times its current, so ax settles within the hold
xra2 xra2s axr xra1s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xra3 xra3s axr xra2s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series
xra4 axr axr xra3s vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series, diode
xrax axr sh ax vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the replica's gates leave ax after the hold
xras axr sh rs0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xraz axr sh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the replica off in operation, where axr would float
xrs rs0 vn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.3 uA, twice xa0

* vbl and vr
* vr takes the 0.1 uA of xsh on a resistor of its own, because that small copy
* would move vbl by about 10 mV.
xg3a xg3s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA, matches xg1
xg3b xg3s2 vg xg3s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg3c xg3s3 vg xg3s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg3d vbl vg xg3s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg6a xg6s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second 0.2 uA
xg6b xg6s2 vg xg6s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg6c xg6s3 vg xg6s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg6d vbl vg xg6s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xrb vbl vss vss sky130_fd_pr__res_high_po w=0.35 l=1591 $ vbl at 0.65 V
xg5a xg5s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA
xg5b xg5s2 vg xg5s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg5c xg5s3 vg xg5s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg5d vr vg xg5s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xrv vr vss vss sky130_fd_pr__res_high_po w=0.35 l=2285 $ vr about 0.74 V with the 0.1 uA of xsh

* flat mirror
xg4a xg4s1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA into the diode below
xg4b xg4s2 vg xg4s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg4c xg4s3 vg xg4s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xg4d f1 vg xg4s3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series
xfn1 f1 f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for matching at 0.2 uA
xfn2 vf f1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xfn1
xf f0 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger, the copies below are scaled from it
xfc vf vpc f0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shares vpc
xt1 t1 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA
xt1c itr_lo vpc t1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode
xt2 t2 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA
xt2c itr_hi vpc t2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode

* trim reference share
* A fifth of each trim reference is PTAT, because the comparator pair's gm does not
* quite follow 1/R, and a flat unit alone moved the trim step by -6.7 % from -40 to 85 C.
xt1pa t1pa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four core fingers in series, about 50 nA PTAT
xt1pb t1pb vp t1pa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series, so the slope over temperature is the core's own
xt1pc t1pc vp t1pb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series
xt1pd t1pd vp t1pc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series
xt1pe itr_lo vpc t1pd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
xt2pa t2pa vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xt1pa
xt2pb t2pb vp t2pa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series
xt2pc t2pc vp t2pb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series
xt2pd t2pd vp t2pc vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series
xt2pe itr_hi vpc t2pd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode

* replica and shaper-input currents
xt3 t3 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 150 nA replica current
xt3c vfb vpc t3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
xt4 t4 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA through xsh
xt4c vshin vpc t4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode
xsh vshin vshin vr vr sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in deep n-well, a copy of the shaper's output follower, so vshin sits near VBL plus its gate-source voltage
xcs vss vshin vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF, the shaper amplifies noise on vshin by 1 + Cpz/Cs

* feedback replica
xm1 vfb vfb vx vx sky130_fd_pr__nfet_01v8 w=11 l=2 m=10 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ ten Mf copies at 15 nA each, in deep n-well, body on source
xmx vx vx vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ holds the replica source and so the amplifier output near 0.53 V, which leaves the load cascode its headroom at ss
xcf vss vfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.7 pF keeps vfb quiet against the Mf and Mpz gate coupling

.ends bias
