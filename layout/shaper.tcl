# Shaper with pole-zero network

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/shaper.spice
set c_pz 4.32;      set pz_units 3
set c_s 2.2
set w_mpz 11;       set l_mpz 2
set w_cpz 8;        set l_cpz 0.35
set w_ref 1;        set l_ref 8
set w_tail 7;       set l_tail 8
set w_pair 10;      set l_pair 0.5
set w_mirror 8;     set l_mirror 1
set w_follow 8;     set l_follow 0.5
set w_fsink 0.5;    set l_fsink 8
set l_rs 1601.6;    set rs_segments 32

lay::start shaper_draw

# Cs and the Cpz units sit in one MIM array inside a ring of dummy units,
# with Rs beside its upper row so that fb stays in one channel
set dummy [list DUM $c_pz vss vss]
set ends [lrepeat [expr {$pz_units + 3}] $dummy]
set middle [list $dummy]
for {set i 1} {$i <= $pz_units} {incr i} {
    lappend middle [list XCpz$i $c_pz cin sin]
    if {$i == 2} {lappend middle [list XCs $c_s sin fb]}
}
lappend middle $dummy

# Mpz units in one deep n-well row between dummies, bodies on cin; each
# cascode and the follower in a deep n-well of its own, body on its source.
# The follower sits beside the amplifier pair with its gate facing the
# amplifier output's channel, so amp stays short and needs no riser across
# a band.
set units [list [list DUM $w_mpz $l_mpz cin cin cin]]
set cascodes {}
for {set i 1} {$i <= $pz_units} {incr i} {
    lappend units [list XMpz$i $w_mpz $l_mpz pz$i vfb cin]
    lappend cascodes [list nlvt down [list [list XMcpz$i $w_cpz $l_cpz sin vfb pz$i]] pz$i]
}
lappend units [list DUM $w_mpz $l_mpz cin cin cin]

set bands {}
lappend bands [list [list cap up $ends]]
lappend bands [list [list cap up $middle]]
lappend bands [list [list cap up $ends] \
    [list res down [list 1 $rs_segments [expr {$l_rs / $rs_segments}] {sin fb}]]]
lappend bands [list [list n down $units cin]]
lappend bands $cascodes
lappend bands [list \
    [list n up [list \
        [list XMtail $w_tail $l_tail tail ib vss] \
        [list XMa $w_pair $l_pair na vshin tail down] \
        [list XMb $w_pair $l_pair amp sin tail down]]] \
    [list nlvt down [list [list XMfo $w_follow $l_follow vdd amp shp]] shp] \
    [list n down [list \
        [list XMfs $w_fsink $l_fsink shp ib vss] \
        [list XMb0 $w_ref $l_ref ib ib vss]]]]
lappend bands [list \
    [list plvt down [list \
        [list XMpa $w_mirror $l_mirror na na vdd] \
        [list XMpb $w_mirror $l_mirror amp na vdd down]]]]

# Channel tracks from the bottom, one channel below every band and one on
# top. A net that reaches a channel from both sides gets one track for the
# pins that come up (net:b) and one for those that come down (net:a). The
# amplifier output has quiet neighbours only, because its coupling into the
# mirror gate (na) and into vshin costs the shaper loop several degrees. The
# empty last track of channel 5 keeps the deep n-wells of bands 4 and 5 the
# 6.3 um apart that dnwell.2 asks.
set channels {
    {vss}
    {vss}
    {sin:b -- vss:b cin fb:b fb:a vss:a --- sin:a}
    {vss cin pz1 pz2 pz3 vdd}
    {vfb cin sin pz1 pz2 pz3 vdd}
    {vfb -- sin --- vshin vdd shp ib vss -}
    {amp:b - tail na:b ib vss:b vdd na:a vss:a - amp:a}
    {-}
}

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {sin amp shp fb} {cin sin amp fb shp vfb vshin ib vdd vss} 2.1
lay::write shaper build/gds/shaper.gds
quit -noprompt
