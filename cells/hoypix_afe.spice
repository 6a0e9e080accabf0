* hoypix analog front end
.subckt hoypix_afe in tp vthl vthh tl0 tl1 tl2 tl3 th0 th1 th2 th3 comp_lo comp_hi vdd vss

* signal chain
xcsa in core core cout tp vfb ib_csa vdd vss csa
xshaper cout sin amp amp shp vfb vshin ib_shp vdd vss shaper
xbaseline shp vbl sin ib_bl vdd vss baseline

* comparators
* Only the lower comparator takes hysteresis, on its falling trip.
xcomp_lo shp vthl tl0 tl1 tl2 tl3 vdd ib_clo itr_lo comp_lo vdd vss comparator
xcomp_hi shp vthh th0 th1 th2 th3 vss ib_chi itr_hi comp_hi vdd vss comparator

* references
xbias vbl vfb vshin ib_csa ib_shp ib_bl ib_clo ib_chi itr_lo itr_hi vdd vss bias

* wire loads
* The drawn leaves take their own wiring from extraction, and the configuration that
* simulates their layout swaps core_wires for an empty cell.
xwires in cout sin shp vss core_wires
Cwvfb vfb vss 20f $ Mf gate line across the amplifier and the PZC network
Cwbias ib_csa vss 10f $ bias lines
.ends hoypix_afe
