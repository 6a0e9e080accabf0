* idle supply power
.include ../cells/hoypix_afe.spice
.include sensor.spice
.include logic_side.spice
.include $ROOT/build/logic/sky130_fd_sc_hd__buf_1.spice

* idle channel
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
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
xafe in tp vthl vthh off off off on off off off on comp_lo comp_hi vdd 0 hoypix_afe
xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side
.csparam supply={vdd}


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0
.control
tran 1n 2u
meas tran ianalog avg i(vdd) from=1u to=2u
meas tran ilogic avg i(vddd) from=1u to=2u
let microwatt = -(ianalog + ilogic) * const.supply * 1e6
echo supply_uw = $&microwatt
let analog = -ianalog * const.supply * 1e6
echo analog_uw = $&analog
.endc
.end
