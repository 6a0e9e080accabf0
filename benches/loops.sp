* shaper and baseline holder loop gains
.include ../cells/hoypix_afe.spice
.include sensor.spice

* shaper loop opened between the amplifier output and Rs, Cs
vdd vdd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak=20n
vtp tp 0 0
xcsa in core core cout tp vfb ib_csa vdd 0 csa
xshaper cout sin amp fb shp vfb vshin ib_shp vdd 0 shaper
xwires in cout sin shp 0 core_wires
vinj fb amp dc 0 ac 1
iinj 0 fb dc 0 ac 0
xbaseline shp vbl sin ib_bl vdd 0 baseline
xclo shp vthl 0 0 0 vdd vdd ib_clo itr_lo clo vdd 0 comparator
xchi shp vthh 0 0 0 vdd 0 ib_chi itr_hi chi vdd 0 comparator
xbias vbl vfb vshin ib_csa ib_shp ib_bl ib_clo ib_chi itr_lo itr_hi vdd 0 bias
vthl vthl 0 0.71
vthh vthh 0 1.15

* holder loop opened at the holder input, a gate
xsen2 det2 in2 hv 0 sensor ileak=20n
xcsa2 in2 core2 core2 cout2 tp vfb2 ib_csa2 vdd 0 csa
xshaper2 cout2 sin2 amp2 amp2 shp2 vfb2 vshin2 ib_shp2 vdd 0 shaper
xwires2 in2 cout2 sin2 shp2 0 core_wires
xbaseline2 hin vbl2 sin2 ib_bl2 vdd 0 baseline
vinj2 hin shp2 dc 0 ac 1
iinj2 0 hin dc 0 ac 0
xclo2 shp2 vthl 0 0 0 vdd vdd ib_clo2 itr_lo2 clo2 vdd 0 comparator
xchi2 shp2 vthh 0 0 0 vdd 0 ib_chi2 itr_hi2 chi2 vdd 0 comparator
xbias2 vbl2 vfb2 vshin2 ib_csa2 ib_shp2 ib_bl2 ib_clo2 ib_chi2 itr_lo2 itr_hi2 vdd 0 bias
clo clo 0 2f
chi chi 0 2f
clo2 clo2 0 2f
chi2 chi2 0 2f


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(clo)=0 v(chi)=0 v(clo2)=0 v(chi2)=0
.control
* voltage and current injection at each break, combined as Middlebrook's return ratio
ac dec 40 1 2g
let tv = -v(amp)/v(fb)
let tv2 = -v(shp2)/v(hin)
alter @vinj[acmag] = 0
alter @vinj2[acmag] = 0
alter @iinj[acmag] = 1
alter @iinj2[acmag] = 1
ac dec 40 1 2g
let ti = i(vinj)/(1 - i(vinj))
let ti2 = i(vinj2)/(1 - i(vinj2))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_shaper.txt magnitude phase
let loop = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_holder.txt magnitude phase
.endc
.end
