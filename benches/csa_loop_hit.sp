* charge amplifier loop gain at the Mf current of a 12 ke hit
.include ../cells/hoypix_afe.spice
.include sensor.spice

* channel pieces with the loop opened at the follower gates
* A 12 ke hit moves the output 48 mV and multiplies the Mf current about six times at
* -40 C, so the loop is checked with 120 nA through Mf. The holder carries the extra
* Mpz current.
vdd vdd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak=120n
vtp tp 0 0
xcsa in core fg cout tp vfb ib_csa vdd 0 csa
vinj fg core dc 0 ac 1
iinj 0 fg dc 0 ac 0
xshaper cout sin amp amp shp vfb vshin ib_shp vdd 0 shaper
xwires in cout sin shp 0 core_wires
xbaseline shp vbl sin ib_bl vdd 0 baseline
xbias vbl vfb vshin ib_csa ib_shp ib_bl ib_clo ib_chi itr_lo itr_hi vdd 0 bias
xclo ib_clo ib_clo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xchi ib_chi ib_chi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xtlo itr_lo itr_lo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xthi itr_hi itr_hi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
cshp shp 0 20f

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
wrdata loop_csa_hit.txt magnitude phase
.endc
.end
