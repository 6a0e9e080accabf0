# Comparator with trim DAC

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/comparator.spice
set w_mirror 2;    set l_mirror 2
set w_pair 5;      set l_pair 1
set w_second 2;    set l_second 1
set w_load 0.5;    set l_load 1
set w_outn 0.42;   set l_outn 0.5
set w_outp 0.84;   set l_outp 0.5
set w_inv 0.42;    set l_inv 0.15
set w_steer 0.42;  set l_steer 0.5
set w_unit 1;      set l_unit 4
set w_ref 1;       set l_ref 4.4
set l_load_res 442.6
set res_segments 8

lay::start comparator_draw

# Rows from the bottom, each {kind name entries}; entries are {inst w l d g s}
proc unit {name drain} {
    global w_unit l_unit
    return [list $name $w_unit $l_unit $drain itr vss]
}
proc ref {index} {
    global w_ref l_ref
    return [list XMREF_$index $w_ref $l_ref itr itr vss]
}
set dummy_unit [list DUM $w_unit $l_unit vss vss vss]

set rows {}
lappend rows [list n dac_a [list $dummy_unit \
    [unit XMU3_0 dac3] [unit XMU2_0 dac2] [unit XMU3_1 dac3] [ref 1] [ref 2] \
    [unit XMU0_0 dac0] [unit XMUFIX dacfix] [ref 3] [ref 4] \
    [unit XMU3_2 dac3] [unit XMU2_1 dac2] [unit XMU3_3 dac3] $dummy_unit]]
lappend rows [list n dac_b [list $dummy_unit \
    [unit XMU3_4 dac3] [unit XMU2_2 dac2] [unit XMU3_5 dac3] [ref 5] [ref 6] \
    [unit XMU1_0 dac1] [ref 7] [unit XMU1_1 dac1] [ref 8] [ref 9] \
    [unit XMU3_6 dac3] [unit XMU2_3 dac2] [unit XMU3_7 dac3] $dummy_unit]]
lappend rows [list n steer [list \
    [list XMSL0 $w_steer $l_steer left t0_n dac0] \
    [list XMSR0 $w_steer $l_steer right t0 dac0] \
    [list XMSL1 $w_steer $l_steer left t1_n dac1] \
    [list XMSR1 $w_steer $l_steer right t1 dac1] \
    [list XMSL2 $w_steer $l_steer left t2_n dac2] \
    [list XMSR2 $w_steer $l_steer right t2 dac2] \
    [list XMSL3 $w_steer $l_steer left t3_n dac3] \
    [list XMSR3 $w_steer $l_steer right t3 dac3] \
    [list XMSFIX $w_steer $l_steer left vdd dacfix] \
    [list XMTN0 $w_inv $l_inv t0_n t0 vss] \
    [list XMTN1 $w_inv $l_inv t1_n t1 vss] \
    [list XMTN2 $w_inv $l_inv t2_n t2 vss] \
    [list XMTN3 $w_inv $l_inv t3_n t3 vss] \
    [list XMO2D $w_load $l_load fold fold vss] \
    [list XMO2N $w_load $l_load gain fold vss] \
    [list XMOUTN $w_outn $l_outn out gain vss]]]
lappend rows [list p inverters [list \
    [list XMTP0 $w_inv $l_inv t0_n t0 vdd] \
    [list XMTP1 $w_inv $l_inv t1_n t1 vdd] \
    [list XMTP2 $w_inv $l_inv t2_n t2 vdd] \
    [list XMTP3 $w_inv $l_inv t3_n t3 vdd] \
    [list XMOUTP $w_outp $l_outp out gain vdd]]]
lappend rows [list plvt loads [list \
    [list XMO2P $w_load $l_load gain left2 vdd] \
    [list XMD2L $w_load $l_load left2 left2 vdd] \
    [list XMD2R $w_load $l_load right2 right2 vdd] \
    [list XMO2F $w_load $l_load fold right2 vdd]]]
