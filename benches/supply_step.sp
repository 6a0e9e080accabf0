* idle channel against a 1 mV step on vdd
.include ../cells/hoypix_afe.spice
.include sensor.spice

* channel whose supply steps up by 1 mV at 1 us
vstep vstep 0 pwl(0 {vdd} 1u {vdd} 1.001u {vdd + 0.001})
vsen hv 0 5
xsen det in hv 0 sensor ileak=20n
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
xafe in tp vthl vthh off off off on off off off on comp_lo comp_hi vstep 0 hoypix_afe
clo comp_lo 0 2f
chi comp_hi 0 2f

* The same channel on a steady supply is subtracted from the stepped one, so
* the slow settling of the baseline and the solver's own error cancel.
vdd vdd 0 {vdd}
xsenq detq inq hv 0 sensor ileak=20n
vtpq tpq_s 0 0
rtpq tpq_s tpq 1k
vthlq vthlq_s 0 0.71
rthlq vthlq_s vthlq 1k
vthhq vthhq_s 0 1.15
rthhq vthhq_s vthhq 1k
vonq onq_s 0 {vdd}
ronq onq_s onq 1k
voffq offq_s 0 0
roffq offq_s offq 1k
xafeq inq tpq vthlq vthhq offq offq offq onq offq offq offq onq comp_loq comp_hiq vdd 0 hoypix_afe
cloq comp_loq 0 2f
chiq comp_hiq 0 2f

* Start every comparator low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0 v(comp_loq)=0 v(comp_hiq)=0
.control
save v(xafe.shp) v(xafeq.shp) v(comp_lo) v(comp_hi)
tran 0.5n 3u
let excursion = v(xafe.shp) - v(xafeq.shp)

* levels before the step, and the extremes after it
meas tran base avg v(xafe.shp) from=0.8u to=0.99u
meas tran offset avg excursion from=0.8u to=0.99u
meas tran top max excursion from=1u to=3u
meas tran bottom min excursion from=1u to=3u
meas tran fired max v(comp_lo) from=0.5u to=3u

* A failed meas would leave a stale or zero value, so each one is checked.
if base < 0.2 | base > 1.5
  echo supply_step: shaper baseline $&base V is not that of an idle channel
  quit 1
end
if top < bottom | top - offset < 0 | offset - bottom < 0
  echo supply_step: extremes $&top and $&bottom do not bracket the level $&offset
  quit 1
end
if fired > 0.9
  echo supply_step: the lower comparator fired on the step
  quit 1
end

* Report the larger excursion with its sign. The electrons take the extracted
* typical gain of 19.5 uV/e (leak_gain.uv_per_e_20n), at every corner.
let rise = top - offset
let fall = offset - bottom
if rise > fall
  let peak = rise
else
  let peak = -fall
end
let peak_mv = peak * 1e3
let peak_e = peak / 19.5u
echo peak_mv = $&peak_mv
echo peak_e = $&peak_e

let shifted = excursion - offset
wrdata supply_step.txt shifted
.endc
.end
