* comparator with trim DAC
.subckt comparator inp inn t0 t1 t2 t3 hys ib itr out vdd vss

* bias mirror
* The second stage runs at the pre-amplifier's current. At half of it the output
* lagged a 35 ns pulse enough that the upper threshold moved 7 mV from -40 to 85 C.
XMBIAS ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 0.2 uA fingers, a 0.4 uA reference saves supply
XMTAIL tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five fingers, 1 uA tail
XMTAIL2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five fingers, 1 uA tail

* input pair, common centroid
XMINA1 left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, 20 um^2 per side holds the pair near 2 mV rms
XMINB1 right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMINA1
XMINB2 right inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMINA1
XMINA2 left inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMINA1

* pre-amplifier loads
* Resistors are used instead of PMOS diodes because their drop of about 0.3 V
* leaves room for a 1.2 V threshold at 1.62 V and -40 C.
XRL vdd left vss sky130_fd_pr__res_high_po w=0.35 l=442.6 $ 440 kohm, gain about 5
XRR vdd right vss sky130_fd_pr__res_high_po w=0.35 l=442.6 $ matches XRL

* second stage pair
XMP2L left2 left tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um^2, its offset divides by the pre-amplifier gain of 5
XMP2R right2 right tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMP2L
XMD2L left2 left2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um^2, larger slows the output node
XMD2R right2 right2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMD2L

* second stage output mirrors
XMO2P gain left2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of XMD2L
XMO2F fold right2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of XMD2R
XMO2D fold fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um^2, larger slows the output node
XMO2N gain fold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMO2D

* output inverter
XMOUTN out gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits crossover current
XMOUTP out gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XMOUTN for a mid-rail trip

* trim bit inverters
XMTN0 t0_n t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTP0 t0_n t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTN1 t1_n t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTP1 t1_n t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTN2 t2_n t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTP2 t2_n t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTN3 t3_n t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input
XMTP3 t3_n t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static input

* trim reference
* itr is mostly a voltage over res_high_po, and the pair's gm follows the same
* resistor, so one unit stays near 0.73 mV at the input over temperature.
XMREF itr itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=26
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 26 unit fingers, about 9.5 nA per unit; one draw scales every unit alike

* trim units
* Every unit is a separate instance so that each one gets its own mismatch draw.
XMU0_0 dac0 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU1_0 dac1 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU1_1 dac1 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU2_0 dac2 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU2_1 dac2 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU2_2 dac2 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU2_3 dac2 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_0 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_1 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_2 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_3 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_4 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_5 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_6 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMU3_7 dac3 itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um^2 for unit matching
XMUFIX dacfix itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, balances code 8

* trim steering
XMSR0 right t0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL0 left t0_n dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR0
XMSR1 right t1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL1 left t1_n dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR1
XMSR2 right t2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL2 left t2_n dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR2
XMSR3 right t3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL3 left t3_n dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR3
XMSFIX left vdd dacfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, same cascode as XMSL

* hysteresis
* Ten units pull the inp branch while out is high and hys is set, so the falling
* trip sits about 7.4 mV (near 500 e) below the rising one.
XMHYS dachys itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units, matching not needed
XMHE hysen hys dachys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, static
XMHO left out hysen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes with the output

.ends comparator
