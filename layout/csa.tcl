# Charge amplifier

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/csa.spice
set w_ref 1;       set l_ref 8
set w_pref 8;      set l_pref 8
set w_pcas 4;      set l_pcas 8
set w_diode 1;     set l_diode 2;     set l_diode2 4
set w_filter 10;   set l_filter 10
set w_input 5;     set l_input 0.5;   set input_fingers 8
set w_sink 7;      set l_sink 8;      set sink_fingers 2
set w_cas 8;       set l_cas 1
set w_load 20;     set l_load 8
set w_loadc 10;    set l_loadc 0.5
set w_follow 4;    set l_follow 0.5;  set follow_fingers 4
set w_fsink 3;     set l_fsink 8
set w_mf 11;       set l_mf 2
set w_mcf 8;       set l_mcf 0.35
set c_f 4.32
set c_tp 2
set c_c 7.6
set l_degen 250
set l_filter_res 199.5
set l_cas_res 150
set l_sink_res 18.3
set l_fsink_res 26

lay::start csa_draw

# Copies of one device, one entry a finger
proc fingers {count entry} {
    set found {}
    for {set i 0} {$i < $count} {incr i} {lappend found $entry}
    return $found
}

# Resistor rows: one chain of segments near 25 um each
proc chain {length first last} {
    set segments [expr {max(1, round($length / 25.0))}]
    return [list res up [list 1 $segments [expr {$length / double($segments)}] \
        [list $first $last]]]
}

# Bands from the bottom, each a list of rings placed left to right:
# {kind sides entries ?body?}, entries {inst w l drain gate source ?gateside?}.
# Cf and Ctp sit in one MIM array inside a ring of dummy units. The input
# device, its cascode Mcf and the feedback devices sit in the band right
# above the array, so the amplifier input and output stay in the two
# channels next to it and need no riser across the cell. The input fingers
# have a ring of their own, so their gates are not centred in a tall row.
set dummy [list DUM $c_f vss vss]
set bands {}
lappend bands [list [list cap up [list $dummy $dummy $dummy $dummy]]]
lappend bands [list [list cap up [list $dummy [list XCf $c_f in out] \
    [list XCtp $c_tp tp in] $dummy]]]
lappend bands [list [list cap up [list $dummy $dummy $dummy $dummy]]]
lappend bands [list \
    [list plvt up [fingers $input_fingers [list XM1 $w_input $l_input fold in vdd down]]] \
    [list nlvt down [list [list XMcf $w_mcf $l_mcf in vfb fx]] fx] \
    [list cap up [list [list XCc $c_c core vss]]] \
    [list n down [list \
        [list DUM $w_mf $l_mf out out out] \
        [list XMf $w_mf $l_mf fx vfb out] \
        [list DUM $w_mf $l_mf out out out]] out] \
    [list nlvt down [fingers $follow_fingers [list XMso $w_follow $l_follow vdd fg out]]] \
    [list n down [list [list XMsob $w_fsink $l_fsink out ibf ssob]]]]
lappend bands [list \
    [list n down [concat \
        [fingers $sink_fingers [list XMsink $w_sink $l_sink fold ibf ssink]] \
        [list [list XMb4 $w_diode $l_diode vcn vcn vcm]] \
        [list [list XMb5 $w_diode $l_diode2 vcm vcm vss]] \
        [list [list XMb0 $w_ref $l_ref ib ib sb0]] \
        [list [list XMb1 $w_ref $l_ref pbc ibf sb1]] \
        [list [list XMcas $w_cas $l_cas core vcn fold]]]] \
    [list plvt down [concat \
        [list [list XMloadc $w_loadc $l_loadc core pbc =lc]] \
        [list [list XMload $w_load $l_load =lc pb vdd]] \
        [list [list XMb2 $w_pref $l_pref pb pb vdd]] \
        [list [list XMb3 $w_pcas $l_pcas vcn pb vdd]]]] \
    [list n up [concat \
        [fingers 2 [list XCfl $w_filter $l_filter vss ibf vss]] \
        [fingers 2 [list XCvcn $w_filter $l_filter vss vcn vss]]]]]
lappend bands [list \
    [chain $l_degen sb0 vss] \
    [chain $l_degen sb1 vss] \
    [chain $l_filter_res ib ibf] \
    [chain $l_cas_res pb pbc] \
    [chain $l_sink_res ssink vss] \
    [chain $l_fsink_res ssob vss]]

# Channel tracks from the bottom, one channel below every band and one on
# top. A net that reaches a channel from both sides gets one track for the
# pins that come up (net:b) and one for those that come down (net:a). Empty
# tracks (-, --) keep the input and output away from their neighbours.
set channels {
    {vss}
    {vss}
    {vss tp - in -- out}
    {vss vdd - in -- fx out ssob}
    {vfb fg ibf vdd:b fold:b core fold:a vcn pb vdd:a vss pbc ib vcm ssink sb1 sb0}
    {vss:b vcn ibf:b ibf:a vss:a sb0 sb1 ib pb:b pb:a pbc:b pbc:a ssink ssob}
    {vss}
}

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {in out fold core fg fx} {in core fg out tp vfb ib vdd vss} 2.1
lay::write csa build/gds/csa.gds
quit -noprompt
