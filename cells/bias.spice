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
* The trickle into vnc stops only when vfb is up, and vfb can only rise once the
* core runs. Do not add a pull-up on vfb, because it ends the trickle too early at ss.
xs1 vnc vfb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ high vt, off while vfb is within about 0.8 V of vdd
xs2 s1 vfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second l=8 halves the off current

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
xo6 o6 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 m=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA PTAT for the flat reference
xo6c va vpc o6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, copy of xp4c

* flat reference
* vr is the gate-source voltage of xna plus the PTAT drop on xrp, sized for the flattest vbl
xna va vr ra ra sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101 ps=101 $ in deep n-well, body on source avoids body effect
xrp ra vss vss sky130_fd_pr__res_high_po w=0.35 l=270.0 $ 270 kohm, PTAT term cancels the gate-source slope
xnb vf va vr vr sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt in deep n-well keeps va under 1.3 V at ss
xca va vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, phase margin above 80 degrees
xra vr vbl vss sky130_fd_pr__res_high_po w=0.35 l=89.4 $ 90 kohm, divider top
xrb vbl vss vss sky130_fd_pr__res_high_po w=0.35 l=646.3 $ 645 kohm, 1 uA flat through the divider, vbl at 0.65 V

* flat mirror
xf f0 vf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the flat current
xfc vf vpc f0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 m=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ shares vpc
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
