# Drawing procs shared by the core cells

namespace eval lay {
    variable cell ""
    variable pins [dict create]
    variable stubs {}
    variable tracks [dict create]
    variable risers [dict create]
    variable serial 0
}

# Snap to the 5 nm grid
proc lay::g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc lay::rect {layer x0 y0 x1 y1} {
    set xa [lay::g [expr {min($x0, $x1)}]]
    set xb [lay::g [expr {max($x0, $x1)}]]
    set ya [lay::g [expr {min($y0, $y1)}]]
    set yb [lay::g [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc lay::square {x y half} {
    set x [lay::g $x]
    set y [lay::g $y]
    box values [lay::g [expr {$x - $half}]]um [lay::g [expr {$y - $half}]]um \
        [lay::g [expr {$x + $half}]]um [lay::g [expr {$y + $half}]]um
}

proc lay::mcon {x y} {
    lay::square $x $y 0.085
    sky130::mcon_draw vert
}

proc lay::via1 {x y} {
    lay::square $x $y 0.13
    sky130::via1_draw
}

proc lay::via2 {x y} {
    lay::square $x $y 0.14
    sky130::via2_draw
}

proc lay::via3 {x y} {
    lay::square $x $y 0.16
    sky130::via3_draw
}

# Open a new top cell
proc lay::start {name} {
    variable cell $name
    variable pins [dict create]
    variable stubs {}
    variable tracks [dict create]
    variable risers [dict create]
    load $name
    box values 0 0 0 0
}

# Kit generator for each device kind, and its gate-to-poly-contact distance
proc lay::kind {type} {
    switch $type {
        n    {return {sky130_fd_pr__nfet_01v8 0.275 psd psc psub}}
        nlvt {return {sky130_fd_pr__nfet_01v8_lvt 0.275 psd psc psub}}
        p    {return {sky130_fd_pr__pfet_01v8 0.32 nsd nsc nwell}}
        plvt {return {sky130_fd_pr__pfet_01v8_lvt 0.32 nsd nsc nwell}}
    }
    error "unknown device kind $type"
}

# Draw one transistor in its own cell and place its centre at x, y
proc lay::mos {inst type w l x y drain gate source {tied 0}} {
    variable cell
    variable pins
    variable serial
    lassign [lay::kind $type] model reach
    set name ${cell}_[incr serial]
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 botc [expr {!$tied}]]]
    sky130::${model}_draw $params
    load $cell
    getcell $name child 0 0 parent [lay::g $x]um [lay::g $y]um

    # Record pins: drain and source strips, top gate contact
    set side [expr {$l / 2.0 + 0.145}]
    dict set pins $name [dict create inst $inst x $x y $y w $w l $l type $type \
        d [list [expr {$x - $side}] $drain] s [list [expr {$x + $side}] $source] \
        g [list $x $gate] gy [expr {$y + $w / 2.0 + $reach}] tied $tied \
        half [expr {$w / 2.0 + $reach + 0.165}]]
    return $name
}

# Place a row of single-finger devices with its ring's lower left corner at
# x0, y0. Each entry is {inst w l drain gate source}. A short device whose
# source is the ring's own supply loses its lower gate contact and takes its
# source down to the ring in li, because at 0.15 um the drain and source
# via pads would sit closer than the m1 and m2 rules allow.
proc lay::row {type x0 y0 entries} {
    set reach [lindex [lay::kind $type] 1]
    set supply [expr {[string match p* $type] ? "vdd" : "vss"}]
    set half 0
    foreach entry $entries {
        set half [expr {max($half, [lindex $entry 1] / 2.0 + $reach + 0.165)}]
    }
    set y [expr {$y0 + 0.345 + $half}]
    set x [expr {$x0 + 0.425}]
    set keys {}
    set ties {}
    foreach entry $entries {
        lassign $entry inst w l drain gate source
        set x [expr {$x + $l / 2.0 + 0.29}]
        set tied [expr {$l < 0.4 && $source eq $supply}]
        set key [lay::mos $inst $type $w $l $x $y $drain $gate $source $tied]
        lappend keys $key
        if {$tied} {lappend ties [expr {$x + $l / 2.0 + 0.145}]}
        set x [expr {$x + $l / 2.0 + 0.29 + 0.28}]
    }
    set ring [lay::ring $type [expr {$x0 + 0.425}] [expr {$y - $half}] \
        [expr {$x - 0.28}] [expr {$y + $half}]]
    foreach tie $ties {
        lay::rect li [expr {$tie - 0.085}] [lindex $ring 1] [expr {$tie + 0.085}] $y
    }
    return [list $ring $keys]
}

# Guard ring around a core box, spaced as the kit generator spaces its own.
# Returns the ring's centre lines {left bottom right top}.
proc lay::ring {type x0 y0 x1 y1} {
    lassign [lay::kind $type] model reach plus contact sub
    set gx [expr {$x1 - $x0 + 0.85}]
    set gy [expr {$y1 - $y0 + 0.69}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    set params [dict merge $sky130::ruleset [list plus_diff_type $plus \
        plus_contact_type $contact sub_type $sub full_metal 1]]
    lay::square $cx $cy 0
    sky130::guard_ring $gx $gy $params
    return [list [expr {$cx - $gx / 2.0}] [expr {$cy - $gy / 2.0}] \
        [expr {$cx + $gx / 2.0}] [expr {$cy + $gy / 2.0}]]
}

# Two matched res_high_po_0p35 resistors of the given segments each, drawn
# as one array of vertical bars centred at cx, cy with the two interleaved.
# Series jumpers are m2 over the bar heads, the first resistor's at the outer
# end of each head and the second's further in, so the two never cross.
# Returns {ring ends}, ends being {x y} of each resistor's first and last bar
# at the bottom heads.
proc lay::resistors {segments length cx cy} {
    variable cell
    variable serial
    set count [expr {2 * $segments}]
    set name ${cell}_[incr serial]
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $length nx $count snake 0 guard 1]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    load $cell
    getcell $name child 0 0 parent [lay::g $cx]um [lay::g $cy]um

    set head [expr {$length / 2.0}]
    set ends {}
    foreach first {0 1} offset {1.75 1.05} {
        set chain {}
        for {set i $first} {$i < $count} {incr i 2} {
            lappend chain [expr {$cx + ($i - ($count - 1) / 2.0) * 0.83}]
        }
        for {set j 0} {$j < [llength $chain] - 1} {incr j} {
            set sign [expr {$j % 2 == 0 ? 1 : -1}]
            set y [expr {$cy + $sign * ($head + $offset)}]
            set xa [lindex $chain $j]
            set xb [lindex $chain [expr {$j + 1}]]
            lay::via1 $xa $y
            lay::via1 $xb $y
            lay::rect m2 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
        }
        set bottom [expr {$cy - $head - 1.75}]
        lappend ends [list [lindex $chain 0] $bottom] [list [lindex $chain end] $bottom]
    }
    set ring [list [expr {$cx - ($count - 1) / 2.0 * 0.83 - 0.74}] \
        [expr {$cy - $head - 2.645}] [expr {$cx + ($count - 1) / 2.0 * 0.83 + 0.74}] \
        [expr {$cy + $head + 2.645}]]
    return [list $ring $ends]
}

# Tie a ring corner through m1 and m2 down to its supply track
proc lay::ringtap {ring corner net ytrack} {
    lassign $ring left bottom right top
    set x [expr {$corner eq "left" ? $left : $right}]
    lay::mcon $x $bottom
    lay::stub $x $bottom $ytrack $net
}

# Vertical m2 from a via1 at y0 to a via2 at y1. A stub that lands next to
# a via2 of its own net on the same track joins that via with a short m2 jog
# instead, because two via2 cuts that close break the cut spacing rule.
proc lay::stub {x y0 y1 net} {
    variable stubs
    variable tracks
    lay::via1 $x $y0
    lay::rect m2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    set key "$net [lay::g $y1]"
    if {[dict exists $tracks $key]} {
        foreach other [dict get $tracks $key] {
            if {abs($other - $x) < 0.5} {
                lay::rect m2 $x [expr {$y1 - 0.19}] $other [expr {$y1 + 0.19}]
                lappend stubs [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
                lappend stubs [list $other [expr {$y1 - 0.13}] [expr {$y1 + 0.13}] $net]
                return
            }
        }
    }
    lay::via2 $x $y1
    lappend stubs [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
    dict lappend tracks $key $x
}

# Pin of a device: its net and the point where a stub starts
proc lay::pin {key term} {
    variable pins
    set dev [dict get $pins $key]
    lassign [dict get $dev $term] x net
    if {$term eq "g"} {
        return [list $net $x [dict get $dev gy]]
    }
    set bottom [expr {[dict get $dev y] - [dict get $dev w] / 2.0 + 0.13}]
    return [list $net $x $bottom]
}

# Drop the gates of a row up and its drains and sources down to their tracks.
# The track height of each net comes from the channel dictionaries.
proc lay::wire {keys above below} {
    variable pins
    foreach key $keys {
        lassign [lay::pin $key g] net x y
        lay::stub $x $y [dict get $above $net] $net
        foreach term {d s} {
            if {$term eq "s" && [dict get $pins $key tied]} continue
            lassign [lay::pin $key $term] net x y
            lay::stub $x $y [dict get $below $net] $net
        }
    }
}

# Channel tracks from a base height, one net a track, pitch 0.7 um
proc lay::channel {base nets} {
    set found [dict create]
    set y $base
    foreach net $nets {
        dict set found $net [lay::g $y]
        set y [expr {$y + 0.7}]
    }
    return $found
}

# m4 riser joining every track of a net, placed at x
proc lay::riser {net x} {
    variable risers
    dict set risers $net $x
}

# Draw tracks and risers once every stub is placed
proc lay::finish {} {
    variable tracks
    variable risers
    set heights [dict create]
    dict for {key xs} $tracks {
        lassign $key net y
        if {[dict exists $risers $net]} {
            lappend xs [dict get $risers $net]
            dict lappend heights $net $y
        }
        set xs [lsort -real $xs]
        lay::rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.165}] \
            [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.165}]
    }
    dict for {net ys} $heights {
        if {[llength [lsort -unique $ys]] < 2} {
            error "riser of $net joins a single track"
        }
    }
    dict for {key xs} $tracks {
        lassign $key net y
        foreach other [dict keys $tracks] {
            if {[lindex $other 0] eq $net && [lindex $other 1] != $y && ![dict exists $risers $net]} {
                error "$net has tracks at several heights and no riser"
            }
        }
    }
    dict for {net x} $risers {
        set ys [lsort -real -unique [dict get $heights $net]]
        foreach y $ys {lay::via3 $x $y}
        lay::rect m4 [expr {$x - 0.165}] [expr {[lindex $ys 0] - 0.165}] \
            [expr {$x + 0.165}] [expr {[lindex $ys end] + 0.165}]
    }
    lay::check
}

