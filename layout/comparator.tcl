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

# Bands from the bottom, each a list of rings placed left to right:
# {kind sides entries ?body?}, entries {inst w l drain gate source ?gateside?}.
# The load resistors are two interleaved chains {chains segments length ends}.
# Band 3 runs every fast node (left, right, left2, right2, tail, tail2,
# fold, gain, out) into channel 4 from band 3 below and band 4 above, so none
# of them needs a riser.
set bands {}
lappend bands [list [list n down [list $dummy_unit \
    [unit XMU3_0 dac3] [unit XMU2_0 dac2] [unit XMU3_1 dac3] [ref 1] [ref 2] \
    [unit XMU0_0 dac0] [unit XMUFIX dacfix] [ref 3] [ref 4] \
    [unit XMU3_2 dac3] [unit XMU2_1 dac2] [unit XMU3_3 dac3] $dummy_unit]]]
lappend bands [list [list n down [list $dummy_unit \
    [unit XMU3_4 dac3] [unit XMU2_2 dac2] [unit XMU3_5 dac3] [ref 5] [ref 6] \
    [unit XMU1_0 dac1] [ref 7] [unit XMU1_1 dac1] [ref 8] [ref 9] \
    [unit XMU3_6 dac3] [unit XMU2_3 dac2] [unit XMU3_7 dac3] $dummy_unit]]]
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
lappend bands [list \
    [list n up [list \
        [list XMO2D $w_load $l_load fold fold vss] \
        [list XMO2N $w_load $l_load gain fold vss]]] \
    [list n down [list \
        [list XMOUTN $w_outn $l_outn out gain vss]]] \
    [list n up [list \
        [list DUM $w_mirror $l_mirror vss vss vss] \
        [list XMTAIL_1 $w_mirror $l_mirror tail ib vss] \
        [list XMBIAS_1 $w_mirror $l_mirror ib ib vss] \
        [list XMTAIL2 $w_mirror $l_mirror tail2 ib vss] \
        [list XMBIAS_2 $w_mirror $l_mirror ib ib vss] \
        [list XMTAIL_2 $w_mirror $l_mirror tail ib vss] \
        [list DUM $w_mirror $l_mirror vss vss vss]]] \
    [list n up [list \
        [list XMSL0 $w_steer $l_steer left t0_n dac0 down] \
        [list XMSR0 $w_steer $l_steer right t0 dac0 down] \
        [list XMSL1 $w_steer $l_steer left t1_n dac1 down] \
        [list XMSR1 $w_steer $l_steer right t1 dac1 down] \
        [list XMSL2 $w_steer $l_steer left t2_n dac2 down] \
        [list XMSR2 $w_steer $l_steer right t2 dac2 down] \
        [list XMSL3 $w_steer $l_steer left t3_n dac3 down] \
        [list XMSR3 $w_steer $l_steer right t3 dac3 down] \
        [list XMSFIX $w_steer $l_steer left vdd dacfix down]]]]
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
# top. Channel 4 holds every fast node, with one track for the pins that come
# up from band 3 (net:b) and one for those that come down from band 4
# (net:a), so that the stubs never cross and no riser spans a band. The fast
# tracks sit next to their own band, with quiet tracks between them.
set channels {
    {vss itr dac3 dac2 dac0 dacfix}
    {vss itr dac3 dac2 dac1}
    {vss itr t0_n t1_n t2_n t3_n vdd}
    {t0 t1 t2 t3 t0_n t1_n t2_n t3_n vdd vss out}
    {gain:b vss:b fold:b ib left:b dac0 right:b dac1 tail:b dac2 tail2:b dac3 dacfix
     tail:a vss:a tail2:a left:a vdd right:a left2 fold:a right2 gain:a}
    {inp inn out vdd}
}

# Stack channels and bands
lassign [lay::bands 0 0 $bands $channels] tracks placed

lay::connect $tracks $placed

lay::finish {left right gain fold out left2 right2 tail tail2} \
    {inp inn t0 t1 t2 t3 ib itr out vdd vss}
lay::write comparator build/gds/comparator.gds
quit -noprompt
