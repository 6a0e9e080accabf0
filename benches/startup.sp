* start-up after a 10 us supply ramp
* The bias cell is judged as the channel loads it. Each self-biased block's current
* is read at one leg: the drain of xp4 for the constant-gm core and the drain of xg1d
* for the bandgap, and the whole channel's supply current is printed apart.
.include ../cells/hoypix_afe.spice

* channel on a ramped supply
vdd vdd 0 pwl(0 0 10u {vdd})
* The sensor is biased 1 us after the ramp, as the datasheet's operation asks. Its
* leakage is a plain current source here, since the sensor's noisy leakage device sits
* behind a 1 s gate filter and would start long after the supply.
isen 0 det pwl(0 0 11u 0 11.1u 20n)
csen det 0 200f
rbump det in 2
vtp tp 0 0
vthl vthl 0 0.71
vthh vthh 0 1.15
xafe in tp vthl vthh 0 0 0 vdd 0 0 0 vdd comp_lo comp_hi vdd 0 hoypix_afe
clo comp_lo 0 2f
chi comp_hi 0 2f

* Gear, because the trapezoidal rule leaves the supply current ringing by several uA from
* step to step after the comparator switches, which the channel's settling read as a failure.
.option method=gear
.control
save -i(vdd) @m.xafe.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xbias.xg1d.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 60u uic
wrdata startup_channel.txt -i(vdd)
wrdata startup_core.txt @m.xafe.xbias.xp4.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_bandgap.txt @m.xafe.xbias.xg1d.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
