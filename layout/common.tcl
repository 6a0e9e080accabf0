# Drawing procs shared by the core cells

namespace eval lay {
    variable keepout {}
    variable cell ""
    variable pins [dict create]
    variable stubs {}
    variable tracks [dict create]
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

# Open a new drawing cell
proc lay::start {name} {
    variable keepout {}
    variable cell $name
    variable pins [dict create]
    variable stubs {}
    variable tracks [dict create]
    load $name
    box values 0 0 0 0
}

# Kit generator, gate-to-poly-contact distance and ring layers of each kind
proc lay::kind {type} {
    switch $type {
        n    {return {sky130_fd_pr__nfet_01v8 0.275 psd psc psub vss}}
        nlvt {return {sky130_fd_pr__nfet_01v8_lvt 0.275 psd psc psub vss}}
        p    {return {sky130_fd_pr__pfet_01v8 0.32 nsd nsc nwell vdd}}
        plvt {return {sky130_fd_pr__pfet_01v8_lvt 0.32 nsd nsc nwell vdd}}
    }
    error "unknown device kind $type"
}

# Draw a kit device in a cell of its own and place its origin at x, y
proc lay::generate {model params x y} {
    variable cell
    variable serial
    set name ${cell}_[incr serial]
    load $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
    load $cell
    getcell $name child 0 0 parent [lay::g $x]um [lay::g $y]um
    return $name
}

# One single-finger transistor centred at x, y. Drain and source stubs leave
# their strips towards sides (up or down), the gate from its contact towards
# gateside. A device whose gate is its drain is joined in m1 instead.
proc lay::mos {inst type w l x y drain gate source tied sides gateside} {
    variable pins
    lassign [lay::kind $type] model reach
    set diode [expr {$gate eq $drain}]
    set name [lay::generate $model [list w $w l $l nf 1 m 1 guard 0 \
        botc [expr {!$tied}]] $x $y]

    set side [expr {$l / 2.0 + 0.145}]
    set strip [expr {$sides eq "up" ? $y + $w / 2.0 - 0.13 : $y - $w / 2.0 + 0.13}]
    set contact [expr {$w / 2.0 + $reach}]
    set gatey [expr {$gateside eq "up" ? $y + $contact : $y - $contact}]

    # Join a diode's drain strip to its lower gate contact
    if {$diode} {
        lay::rect m1 [expr {$x - $side - 0.115}] [expr {$y - $contact - 0.115}] \
            $x [expr {$y - $w / 2.0 + 0.1}]
    }

    set found [dict create inst $inst]
    if {![string match =* $drain]} {
        dict set found d [list $drain [expr {$x - $side}] $strip $sides]
    }
    if {!$tied && ![string match =* $source]} {
        dict set found s [list $source [expr {$x + $side}] $strip $sides]
    }
    if {!$diode} {
        dict set found g [list $gate $x $gatey $gateside]
    }
    dict set pins $name $found
    return $name
}

# A row of single-finger devices in one guard ring whose lower left corner
# is at x0, y0. Entries are {inst w l drain gate source ?gateside?}. The
# drains and sources of the row leave towards sides, gates go up unless the
# entry says down. An n row whose body is not vss sits in its own deep
# n-well, the ring then being its body tap. Returns a dictionary: keys (the
# devices), outer (the box the row takes) and taps ({ring net} pairs).
#
# A drain named =net is strapped in m1 to the previous device's source of
# that name, for series stacks whose middle node goes nowhere else.
#
# A short device whose source is the ring's own supply loses its lower gate
# contact and takes its source to the ring in li, because at 0.15 um the
# drain and source via pads would sit closer than the m1 and m2 rules allow.
proc lay::row {type x0 y0 entries {sides down} {body ""}} {
    lassign [lay::kind $type] model reach plus contact sub supply
    if {$body eq ""} {set body $supply}
    set isolated [expr {$body ne $supply}]
    set margin [expr {$isolated ? 6.5 : 0}]
    set rise [expr {$isolated ? 2.6 : 0}]
    set half 0
    foreach entry $entries {
        set half [expr {max($half, [lindex $entry 1] / 2.0 + $reach + 0.165)}]
    }
    set y [expr {$y0 + $rise + 0.345 + $half}]
    set x [expr {$x0 + $margin + 0.425}]
    set keys {}
    set ties {}
    set previous ""
    foreach entry $entries {
        lassign $entry inst w l drain gate source gateside
        if {$gateside eq ""} {set gateside up}
        set x [expr {$x + $l / 2.0 + 0.29}]
        set tied [expr {$l < 0.4 && $source eq $body}]
        lappend keys [lay::mos $inst $type $w $l $x $y $drain $gate $source \
            $tied $sides $gateside]
        if {$tied} {lappend ties [expr {$x + $l / 2.0 + 0.145}]}

        # Strap a series node, named =net, to the previous device's source
        if {[string match =* $drain]} {
            if {$previous ne $drain} {error "$inst: $drain is not the previous source"}
            lay::rect m1 $strap [expr {$y - 0.115}] [expr {$x - $l / 2.0 - 0.03}] \
                [expr {$y + 0.115}]
        }
        set previous $source
        set strap [expr {$x + $l / 2.0 + 0.03}]
        set x [expr {$x + $l / 2.0 + 0.29 + 0.28}]
    }
    set ring [lay::ring $type [expr {$x0 + $margin + 0.425}] [expr {$y - $half}] \
        [expr {$x - 0.28}] [expr {$y + $half}]]
    foreach tie $ties {
        lay::rect li [expr {$tie - 0.085}] [lindex $ring 1] [expr {$tie + 0.085}] $y
    }
    set taps [list [list $ring $body]]
    lassign $ring left bottom right top
    if {$isolated} {
        # Deep n-well 2 um outside the ring, its n tap ring on vdd
        box values [lay::g [expr {$left - 2.0}]]um [lay::g [expr {$bottom - 2.0}]]um \
            [lay::g [expr {$right + 2.0}]]um [lay::g [expr {$top + 2.0}]]um
        sky130::deep_nwell_draw
        lappend taps [list [list [expr {$left - 2.03}] [expr {$bottom - 2.03}] \
            [expr {$right + 2.03}] [expr {$top + 2.03}]] vdd]
        # Other n-wells keep 4.5 um from the deep n-well (nwell.7) sideways.
        # Above and below, the channels give that room, and a shorter way
        # out keeps the stubs off the n-well ring.
        set grow 6.5
        set lift 2.6
    } else {
        set grow [expr {$sub eq "nwell" ? 0.265 : 0.085}]
        set lift $grow
    }
    set outer [list [expr {$left - $grow}] [expr {$bottom - $lift}] \
        [expr {$right + $grow}] [expr {$top + $lift}]]
    return [dict create keys $keys outer $outer taps $taps]
}

# Stack bands of rows from y0 upwards with a channel below every band and
# one on top. A band is a list of rows {kind sides entries ?body?} placed
# left to right from x0; channels are lists of nets. Returns {tracks placed}:
# the channel dictionaries and, per band, the row dictionaries.
proc lay::bands {x0 y0 bands channels {margin 0.9} {gap 2.1}} {
    set y $y0
    set tracks {}
    set placed {}
    foreach band $bands channel [lrange $channels 0 end-1] {
        set channel [lay::channel $y $channel]
        lappend tracks $channel
        set y [expr {$y + 0.7 * ([dict size $channel] - 1) + $margin}]
        set x $x0
        set top $y
        set rows {}
        foreach row $band {
            lassign $row kind sides entries body
            if {$kind eq "cap"} {
                set found [lay::caprow $x $y $entries]
            } elseif {$kind eq "res"} {
                set found [lay::resrow $x $y {*}$entries]
            } else {
                set found [lay::row $kind $x $y $entries $sides $body]
            }
            dict set found sides $sides
            lappend rows $found
            set x [expr {[lindex [dict get $found outer] 2] + $gap}]
            set top [expr {max($top, [lindex [dict get $found outer] 3])}]
        }
        lappend placed $rows
        set y [expr {$top + $margin}]
    }
    lappend tracks [lay::channel $y [lindex $channels end]]
    return [list $tracks $placed]
}

# Wire every row of every band to the channels below and above it, and tie
# both lower or upper corners of each of its rings to the ring's net
proc lay::connect {tracks placed} {
    set index 0
    foreach rows $placed {
        set below [lindex $tracks $index]
        set above [lindex $tracks [expr {$index + 1}]]
        foreach row $rows {
            lay::wire [dict get $row keys] $above $below
            foreach tap [dict get $row taps] {
                lassign $tap ring net
                foreach corner {left right} {
                    lay::ringtap $ring $corner $net [dict get $row sides] $above $below
                }
            }
        }
        incr index
    }
}

# A row of square MIM units {inst side top bottom} from x0, their m3 plates'
# lower edge at y0. Both pins of every unit leave upwards in m4. Plates and
# tracks keep 1.4 um from other m3, above the 1.2 um of capm.2b and the
# 1.34 um of Magic's capm.11. Returns a dictionary like lay::row.
proc lay::caprow {x0 y0 entries} {
    variable pins
    variable keepout
    set x [expr {$x0 + 0.6}]
    set y [expr {$y0 + 0.6}]
    set keys {}
    set high $y
    foreach entry $entries {
        lassign $entry inst side top bottom
        set ox [expr {$x + ($side + 1.86) / 2.0}]
        set oy [expr {$y + $side / 2.0 + 0.2}]
        set name [lay::generate sky130_fd_pr__cap_mim_m3_1 \
            [list w $side l $side nx 1 ny 1] $ox $oy]
        set cx [expr {$ox - 0.73}]
        dict set pins $name [dict create inst $inst \
            t [list $top $cx [expr {$oy + $side / 2.0 - 0.4}] up m4] \
            b [list $bottom [expr {$cx + $side / 2.0 + 1.4}] [expr {$oy + $side / 2.0 - 0.2}] up m4]]
        lappend keys $name
        set x [expr {$x + $side + 1.86 + 1.4}]
        set high [expr {max($high, $y + $side + 0.4)}]
    }
    lappend keepout [list [expr {$x0 + 0.6}] $y [expr {$x - 1.4}] $high]
    set outer [list $x0 $y0 [expr {$x - 0.8}] [expr {$high + 0.6}]]
    return [dict create keys $keys outer $outer taps {}]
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

# Resistors of res_high_po_0p35 bars, one chain of series segments each,
# drawn as one array of vertical bars with the ring's lower left corner at
# x0, y0. With two chains the bars alternate between them. Jumpers are m2
# over the bar heads, the first chain's at the outer end of each head and
# the second's further in, so the two never cross. Returns {ring ends}: for
# each chain the {x y side} of its first bar's lower head and of its last
# bar's free head, side being down or up.
proc lay::resistors {chains segments length x0 y0} {
    set count [expr {$chains * $segments}]
    set head [expr {$length / 2.0}]
    set cx [expr {$x0 + ($count - 1) / 2.0 * 0.83 + 0.74}]
    set cy [expr {$y0 + $head + 2.645}]
    lay::generate sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l $length nx $count snake 0 guard 1] $cx $cy

    set ends {}
    for {set first 0} {$first < $chains} {incr first} {
        set offset [lindex {1.75 1.05} $first]
        set chain {}
        for {set i $first} {$i < $count} {incr i $chains} {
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
        set low [expr {$cy - $head - 1.75}]
        set high [expr {$cy + $head + 1.75}]
        lappend ends [list [lindex $chain 0] $low down]
        if {$segments % 2 == 0} {
            lappend ends [list [lindex $chain end] $low down]
        } else {
            lappend ends [list [lindex $chain end] $high up]
        }
    }
    set ring [list $x0 $y0 [expr {2 * $cx - $x0}] [expr {2 * $cy - $y0}]]
    return [list $ring $ends]
}

# Resistors as a band row: chains of series segments whose ends go to the
# nets listed, two a chain, first end then last end
proc lay::resrow {x0 y0 chains segments length nets} {
    variable pins
    variable serial
    lassign [lay::resistors $chains $segments $length [expr {$x0 + 0.3}] \
        [expr {$y0 + 0.3}]] ring ends
    set found [dict create inst R[incr serial]]
    set index 0
    foreach end $ends net $nets {
        lassign $end x y side
        dict set found e[incr index] [list $net $x $y $side]
    }
    set key res[incr serial]
    dict set pins $key $found
    lassign $ring left bottom right top
    set outer [list [expr {$left - 0.3}] [expr {$bottom - 0.3}] \
        [expr {$right + 0.3}] [expr {$top + 0.3}]]
    return [dict create keys [list $key] outer $outer taps [list [list $ring vss]]]
}

# Track height of a net in a channel for a pin that arrives from above or
# below. A channel may hold a net twice, as net:a for the pins that come
# down into it and net:b for those that come up, so that stubs from the two
# sides never cross.
proc lay::track {channel net from} {
    set tag [expr {$from eq "above" ? "a" : "b"}]
    if {[dict exists $channel $net:$tag]} {return [dict get $channel $net:$tag]}
    if {[dict exists $channel $net]} {return [dict get $channel $net]}
    error "no track for $net from $from"
}

# Tie a ring corner through m1 and m2 to its supply track, on the side of
# the ring that faces the track
proc lay::ringtap {ring corner net side above below} {
    lassign $ring left bottom right top
    set x [expr {$corner eq "left" ? $left : $right}]
    if {$side eq "up"} {
        set y $top
        set ytrack [lay::track $above $net below]
    } else {
        set y $bottom
        set ytrack [lay::track $below $net above]
    }
    lay::mcon $x $y
    lay::stub $x $y $ytrack $net
}

# Vertical m2 from a via1 at y0 to a via2 at y1, or for a pin already on m4
# an m4 stub to a via3. A stub that lands next to a via of its own net on
# the same track joins that via with a short jog instead, because two cuts
# that close break the cut spacing rule.
proc lay::stub {x y0 y1 net {layer m2}} {
    variable stubs
    variable tracks
    if {$layer eq "m2"} {
        lay::via1 $x $y0
        set half 0.13
        set pad 0.19
    } else {
        set half 0.15
        set pad 0.165
    }
    lay::rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    lappend stubs [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net $layer]
    set key "$net [lay::g $y1]"
    if {[dict exists $tracks $key]} {
        foreach other [dict get $tracks $key] {
            if {abs($other - $x) < 0.5} {
                lay::rect $layer $x [expr {$y1 - $pad}] $other [expr {$y1 + $pad}]
                lappend stubs [list $other [expr {$y1 - $pad}] [expr {$y1 + $pad}] $net $layer]
                return
            }
        }
    }
    if {$layer eq "m2"} {lay::via2 $x $y1} else {lay::via3 $x $y1}
    dict lappend tracks $key $x
}

# Run every pin of the given devices to its net's track in the channel on
# its side, above or below (dictionaries of net to track height)
proc lay::wire {keys above below} {
    variable pins
    foreach key $keys {
        dict for {term pin} [dict get $pins $key] {
            if {$term eq "inst"} continue
            lassign $pin net x y side layer
            if {$layer eq ""} {set layer m2}
            if {[catch {
                if {$side eq "up"} {
                    set ytrack [lay::track $above $net below]
                } else {
                    set ytrack [lay::track $below $net above]
                }
            } message]} {
                error "[dict get $pins $key inst]: $message"
            }
            lay::stub $x $y $ytrack $net $layer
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

# Draw the tracks, an m4 riser for every net on more than one track, and the
# port labels. Each riser stands over the mean of its net's stubs, moved
# sideways in 0.7 um steps until it clears the risers already placed. The
# fast nets, listed in order, keep 2.8 um between their risers and apart
# from the risers of every other net.
proc lay::finish {order ports {apart 0.65}} {
    variable tracks
    variable keepout
    variable stubs
    set heights [dict create]
    set spots [dict create]
    dict for {key xs} $tracks {
        lassign $key net y
        dict lappend heights $net $y
        foreach x $xs {dict lappend spots $net $x}
    }
    set placed {}
    set risers [dict create]
    foreach net [concat $order [dict keys $heights]] {
        if {[dict exists $risers $net] || ![dict exists $heights $net]} continue
        set ys [lsort -real [dict get $heights $net]]
        if {[llength $ys] < 2} continue
        set low [lindex $ys 0]
        set high [lindex $ys end]
        set xs [dict get $spots $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        set mean [expr {round($mean / 0.7) * 0.7}]
        for {set n 0} {$n < 120} {incr n} {
            set step [expr {$n % 2 ? ($n + 1) / 2 : -$n / 2}]
            set x [expr {$mean + 0.7 * $step}]
            set free 1
            foreach box $keepout {
                lassign $box bx0 by0 bx1 by1
                if {$x > $bx0 - 0.5 && $x < $bx1 + 0.5 && $low < $by1 && $by0 < $high} {
                    set free 0
                }
            }
            foreach stub $stubs {
                lassign $stub sx slow shigh snet slayer
                if {$slayer eq "m4" && $snet ne $net && abs($sx - $x) < 0.65 \
                        && $low < $shigh + 0.5 && $slow < $high + 0.5} {
                    set free 0
                }
            }
            foreach other $placed {
                lassign $other ox olow ohigh onet
                if {$net in $order && $onet in $order} {
                    set clearance 2.8
                } elseif {$net in $order || $onet in $order} {
                    set clearance $apart
                } else {
                    set clearance 0.65
                }
                if {abs($ox - $x) < $clearance && $low < $ohigh + 0.5 && $olow < $high + 0.5} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {!$free} {error "no room for the riser of $net"}
        lappend placed [list $x $low $high $net]
        dict set risers $net $x
        foreach y $ys {
            dict lappend tracks "$net $y" $x
            lay::via3 $x $y
        }
        lay::rect m4 [expr {$x - 0.165}] [expr {$low - 0.165}] \
            [expr {$x + 0.165}] [expr {$high + 0.165}]
    }

    # Each port label sits halfway along the longest stub of its net, on bare
    # metal between the two vias
    foreach net $ports {
        set best ""
        foreach stub $stubs {
            lassign $stub x low high name layer
            if {$name ne $net} continue
            if {$best eq "" || $high - $low > [lindex $best 2] - [lindex $best 1]} {
                set best $stub
            }
        }
        if {$best eq "" || [lindex $best 2] - [lindex $best 1] < 1.0} {
            error "no stub long enough for the label of $net"
        }
        lassign $best x low high name layer
        lay::square $x [expr {($low + $high) / 2.0}] 0
        label $net c [expr {$layer eq "m2" ? "metal2" : "metal4"}]
    }

    # Every track at least 0.8 um long for the m3 area rule
    dict for {key xs} $tracks {
        set y [lindex $key 1]
        set xs [lsort -real $xs]
        set right [expr {max([lindex $xs end], [lindex $xs 0] + 0.42)}]
        lay::rect m3 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.165}] \
            [expr {$right + 0.19}] [expr {$y + 0.165}]
    }
    lay::check
}

# Refuse m2 stubs of different nets that come closer than the m2 rules allow
proc lay::check {} {
    variable stubs
    set count [llength $stubs]
    set clashes {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stubs $i] xa lowa higha neta layera
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $stubs $j] xb lowb highb netb layerb
            if {$neta eq $netb || $layera ne $layerb} continue
            set reach [expr {$layera eq "m2" ? 0.42 : 0.62}]
            if {abs($xa - $xb) < $reach && $lowa < $highb + 0.32 && $lowb < $higha + 0.32} {
                lappend clashes "$neta and $netb at x [lay::g $xa] and [lay::g $xb],\
                    y [lay::g $lowa] to [lay::g $higha]"
            }
        }
    }
    if {[llength $clashes]} {
        error "m2 stubs clash: [join $clashes {; }]"
    }
}

# Flatten the drawing into the named cell and write its GDS
proc lay::write {name path} {
    variable cell
    load $cell
    select top cell
    flatten $name
    load $name
    file mkdir [file dirname $path]
    gds write $path
}
