# Comparator with trim DAC

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/comparator.spice
set w_mirror 2;    set l_mirror 2
set w_bleed 1.5
set w_leg 1
set w_ref 0.5
set bias_fingers 2
set tail_fingers 4
set w_pair 5;      set l_pair 4
set w_casc 1;      set l_casc 0.6
set w_cbias 1;     set l_cbias 4
set w_load 3;      set l_load 3
set w_stage 0.42;  set l_stage 1
set w_pref 1;      set l_pref 2
set w_pcasc 0.5
set w_inv 0.42;    set l_inv 0.15
set w_outp 0.84;   set l_out 0.6
set w_steer 0.42;  set l_steer 0.5
set w_unit 1;      set l_unit 4
set ref_fingers 34
set hys_units 10

lay::start comparator_draw

# Trim units, reference fingers and hysteresis units share one size. They are
# dealt out in a repeating pattern over four rows, with a dummy at each end.
set pools [dict create R {} U {} H {}]
for {set i 1} {$i <= $ref_fingers} {incr i} {
    dict lappend pools R [list XMREF_$i $w_unit $l_unit itr itr vss]
}
foreach {name drain} {XMU0_0 dac0 XMU1_0 dac1 XMU1_1 dac1 XMU2_0 dac2 XMU2_1 dac2
        XMU2_2 dac2 XMU2_3 dac2 XMU3_0 dac3 XMU3_1 dac3 XMU3_2 dac3 XMU3_3 dac3
        XMU3_4 dac3 XMU3_5 dac3 XMU3_6 dac3 XMU3_7 dac3 XMUFIX dacfix} {
    dict lappend pools U [list $name $w_unit $l_unit $drain itr vss]
}
for {set i 1} {$i <= $hys_units} {incr i} {
    dict lappend pools H [list XMHYS_$i $w_unit $l_unit dachys itr vss]
}
set order {}
while {[llength [dict get $pools R]] + [llength [dict get $pools U]] + [llength [dict get $pools H]]} {
    foreach kind {R U R H R U R} {
        set pool [dict get $pools $kind]
        if {[llength $pool]} {
            lappend order [lindex $pool 0]
            dict set pools $kind [lrange $pool 1 end]
        }
    }
}
set dummy_unit [list DUM $w_unit $l_unit vss vss vss]
set per_row [expr {([llength $order] + 3) / 4}]
set dac_rows {}
for {set i 0} {$i < 4} {incr i} {
    set row [lrange $order [expr {$i * $per_row}] [expr {($i + 1) * $per_row - 1}]]
    lappend dac_rows [concat [list $dummy_unit] $row [list $dummy_unit]]
}

# Copies of one device, one entry a finger
proc fingers {count entry} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {lappend found $entry}
    return $found
}

# Bands from the bottom, each a list of rows placed left to right:
# {kind sides entries ?body?}, entries {inst w l drain gate source ?gateside?}.
# Band 5 runs every fast node (pre, left, drive, gain, out, dl, dr, tail) up
# into channel 6 and band 6 down into it, so none of them needs a riser
# across a band.
set bands {}
foreach row $dac_rows {
    lappend bands [list [list n down $row]]
}
lappend bands [list \
    [list n down [list \
        [list XMTN0 $w_inv $l_inv t0_n t0 vss] \
        [list XMTN1 $w_inv $l_inv t1_n t1 vss] \
        [list XMTN2 $w_inv $l_inv t2_n t2 vss] \
        [list XMTN3 $w_inv $l_inv t3_n t3 vss]]] \
    [list p down [list \
        [list XMTP0 $w_inv $l_inv t0_n t0 vdd] \
        [list XMTP1 $w_inv $l_inv t1_n t1 vdd] \
        [list XMTP2 $w_inv $l_inv t2_n t2 vdd] \
        [list XMTP3 $w_inv $l_inv t3_n t3 vdd]]]]