# Refuse m2 stubs of different nets that come closer than the m2 rules allow
proc lay::check {} {
    variable stubs
    set count [llength $stubs]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] xa lowa higha neta
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] xb lowb highb netb
            if {$neta eq $netb} continue
            if {abs($xa - $xb) < 0.42 && $lowa < $highb + 0.32 && $lowb < $higha + 0.32} {
                lappend clashes "$neta and $netb at x [lay::g $xa] and [lay::g $xb], y [lay::g $lowa] to [lay::g $higha]"
            }
        }
    }
    if {[llength $clashes]} {
        error "m2 stubs clash: [join $clashes {; }]"
    }
}

# Label a port on the m3 track of its net, clear of the vias at the riser
proc lay::port {net} {
    variable tracks
    variable risers
    foreach key [dict keys $tracks] {
        lassign $key name y
        if {$name ne $net} continue
        if {[dict exists $risers $net]} {
            set x [expr {[dict get $risers $net] + 0.5}]
        } else {
            set x [expr {[lindex [lsort -real [dict get $tracks $key]] 0] + 0.5}]
        }
        lay::square $x $y 0
        label $net c metal3
        return
    }
    error "no track for port $net"
}

# Flatten the drawing into the named cell and write its GDS
proc lay::write {name path} {
    variable cell
    load $cell
    select top cell
    flatten $name
    load $name
    cellname delete $cell
    gds write $path
}
