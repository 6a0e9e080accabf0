* shaper alone, loop gain between its output and Rs, Cs
.include ../cells/shaper.spice

vdd vdd 0 {vdd}
vcin cin 0 0.6
vvfb vfb 0 1.2
vshin vshin 0 0.65
iib vdd ib 1u
xshaper cin sin shp fb vfb vshin ib vdd 0 shaper
vinj fb shp dc 0 ac 1
iinj 0 fb dc 0 ac 0

* two comparator inputs, each the inp half of an input pair
xin1 d1 shp s1 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2
xin2 d2 shp s2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=2
vd1 d1 0 1.5
vd2 d2 0 1.5
is1 s1 0 0.5u
is2 s2 0 0.5u

* baseline holder stand-in
* A servo current into sin holds shp at 0.65 V at DC, as the holder does. Its
* 1 s filter leaves it silent at every frequency of the loop gain.
vbl bl 0 0.65
eservo err 0 shp bl 1000
rservo err hold 1g
choldf hold 0 1
gservo 0 sin hold 0 1u

.control
* voltage and current injection at the break, combined as Middlebrook's return ratio
ac dec 40 1k 2g
let tv = -v(shp)/v(fb)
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
