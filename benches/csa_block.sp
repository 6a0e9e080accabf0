* charge amplifier alone, loop gain at the follower gate
.include ../cells/csa.spice
.include sensor.spice

vdd vdd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak=20n
vtp tp 0 0
iib vdd ib 1u
xcsa in core fg out tp vfb ib vdd 0 csa
vinj fg core dc 0 ac 1
iinj 0 fg dc 0 ac 0

* PZC stand-in: three units of Cf into the shaper's virtual ground
xcpz out sin sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 m=3
vsin sin 0 1

* Mf gate bias
* A servo holds the output at 0.6 V, as the bias cell's replica does. Its
* 1 s filter leaves vfb still at every frequency of the loop gain.
vset set 0 0.6
eservo err 0 set out 1000
rservo err vfb 1g
cservo vfb 0 1

.control
* voltage and current injection at the break, combined as Middlebrook's return ratio
ac dec 40 100 2g
let tv = -v(core)/v(fg)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 2g
let ti = i(vinj)/(1 - i(vinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_csa.txt magnitude phase
.endc
.end
