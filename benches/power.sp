* supply power with the logic on transistors
.include ../cells/hoypix_afe.spice
.include sensor.spice
.include logic_side.spice
.include $ROOT/build/logic/hoypix_logic_gates.spice

* channel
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

* One 6 ke photon in the microsecond from 1.2 to 2.2 us, so both counters count at 1 Mcps
isig 0 det pwl(0 0 1.5u 0 1.5001u 96.13n 1.51u 96.13n 1.5101u 0)

* clk stands in for the periphery's clock, which the logic does not use.
xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side
vclk clk_s 0 pulse(0 {vdd} 1.01u 1n 1n 39n 80n)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rst_s rst_n 1k
vgate gate_s 0 {vdd}
rgate gate_s gate 1k
xgates lo_d hi_d clk rst_n gate gate c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11
+ c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 vddd 0 hoypix_logic_gates
.csparam supply={vdd}

* KLU halves the time of each step on this many transistors.
.option klu

* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0
.control
save i(vdd) i(vddd) v(c0_0) v(c0_1) v(c0_2) v(c0_3) v(c0_4) v(c0_5) v(c0_6) v(c0_7) v(c0_8) v(c0_9) v(c0_10) v(c0_11) v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8) v(c1_9) v(c1_10) v(c1_11)
tran 1n 2.2u

* analog blocks alone, idle and counting, before the photon
meas tran ianalog avg i(vdd) from=1.2u to=1.45u
let analog = -ianalog * const.supply * 1e6
echo analog_uw = $&analog

* whole channel while counting
meas tran ichannel avg i(vdd) from=1.2u to=2.2u
meas tran ilogic avg i(vddd) from=1.2u to=2.2u
let logic = -ilogic * const.supply * 1e6
echo logic_uw = $&logic

* read both counters at the end
let k = 0
let counted0 = 0
let counted1 = 0
while k < 12
  let counted0 = counted0 + (v(c0_$&k)[length(time) - 1] gt 0.5 * const.supply) * 2^k
  let counted1 = counted1 + (v(c1_$&k)[length(time) - 1] gt 0.5 * const.supply) * 2^k
  let k = k + 1
end
echo counts at the end: $&counted0 $&counted1

* Give the channel's power only if both counters took the photon once.
if counted0 = 1 & counted1 = 1
  let microwatt = -(ichannel + ilogic) * const.supply * 1e6
  echo supply_uw = $&microwatt
else
  echo power: the gate netlist did not count the photon once in each counter
end
.endc
.end
