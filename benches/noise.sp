* equivalent noise charge
.include ../cells/hoypix_afe.spice
.include sensor.spice

* channel with a 2 ke hit for the gain and the peaking time
vdd vdd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak={ileak}
isig 0 det dc 0 ac 1 pwl(0 0 1u 0 1.0001u 32.04n 1.01u 32.04n 1.0101u 0)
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
xafe in tp vthl vthh off off off on off off off on comp_lo comp_hi vdd 0 hoypix_afe
clo comp_lo 0 2f
chi comp_hi 0 2f

* leakage source alone, held at 1 V through a noiseless inductor
xsen2 det2 pad2 hv 0 sensor ileak={ileak}
lhold det2 hold 1
vhold hold 0 1.0
cpad2 pad2 0 1f
itest 0 det2 dc 0 ac 1
.csparam leakage={ileak}


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0
* Start the bias cell near its own operating point as well.
.include bias_nodesets.spice
.control
tran 0.2n 1.4u
meas tran base avg v(xafe.shp) from=0.8u to=0.99u
meas tran top max v(xafe.shp) from=1u to=1.3u
meas tran tpeak max_at v(xafe.shp) from=1u to=1.3u
let volts_per_e = (top - base) / 2000
let peaking = (tpeak - 1u) * 1e9
echo peak_ns = $&peaking

noise v(xafe.shp) isig dec 20 10k 1g
setplot noise2
let enc = onoise_total / tran1.volts_per_e
echo enc_e = $&enc

* leakage noise at 1 MHz, the eleventh point, against 2qI
noise v(det2) itest dec 10 100k 10meg
setplot noise3
let ratio = inoise_spectrum[10]^2 / (2 * 1.602176634e-19 * const.leakage)
echo leak_noise_ratio = $&ratio
.endc
.end
