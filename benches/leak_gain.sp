* shaper gain at 12 ke against leakage
.include ../cells/hoypix_afe.spice
.include sensor.spice

* two channels, one at 10 nA and one at 20 nA of leakage, each with a 12 ke hit
vdd vdd 0 {vdd}
vsen hv 0 5
vtp tp 0 0
vthl vthl 0 0.71
vthh vthh 0 1.15
vcode_on on 0 {vdd}
vcode_off off 0 0

xsen10 det10 in10 hv 0 sensor ileak=10n
isig10 0 det10 pwl(0 0 2u 0 2.0001u 192.26n 2.01u 192.26n 2.0101u 0)
xafe10 in10 tp vthl vthh off off off on off off off on lo10 hi10 vdd 0 hoypix_afe

xsen20 det20 in20 hv 0 sensor ileak=20n
isig20 0 det20 pwl(0 0 2u 0 2.0001u 192.26n 2.01u 192.26n 2.0101u 0)
xafe20 in20 tp vthl vthh off off off on off off off on lo20 hi20 vdd 0 hoypix_afe

clo10 lo10 0 2f
chi10 hi10 0 2f
clo20 lo20 0 2f
chi20 hi20 0 2f


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(lo10)=0 v(hi10)=0 v(lo20)=0 v(hi20)=0
* Gear with trtol=0.1 and steps up to 20 ns, as in the window bench. Against steps
* of at most 0.5 ns it reads the gain 0.6 % high at ss_cold (17.53 against 17.43 uV/e)
* in less than half the time. The trapezoidal rule with 20 ns steps reads it 7 % high.
.option trtol=0.1 method=gear
.control
save v(xafe10.shp) v(xafe20.shp)
tran 0.2n 2.3u 0 20n

* peak above the settled baseline of each channel
meas tran base10 avg v(xafe10.shp) from=1.8u to=1.99u
meas tran top10 max v(xafe10.shp) from=2u to=2.3u
meas tran base20 avg v(xafe20.shp) from=1.8u to=1.99u
meas tran top20 max v(xafe20.shp) from=2u to=2.3u
if (top10 - base10) < 0.05
  echo hit at 10 nA gave no pulse
  quit 1
end
if (top20 - base20) < 0.05
  echo hit at 20 nA gave no pulse
  quit 1
end

let gain10 = (top10 - base10) / 12000 * 1e6
let gain20 = (top20 - base20) / 12000 * 1e6
let change = 100 * (gain10 - gain20) / gain20
echo uv_per_e_10n = $&gain10
echo uv_per_e_20n = $&gain20
echo leak_change_pct = $&change
.endc
.end
