# Charge amplifier

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/csa.spice
set w_ref 0.5;     set l_ref 8
set w_pref 2;      set l_pref 4
set w_pcas 1;      set l_pcas 4
set w_diode 1;     set l_diode 2
set w_filter 10;   set l_filter 10
set w_input 5;     set l_input 0.5;   set input_fingers 8
set w_sink 3;      set l_sink 8;      set sink_fingers 2
set w_cas 4;       set l_cas 0.5
set w_load 8;      set l_load 4
set w_follow 4;    set l_follow 0.5;  set follow_fingers 4
set w_fsink 2.5;   set l_fsink 8
set w_mf 0.42;     set l_mf 8
set c_unit 2.09
set c_tp 2
set l_filter_res 199.5
set l_load_res 601.2

lay::start csa_draw

# Copies of one device, one entry a finger
proc fingers {count entry} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {lappend found $entry}
    return $found
}

set dummy_cap [list DUM $c_unit vss vss]
set bands {}
lappend bands [list [list cap up [list $dummy_cap $dummy_cap $dummy_cap $dummy_cap]]]
lappend bands [list [list cap up [list $dummy_cap [list XCf $c_unit in out] \
    [list XCtp $c_tp tp in] $dummy_cap]]]
lappend bands [list [list cap up [list $dummy_cap $dummy_cap $dummy_cap $dummy_cap]]]
lappend bands [list \
    [list n down [list \
        [list DUM $w_mf $l_mf out out out] \
        [list XMf1 $w_mf $l_mf in vfb mf1] \
        [list XMf2 $w_mf $l_mf mf1 vfb out] \
        [list DUM $w_mf $l_mf out out out]] out] \
    [list nlvt down [fingers $follow_fingers [list XMso $w_follow $l_follow vdd fg out]]] \
    [list n down [list \
        [list XMsob $w_fsink $l_fsink out ib vss down] \
        [list XMb0 $w_ref $l_ref ib ib vss] \
        [list XMb1 $w_ref $l_ref pb ib vss down]]]]
lappend bands [list \
    [list n up [concat \
        [fingers $sink_fingers [list XMsink $w_sink $l_sink fold ibf vss down]] \
        [list [list XMcas $w_cas $l_cas core vcn fold down]] \
        [list [list XMb4 $w_diode $l_diode vcn vcn vcm]] \
        [list [list XMb5 $w_diode $l_diode vcm vcm vss]]]] \
    [list n up [fingers 2 [list XCfl $w_filter $l_filter vss ibf vss down]]] \
    [list res up [list 1 2 [expr {$l_filter_res / 2}] {ib ibf}]]]
lappend bands [list \
    [list plvt down [concat \
        [fingers $input_fingers [list XM1 $w_input $l_input fold in vdd]] \
        [list [list XMload $w_load $l_load core pb vdd down]] \
        [list [list XMb2 $w_pref $l_pref pb pb vdd]] \
        [list [list XMb3 $w_pcas $l_pcas vcn pb vdd down]]]] \
    [list res down [list 1 8 [expr {$l_load_res / 8}] {core vss}]]]

set channels {
    {vss}
    {vss}
    {vss tp in out}
    {vss:b out in mf1 ib pb vdd vss:a}
    {vfb fg ib ibf vcn}
    {vcm vss:b fold:b core:b vcn:b vcn:a core:a fold:a pb vdd vss:a}
    {in}
}

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {in out fold core fg} {in core fg out tp vfb ib vdd vss}
lay::write csa build/gds/csa.gds
quit -noprompt
