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
xbaseline shp vbl sin ib_bl rst_n vdd 0 baseline
rrst vdd rst_n 1k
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
xbaseline2 hin vbl2 sin2 ib_bl2 rst_n vdd 0 baseline
vinj2 hin shp2 dc 0 ac 1
iinj2 0 hin dc 0 ac 0
xclo2 shp2 vthl 0 0 0 vdd vdd ib_clo2 itr_lo2 clo2 vdd 0 comparator
xchi2 shp2 vthh 0 0 0 vdd 0 ib_chi2 itr_hi2 chi2 vdd 0 comparator
xbias2 vbl2 vfb2 vshin2 ib_csa2 ib_shp2 ib_bl2 ib_clo2 ib_chi2 itr_lo2 itr_hi2 vdd 0 bias
* the same holder loop in reset, with its fast tail
xsen3 det3 in3 hv 0 sensor ileak=20n
xcsa3 in3 core3 core3 cout3 tp vfb3 ib_csa3 vdd 0 csa
xshaper3 cout3 sin3 amp3 amp3 shp3 vfb3 vshin3 ib_shp3 vdd 0 shaper
xwires3 in3 cout3 sin3 shp3 0 core_wires
xbaseline3 hin3 vbl3 sin3 ib_bl3 rst3 vdd 0 baseline
rrst3 0 rst3 1k
vinj3 hin3 shp3 dc 0 ac 1
iinj3 0 hin3 dc 0 ac 0
xclo3 shp3 vthl 0 0 0 vdd vdd ib_clo3 itr_lo3 clo3 vdd 0 comparator
xchi3 shp3 vthh 0 0 0 vdd 0 ib_chi3 itr_hi3 chi3 vdd 0 comparator
xbias3 vbl3 vfb3 vshin3 ib_csa3 ib_shp3 ib_bl3 ib_clo3 ib_chi3 itr_lo3 itr_hi3 vdd 0 bias
clo3 clo3 0 2f
chi3 chi3 0 2f
clo clo 0 2f
chi chi 0 2f
clo2 clo2 0 2f
chi2 chi2 0 2f


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(clo)=0 v(chi)=0 v(clo2)=0 v(chi2)=0 v(clo3)=0 v(chi3)=0
* The holder's loop gain at nanoampere currents defeats gmin stepping on the
* channel, so its nodes start near their levels.
.nodeset v(xbaseline.vc)={vdd-1.05} v(xbaseline.vbl)=0.65 v(xbaseline.tail)=1.0 v(xbaseline.na)=0.33 v(xbaseline.nb)=0.33 v(xbaseline.pc)={vdd-0.6}
.nodeset v(xbaseline2.vc)={vdd-1.05} v(xbaseline2.vbl)=0.65 v(xbaseline2.tail)=1.0 v(xbaseline2.na)=0.33 v(xbaseline2.nb)=0.33 v(xbaseline2.pc)={vdd-0.6}
.nodeset v(xbaseline3.vc)={vdd-1.05} v(xbaseline3.vbl)=0.65 v(xbaseline3.tail)=1.0 v(xbaseline3.na)=0.33 v(xbaseline3.nb)=0.33 v(xbaseline3.pc)={vdd-0.6}
.control
* Stop on a failed operating point rather than fall back on a transient one.
set strict_errorhandling
optran 1 1 1 0 1u 0
* voltage and current injection at each break, combined as Middlebrook's return ratio
ac dec 40 1 2g
let tv = -v(amp)/v(fb)
let tv2 = -v(shp2)/v(hin)
let tv3 = -v(shp3)/v(hin3)
alter @vinj[acmag] = 0
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 0
alter @iinj[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj3[acmag] = 1
ac dec 40 1 2g
let ti = i(vinj)/(1 - i(vinj))
let ti2 = i(vinj2)/(1 - i(vinj2))
let ti3 = i(vinj3)/(1 - i(vinj3))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_shaper.txt magnitude phase
let loop = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_holder.txt magnitude phase
let loop = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let magnitude = db(loop)
let phase = 180/pi*cph(loop)
wrdata loop_holder_reset.txt magnitude phase
.endc
.end
