* two hits 250 ns apart
.include ../cells/hoypix_afe.spice
.include sensor.spice
.include logic_side.spice
.include $ROOT/build/logic/sky130_fd_sc_hd__buf_1.spice
.include logic_cosim.spice

* channel
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vsen hv 0 5
xsen det in hv 0 sensor ileak={ileak}
isig 0 det pwl(0 0 2u 0 2.0001u 96.13n 2.01u 96.13n 2.0101u 0 2.25u 0 2.2501u 96.13n 2.26u 96.13n 2.2601u 0)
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

* logic with both gates open
xside comp_lo comp_hi lo_d hi_d vddd 0 logic_side
vclk clk_s 0 pulse(0 {vdd} 10n 1n 1n 39n 80n)
rclk clk_s clk 1k
cclk clk 0 2f
vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_s rst_n 1k
rgate gate_s gate 1k
vgate gate_s 0 {vdd}
xlogic lo_d hi_d clk rst_n gate gate c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 vddd 0 logic_cosim


* Start both comparators low, because the lower one's hysteresis gives the
* operating point two solutions near its threshold.
.nodeset v(comp_lo)=0 v(comp_hi)=0
* Start the bias cell near its own operating point as well.
.include bias_nodesets.spice
.control
save v(xafe.shp) v(comp_lo) v(comp_hi) v(c0_0) v(c0_1) v(c0_2) v(c0_3) v(c0_4) v(c0_5) v(c0_6) v(c0_7) v(c0_8) v(c0_9) v(c0_10) v(c0_11) v(c1_0) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(c1_6) v(c1_7) v(c1_8) v(c1_9) v(c1_10) v(c1_11)
tran 0.5n 2.8u
meas tran peak max v(xafe.shp) from=2u to=2.2u
let k = 0
let counted0 = 0
let counted1 = 0
while k < 12
  let counted0 = counted0 + (v(c0_$&k)[length(time) - 1] gt 0.5) * 2^k
  let counted1 = counted1 + (v(c1_$&k)[length(time) - 1] gt 0.5) * 2^k
  let k = k + 1
end
echo counted = $&counted0
echo counted = $&counted1
.endc
.end
