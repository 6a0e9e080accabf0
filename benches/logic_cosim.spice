* window and gating logic in co-simulation

.subckt logic_cosim comp_lo comp_hi clk rst_n gate0 gate1 c0_0 c0_1 c0_2
+ c0_3 c0_4 c0_5 c0_6 c0_7 c0_8 c0_9 c0_10 c0_11 c1_0 c1_1 c1_2 c1_3
+ c1_4 c1_5 c1_6 c1_7 c1_8 c1_9 c1_10 c1_11 vddd vss

* convert inputs
* The thresholds are fixed and sit below half of the lowest rail (0.81 V), so
* vddd only sets the levels of the driving cells and is not used here.
ain [%vd(gate1 vss) %vd(gate0 vss) %vd(rst_n vss) %vd(clk vss)
+ %vd(comp_hi vss) %vd(comp_lo vss)]
+ [d_gate1 d_gate0 d_rst_n d_clk d_comp_hi d_comp_lo] logic_in
.model logic_in adc_bridge in_low=0.7 in_high=0.8 rise_delay=1p fall_delay=1p

* run the verilated logic
* Vectors are passed most significant bit first, which reverses both lists
* against the bit order of in_bits and out_bits. Place one instance per
* deck, because the library keeps its state in static storage and a second
* instance of the same file corrupts it.
adut [d_gate1 d_gate0 d_rst_n d_clk d_comp_hi d_comp_lo]
+ [ d_c1_11 d_c1_10 d_c1_9 d_c1_8 d_c1_7 d_c1_6 d_c1_5 d_c1_4 d_c1_3
+ d_c1_2 d_c1_1 d_c1_0 d_c0_11 d_c0_10 d_c0_9 d_c0_8 d_c0_7 d_c0_6
+ d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0 ] logic_model
.model logic_model d_cosim simulation="$ROOT/build/logic/hoypix_logic.so" delay=1p

* bring the counts out
aout [ d_c1_11 d_c1_10 d_c1_9 d_c1_8 d_c1_7 d_c1_6 d_c1_5 d_c1_4 d_c1_3
+ d_c1_2 d_c1_1 d_c1_0 d_c0_11 d_c0_10 d_c0_9 d_c0_8 d_c0_7 d_c0_6
+ d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0 ]
+ [ c1_11 c1_10 c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c0_11
+ c0_10 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 ] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

.ends logic_cosim
