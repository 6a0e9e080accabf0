* Nodesets that start the channel's bias cell (instance xafe) near its own operating point
* at tt. From the comparators' guess alone, gmin stepping failed in the two-hits deck at
* ss_cold with 10 nA and in the noise deck at tt with the bias cell's start-up hold, and
* the decks ran from ngspice's transient operating point, with the sensor's filter
* unsettled. Only for decks without uic: with uic ngspice takes nodesets as initial values.
.nodeset v(xafe.xbias.vn)=0.47 v(xafe.xbias.vnc)=0.94 v(xafe.xbias.vp)=1.35 v(xafe.xbias.vpc)=1.13
.nodeset v(xafe.xbias.sn)=1.8 v(xafe.vfb)=0.92 v(xafe.xbias.vg)=0.75
