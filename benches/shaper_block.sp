* shaper alone, loop gain between its amplifier output and Rs, Cs
.include ../cells/shaper.spice

vdd vdd 0 {vdd}
iib vdd ib 1u
xshaper cin sin amp fb shp vfb vshin ib vdd 0 shaper
vinj fb amp dc 0 ac 1
iinj 0 fb dc 0 ac 0

* amplifier output feeding the PZC network, at its 0.6 V
vcin cin 0 0.6

* Mf replica for vfb: one Mf copy at the 20 nA leakage, source on cin, and
* the bias cell's 1.7 pF on vfb and on vshin
xmf vfb vfb cin cin sky130_fd_pr__nfet_01v8 w=11 l=2
ifb vdd vfb 20n
xcf 0 vfb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=2

* follower copy for vshin, 0.1 uA above VBL
vbl vbl 0 0.65
xsh vshin vshin vbl vbl sky130_fd_pr__nfet_01v8_lvt w=4 l=1
ish vdd vshin 0.1u
xcs 0 vshin 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 m=2

* two comparator inputs, each the inp half of an input pair
xin1 d1 shp s1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=2
xin2 d2 shp s2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=2
vd1 d1 0 1.5
vd2 d2 0 1.5
is1 s1 0 1.25u
is2 s2 0 1.25u

* baseline holder stand-in: at balance the holder sources N times the
* leakage into sin, the current of the three Mpz units
ihold vdd sin 60n

.control
* voltage and current injection at the break, combined as Middlebrook's return ratio
ac dec 40 1k 2g
let tv = -v(amp)/v(fb)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 2g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_shaper.txt magnitude phase
.endc
.end