# The tail and bias fingers sit symmetric about the middle of the mirror row.
# The cascodes stand at the left end of band 5 under the loads, the output
# stage and its clamp at the left end of band 6, so that pre and left, the
# slow nodes, take only a few microns of track.
set half_bias [fingers [expr {$bias_fingers / 2}] [list XMBIAS $w_mirror $l_mirror ib ib vss]]
set half_tail [fingers [expr {$tail_fingers / 2}] [list XMTAIL $w_mirror $l_mirror tail ib vss]]
lappend bands [list \
    [list n up [list \
        [list XMKR $w_casc $l_casc pre casc dr] \
        [list XMKL $w_casc $l_casc left casc dl] \
        [list XMXN $w_inv $l_out gain drive vss] \
        [list XMOUTN $w_inv $l_out out gain vss] \
        [list XMC1 $w_cbias $l_cbias casc casc cascmid] \
        [list XMC2 $w_cbias $l_cbias cascmid cascmid vss]]] \
    [list n up [concat \
        [list [list DUM $w_mirror $l_mirror vss vss vss]] \
        [list [list XMCN $w_mirror $l_mirror drive ib vss]] \
        [list [list XMLEG $w_leg $l_mirror pb ib vss]] \
        [list [list XMRN $w_ref $l_mirror clampref ib vss]] \
        $half_bias $half_tail $half_tail $half_bias \
        [list [list XMBL $w_bleed $l_mirror dl ib vss]] \
        [list [list XMBR $w_bleed $l_mirror dr ib vss]] \
        [list [list DUM $w_mirror $l_mirror vss vss vss]]]] \
    [list n up [list \
        [list XMSL0 $w_steer $l_steer dr t0_n dac0 down] \
        [list XMSR0 $w_steer $l_steer dl t0 dac0 down] \
        [list XMSL1 $w_steer $l_steer dr t1_n dac1 down] \
        [list XMSR1 $w_steer $l_steer dl t1 dac1 down] \
        [list XMSL2 $w_steer $l_steer dr t2_n dac2 down] \
        [list XMSR2 $w_steer $l_steer dl t2 dac2 down] \
        [list XMSL3 $w_steer $l_steer dr t3_n dac3 down] \
        [list XMSR3 $w_steer $l_steer dl t3 dac3 down] \
        [list XMSFIX $w_steer $l_steer dr vdd dacfix down] \
        [list XMHO $w_steer $l_out dr out =hysen] \
        [list XMHE $w_steer $l_steer =hysen hys dachys down]]]]

# The pair is ABBA with a dummy at each end. The loads, the output stage and
# its clamp replica share one lvt well, the inverters and the cascode
# reference the other.
lappend bands [list \
    [list plvt down [list \
        [list XMCL $w_stage $l_stage vss clampref pre down] \
        [list XMCS $w_stage $l_stage drive pre vdd down] \
        [list XMGL $w_load $l_load pre left vdd down] \
        [list XMDL $w_load $l_load left left vdd] \
        [list XMR2 $w_stage $l_stage clampref clampref rep] \
        [list XMR1 $w_stage $l_stage rep rep vdd]]] \
    [list p down [list \
        [list XMXP $w_inv $l_out gain drive vdd down] \
        [list XMOUTP $w_outp $l_out out gain vdd down] \
        [list XMPD $w_pref $l_pref pb pb vdd] \
        [list XMRC $w_pcasc $l_pref casc pb vdd down]]] \
    [list nlvt down [list \
        [list DUM $w_pair $l_pair vss vss vss down] \
        [list XMINA1 $w_pair $l_pair dr inp tail] \
        [list XMINB1 $w_pair $l_pair dl inn tail] \
        [list XMINB2 $w_pair $l_pair dl inn tail] \
        [list XMINA2 $w_pair $l_pair dr inp tail] \
        [list DUM $w_pair $l_pair vss vss vss down]]]]

# Channel tracks from the bottom, one channel below every band and one on
# top. A net that reaches a channel from both sides gets one track for the
# pins that come up (net:b) and one for those that come down (net:a), so
# that the stubs never cross. In channel 6 every track fed from below sits
# under every track fed from above.
set dacs {dac0 dac1 dac2 dac3 dacfix dachys}
set channels [list \
    [concat {vss itr} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    {itr vss:b vss:a t0_n t1_n t2_n t3_n vdd} \
    {t0:b t1:b t2:b t3:b t0:a t1:a t2:a t3:a t0_n t1_n t2_n t3_n vdd hys vss} \
    [concat {vss:b ib gain:b drive:b out:b left:b pre:b casc:b cascmid pb:b clampref:b dl:b dr:b tail:b} \
        $dacs {tail:a dr:a dl:a clampref:a rep pb:a casc:a pre:a left:a out:a drive:a gain:a vdd vss:a}] \
    {inp inn}]

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {pre left drive gain out dl dr tail casc} \
    {inp inn t0 t1 t2 t3 hys ib itr out vdd vss}
lay::write comparator build/gds/comparator.gds
quit -noprompt
