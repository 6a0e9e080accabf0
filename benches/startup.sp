* start-up after a 10 us supply ramp
.include ../cells/hoypix_afe.spice
.include sensor.spice

* channel on a ramped supply
vdd vdd 0 pwl(0 0 10u {vdd})
* The leakage here is a plain current source, since the sensor's noisy leakage
* device sits behind a 1 s gate filter and would start long after the supply.
isen 0 det 20n
csen det 0 200f
rbump det in 2
vtp tp 0 0
vthl vthl 0 0.71
vthh vthh 0 1.15
xafe in tp vthl vthh 0 0 0 vdd 0 0 0 vdd comp_lo comp_hi vdd 0 hoypix_afe
clo comp_lo 0 2f
chi comp_hi 0 2f

* bias cell alone on its own ramp, loaded by diodes
vddb vddb 0 pwl(0 0 10u {vdd})
xbias vbl vfb vshin i1 i2 i3 i4 i5 t1 t2 vddb 0 bias
xl1 i1 i1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl2 i2 i2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl3 i3 i3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl4 i4 i4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl5 i5 i5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl6 t1 t1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
xl7 t2 t2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8
cvbl vbl 0 50f
cvsh vshin 0 20f

.control
tran 10n 60u uic
wrdata startup_channel.txt -i(vdd)
wrdata startup_bias.txt -i(vddb)
.endc
.end
