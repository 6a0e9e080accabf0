# Shaper with pole-zero network

source [file join [file dirname [info script]] common.tcl]

# Device sizes, as in cells/shaper.spice
set c_unit 2.09;    set pz_units 10
set c_s 2.59
set w_mpz 0.42;     set l_mpz 8
set w_ref 1;        set l_ref 8
set w_pref 4;       set l_pref 4
set w_cref 0.5;     set l_cref 8
set w_pcas 1;       set l_pcas 2
set w_tail 2;       set l_tail 8
set w_pair 8;       set l_pair 1
set w_fold 10;      set l_fold 4
set w_cas 4;        set l_cas 0.5
set w_mirror 1;     set l_mirror 2
set l_rs 751.7;     set rs_segments 16

lay::start shaper_draw

# Capacitor rows: Cs and the Cpz units inside a ring of dummies
set dummy [list DUM $c_unit vss vss]
set caps {}
for {set i 1} {$i <= $pz_units} {incr i} {lappend caps [list XCpz$i $c_unit cin sin]}
set top_row [list $dummy]
set bottom_row [list $dummy]
foreach cap [lrange $caps 0 4] {lappend bottom_row $cap}
foreach cap [lrange $caps 5 end] {lappend top_row $cap}
lappend bottom_row $dummy
lappend top_row [list XCs $c_s sin fb] $dummy
set ends [lrepeat 8 $dummy]

# Mpz units in one deep n-well row, bodies on cin
set units [list [list DUM $w_mpz $l_mpz cin cin cin]]
for {set i 1} {$i <= $pz_units} {incr i} {
    lappend units [list XMpz${i}_1 $w_mpz $l_mpz sin vfb =pz$i] \
        [list XMpz${i}_2 $w_mpz $l_mpz =pz$i vfb cin]
}
lappend units [list DUM $w_mpz $l_mpz cin cin cin]

set bands {}
lappend bands [list [list cap up $ends]]
lappend bands [list [list cap up $bottom_row]]
lappend bands [list [list cap up $top_row]]
lappend bands [list [list cap up $ends]]
lappend bands [list [list n down $units cin]]
lappend bands [list \
    [list n up [list \
        [list XMb0 $w_ref $l_ref ib ib vss] \
        [list XMb1 $w_ref $l_ref pb ib vss] \
        [list XMb3 $w_cref $l_cref vcp ib vss] \
        [list XMtail $w_tail $l_tail tail ib vss] \
        [list XMn1 $w_mirror $l_mirror na na vss] \
        [list XMn2 $w_mirror $l_mirror shp na vss]]] \
    [list n up [list \
        [list XMa $w_pair $l_pair folda vshin tail] \
        [list XMb $w_pair $l_pair foldb sin tail]]]]
lappend bands [list \
    [list plvt down [list \
        [list XMb2 $w_pref $l_pref pb pb vdd] \
        [list XMb4 $w_pcas $l_pcas vcp vcp vdd] \
        [list XMp1 $w_fold $l_fold folda pb vdd down] \
        [list XMp2 $w_fold $l_fold foldb pb vdd down] \
        [list XMc1 $w_cas $l_cas na vcp folda] \
        [list XMc2 $w_cas $l_cas shp vcp foldb]]] \
    [list res down [list 1 $rs_segments [expr {$l_rs / $rs_segments}] {sin fb}]]]

set channels {
    {vss}
    {vss}
    {vss cin sin}
    {vss cin sin fb}
    {vss cin sin vdd}
    {vfb}
    {vshin ib vss:b tail na:b shp:b vcp:b pb:b folda:b foldb:b sin:b
     sin:a fb foldb:a folda:a pb:a vcp:a shp:a na:a vdd vss:a}
    {vcp}
}

lassign [lay::bands 0 0 $bands $channels] tracks placed
lay::connect $tracks $placed
lay::finish {sin shp fb folda foldb} {cin sin shp fb vfb vshin ib vdd vss}
lay::write shaper build/gds/shaper.gds
quit -noprompt