lappend rows [list nlvt pair [list \
    [list DUM $w_pair $l_pair vss vss vss] \
    [list XMINA1 $w_pair $l_pair left inp tail] \
    [list XMINB1 $w_pair $l_pair right inn tail] \
    [list XMINB2 $w_pair $l_pair right inn tail] \
    [list XMINA2 $w_pair $l_pair left inp tail] \
    [list DUM $w_pair $l_pair vss vss vss] \
    [list XMP2L $w_second $l_second left2 left tail2] \
    [list XMP2R $w_second $l_second right2 right tail2]]]
lappend rows [list n mirror [list \
    [list DUM $w_mirror $l_mirror vss vss vss] \
    [list XMTAIL_1 $w_mirror $l_mirror tail ib vss] \
    [list XMBIAS_1 $w_mirror $l_mirror ib ib vss] \
    [list XMTAIL2 $w_mirror $l_mirror tail2 ib vss] \
    [list XMBIAS_2 $w_mirror $l_mirror ib ib vss] \
    [list XMTAIL_2 $w_mirror $l_mirror tail ib vss] \
    [list DUM $w_mirror $l_mirror vss vss vss]]]

# Channel tracks, from the bottom; the drains and sources of the row above
# take the upper tracks, the gates of the row below the lower ones
set channels {
    {vss itr dac3 dac2 dac0 dacfix}
    {vss itr dac3 dac2 dac1}
    {vss itr dac0 dac1 dac2 dac3 dacfix vdd left right t0_n t1_n t2_n t3_n fold gain out}
    {t0 t1 t2 t3 t0_n t1_n t2_n t3_n vdd fold gain out}
    {t0 t1 t2 t3 vdd gain left2 right2 fold}
    {left2 right2 vss left right tail tail2}
    {inp inn left right vss tail ib tail2}
    {vss ib}
}

# Stack channels and rows
set margin 0.9
set y 0
set tracks {}
set rings {}
set index 0
foreach row $rows {
    set channel [lay::channel $y [lindex $channels $index]]
    lappend tracks $channel
    set y [expr {$y + 0.7 * ([dict size $channel] - 1) + $margin}]
    lassign $row kind name entries
    lassign [lay::row $kind 0 $y $entries] ring keys
    lappend rings [list $ring $keys]
    set y [expr {[lindex $ring 3] + $margin}]
    incr index
}
lappend tracks [lay::channel $y [lindex $channels $index]]

# Wire every row to the channels below and above it
set index 0
foreach row $rows placed $rings {
    lassign $row kind name entries
    lassign $placed ring keys
    set below [lindex $tracks $index]
    set above [lindex $tracks [expr {$index + 1}]]
    lay::wire $keys $above $below
    set supply [expr {[string match p* $kind] ? "vdd" : "vss"}]
    lay::ringtap $ring left $supply [dict get $below $supply]
    lay::ringtap $ring right $supply [dict get $below $supply]
    incr index
}

# Load resistors beside the upper rows, their ends dropped to the steering channel
set steer_tracks [lindex $tracks 2]
set right_edge 0
foreach placed [lrange $rings 2 end] {
    set right_edge [expr {max($right_edge, [lindex $placed 0 2])}]
}
set res_bottom [expr {[lindex [lsort -real [dict values $steer_tracks]] end] + $margin}]
set res_x [expr {$right_edge + 2.0 + $res_segments * 0.83}]
set res_y [expr {$res_bottom + $l_load_res / $res_segments / 2.0 + 2.645}]
lassign [lay::resistors $res_segments [expr {$l_load_res / $res_segments}] $res_x $res_y] res_ring ends
foreach end $ends net {vdd left vdd right} {
    lassign $end x y
    lay::stub $x $y [dict get $steer_tracks $net] $net
}
lay::ringtap $res_ring left vss [dict get $steer_tracks vss]

# Risers at the left edge, one a net
set x -1.2
foreach net {vss vdd itr dac0 dac1 dac2 dac3 dacfix left right t0 t1 t2 t3
             t0_n t1_n t2_n t3_n fold gain out left2 right2 tail tail2 ib} {
    lay::riser $net $x
    set x [expr {$x - 0.7}]
}
lay::finish

foreach net {inp inn t0 t1 t2 t3 ib itr out vdd vss} {
    lay::port $net
}
file mkdir build/gds
lay::write comparator build/gds/comparator.gds
quit -noprompt
