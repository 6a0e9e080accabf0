* comparator with trim DAC
.subckt comparator inp inn t0 t1 t2 t3 hys ib itr out vdd vss

* bias mirror
XMBIAS ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two 0.2 uA fingers, the unit of every copy below
XMTAIL tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four fingers, 0.8 uA tail

* input pair, common centroid
* The inp devices drive the output node pre through their cascode, so a rising pulse
* reaches it without passing a mirror.
XMINA1 dr inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 40 um^2 a side, narrow so that little gate overlap sits on the drains
XMINB1 dl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMINA1
XMINB2 dl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMINA1
XMINA2 dr inp tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMINA1

* bleeds and cascodes
* The bleeds keep both cascodes conducting while the pair is switched, so neither
* drain node drifts away and has to be recharged near the threshold.
XMBL dl ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 0.15 uA
XMBR dr ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2
+ ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches XMBL
XMKL left casc dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the fast nodes
XMKR pre casc dr vss sky130_fd_pr__nfet_01v8 w=1 l=0.6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMKL

* pre-amplifier load
XMDL left left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 9 um^2, its mismatch reaches the input one to one
XMGL pre left vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=3
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMDL

* cascode bias
XMLEG pb ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA into the pmos reference
XMPD pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pmos reference
XMRC casc pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2
+ ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 50 nA
XMC1 casc casc cascmid vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two long diodes put casc near 1.3 V
XMC2 cascmid cascmid vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMC1

* output stage and its clamp
* pre rests high while the pulse is below the threshold. XMCL holds it a little
* above the trip of XMCS, so the node travels only that far on a decision. The
* replica XMR1, XMR2 sets the clamp's level from XMCS's own trip, and the clamp then
* passes XMRN's current times a quarter at the trip, about 12 nA.
XMCN drive ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA load
XMCS drive pre vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate on pre; at 0.5 um its drain lowered the trip at ff
XMR1 rep rep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica of XMCS at a quarter of its current
XMR2 clampref clampref rep vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ replica of XMCL
XMRN clampref ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2
+ ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 50 nA
XMCL vss clampref pre vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMR2

* output inverters
XMXN gain drive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, keeps drive light; 0.6 um clears the drawn row's contacts
XMXP gain drive vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMXN
XMOUTN out gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one buffer input
XMOUTP out gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.6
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
* resistor, so one unit stays near 0.9 mV at the input over temperature.
XMREF itr itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=34
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 34 unit fingers, about 7.4 nA per unit; one draw scales every unit alike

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
XMSR0 dl t0 dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL0 dr t0_n dac0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR0
XMSR1 dl t1 dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL1 dr t1_n dac1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR1
XMSR2 dl t2 dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL2 dr t2_n dac2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR2
XMSR3 dl t3 dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps off leakage small
XMSL3 dr t3_n dac3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMSR3
XMSFIX dr vdd dacfix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, same cascode as XMSL

* hysteresis
* Ten units pull the inp branch while out is high and hys is set, so the falling
* trip sits about 8 mV (near 450 e) below the rising one.
XMHYS dachys itr vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=10
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ten units, matching not needed
XMHE hysen hys dachys vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable, static
XMHO dr out hysen vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes with the output

.ends comparator
