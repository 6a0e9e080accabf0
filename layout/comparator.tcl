# Comparator with trim DAC

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/comparator.spice
set w_mirror 2;    set l_mirror 2
set bias_fingers 2
set tail_fingers 5
set tail2_fingers 5
set w_pair 10;     set l_pair 1
set w_second 4;    set l_second 1
set w_load 1;      set l_load 1
set w_fold 1;      set l_fold 1
set w_outn 0.42;   set l_outn 0.5
set w_outp 0.84;   set l_outp 0.5
set w_inv 0.42;    set l_inv 0.15
set w_steer 0.42;  set l_steer 0.5
set w_unit 1;      set l_unit 4
set ref_fingers 26
set hys_units 10
set l_load_res 442.6
set res_segments 8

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

# Bands from the bottom, each a list of rings placed left to right:
# {kind sides entries ?body?}, entries {inst w l drain gate source ?gateside?}.
# The load resistors are two interleaved chains {chains segments length ends}.
# Band 5 runs every fast node (left, right, left2, right2, tail, tail2,
# fold, gain, out) up into channel 6 and band 6 down into it, so none of
# them needs a riser across a band.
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
set half_bias [fingers [expr {$bias_fingers / 2}] [list XMBIAS $w_mirror $l_mirror ib ib vss]]
set half_tail [fingers [expr {$tail_fingers / 2}] [list XMTAIL $w_mirror $l_mirror tail ib vss]]
set half_tail2 [fingers [expr {$tail2_fingers / 2}] [list XMTAIL2 $w_mirror $l_mirror tail2 ib vss]]
lappend bands [list \
    [list n up [list \
        [list XMO2D $w_fold $l_fold fold fold vss] \
        [list XMO2N $w_fold $l_fold gain fold vss]]] \
    [list n down [list \
        [list XMOUTN $w_outn $l_outn out gain vss]]] \
    [list n up [concat \
        [list [list DUM $w_mirror $l_mirror vss vss vss]] \
        $half_tail $half_tail2 $half_bias \
        [list [list XMTAIL $w_mirror $l_mirror tail ib vss]] \
        [list [list XMTAIL2 $w_mirror $l_mirror tail2 ib vss]] \
        $half_bias $half_tail2 $half_tail \
        [list [list DUM $w_mirror $l_mirror vss vss vss]]]] \
    [list n up [list \
        [list XMSL0 $w_steer $l_steer left t0_n dac0 down] \
        [list XMSR0 $w_steer $l_steer right t0 dac0 down] \
        [list XMSL1 $w_steer $l_steer left t1_n dac1 down] \
        [list XMSR1 $w_steer $l_steer right t1 dac1 down] \
        [list XMSL2 $w_steer $l_steer left t2_n dac2 down] \
        [list XMSR2 $w_steer $l_steer right t2 dac2 down] \
        [list XMSL3 $w_steer $l_steer left t3_n dac3 down] \
        [list XMSR3 $w_steer $l_steer right t3 dac3 down] \
        [list XMSFIX $w_steer $l_steer left vdd dacfix down] \
        [list XMHO $w_steer $l_steer left out =hysen down] \
        [list XMHE $w_steer $l_steer =hysen hys dachys down]]]]
lappend bands [list \
    [list plvt down [list \
        [list XMD2L $w_load $l_load left2 left2 vdd] \
        [list XMO2P $w_load $l_load gain left2 vdd down] \
        [list XMO2F $w_load $l_load fold right2 vdd down] \
        [list XMD2R $w_load $l_load right2 right2 vdd]]] \
    [list p up [list \
        [list XMOUTP $w_outp $l_outp out gain vdd down]]] \
    [list nlvt down [list \
        [list DUM $w_pair $l_pair vss vss vss down] \
        [list XMINA1 $w_pair $l_pair left inp tail] \
        [list XMINB1 $w_pair $l_pair right inn tail] \
        [list XMINB2 $w_pair $l_pair right inn tail] \
        [list XMINA2 $w_pair $l_pair left inp tail] \
        [list DUM $w_pair $l_pair vss vss vss down] \
        [list XMP2L $w_second $l_second left2 left tail2 down] \
        [list XMP2R $w_second $l_second right2 right tail2 down]]] \
    [list res down [list 2 $res_segments [expr {$l_load_res / $res_segments}] \
        {vdd left vdd right}]]]

# Channel tracks from the bottom, one channel below every band and one on
# top. A net that reaches a channel from both sides gets one track for the
# pins that come up (net:b) and one for those that come down (net:a), so
# that the stubs never cross. Channel 6 holds every fast node, next to its
# own band, with quiet tracks between them.
set dacs {dac0 dac1 dac2 dac3 dacfix dachys}
set channels [list \
    [concat {vss itr} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    [concat {itr:b vss:b vss:a itr:a} $dacs] \
    {itr vss:b vss:a t0_n t1_n t2_n t3_n vdd} \
    {t0:b t1:b t2:b t3:b t0:a t1:a t2:a t3:a t0_n t1_n t2_n t3_n vdd hys out vss} \
    {gain:b vss:b fold:b ib left:b dac0 right:b dac1 tail:b dac2 tail2:b dac3 dacfix dachys
     tail:a vss:a tail2:a left:a vdd right:a left2 fold:a right2 gain:a} \
    {inp inn out vdd}]

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {left right gain fold out left2 right2 tail tail2} \
    {inp inn t0 t1 t2 t3 hys ib itr out vdd vss}
lay::write comparator build/gds/comparator.gds
quit -noprompt
