* baseline holder after large hits
.include ../cells/hoypix_afe.spice
.include sensor.spice

* channel at 20 nA, counting
vdd vdd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak=20n
isig 0 det pwl(0 0 2u 0 2.0001u 640.9n 2.01u 640.9n 2.0101u 0 6u 0 6.0001u 192.26n 6.01u 192.26n 6.0101u 0)
vtp tp_s 0 0
rtp tp_s tp 1k
vthl vthl_s 0 0.71
rthl vthl_s vthl 1k
vthh vthh_s 0 1.15
rthh vthh_s vthh 1k
vcode_on on_s 0 {vdd}
rcode_on on_s on 1k
vcode_off off_s 0 0
rcode_off off_s off 1k
xafe in tp vthl vthh off off off on off off off on on comp_lo comp_hi vdd 0 hoypix_afe
clo comp_lo 0 2f
chi comp_hi 0 2f

* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0
* The holder's loop gain at nanoampere currents defeats gmin stepping on the
* channel, so its nodes start near their levels.
.nodeset v(xafe.xbaseline.vc)={vdd-1.05} v(xafe.xbaseline.vbl)=0.65 v(xafe.xbaseline.tail)=1.0 v(xafe.xbaseline.na)=0.33 v(xafe.xbaseline.nb)=0.33 v(xafe.xbaseline.pc)={vdd-0.6}
.option method=gear
.control
* Stop on a failed operating point rather than fall back on a transient one.
set strict_errorhandling
optran 1 1 1 0 1u 0
save v(xafe.shp) v(xafe.vbl) v(xafe.xbaseline.vbl) v(xafe.xbaseline.vc)
tran 0.5n 7u 0 2n
wrdata holder_waves.txt v(xafe.shp) v(xafe.vbl) v(xafe.xbaseline.vbl) v(xafe.xbaseline.vc)

* baseline 2 us after the 40 ke hit
meas tran base avg v(xafe.shp) from=1.5u to=1.99u
meas tran later avg v(xafe.shp) from=3.95u to=4.0u
meas tran top max v(xafe.shp) from=2u to=2.5u
if (top - base) < 0.2
  echo holder: the 40 ke hit gave no pulse
  quit 1
end
let move = 1000 * abs(later - base)
echo baseline_move_mv = $&move

* vbl during the 12 ke hit
meas tran top12 max v(xafe.shp) from=6u to=6.5u
if (top12 - later) < 0.1
  echo holder: the 12 ke hit gave no pulse
  quit 1
end
meas tran vbl_rest avg v(xafe.vbl) from=5.5u to=5.99u
meas tran vbl_high max v(xafe.vbl) from=6u to=7u
meas tran vbl_low min v(xafe.vbl) from=6u to=7u
let kick = 1000 * (vbl_high - vbl_rest)
if (vbl_rest - vbl_low) > (vbl_high - vbl_rest)
  let kick = 1000 * (vbl_rest - vbl_low)
end
echo vbl_move_mv = $&kick
.endc
.end
