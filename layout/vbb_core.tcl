# HELPERS
# Coordinates are in um; Magic's internal grid here is 5 nm.

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc erase_rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    erase $layer
}

proc pad {layer x y width {height {}}} {
    if {$height eq {}} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# contact cuts with their landing pads: cut size, then {narrow long} for the
# metal below and above; "v" puts the long side vertical, "h" horizontal
array set cut {
    locali,metal1 {mcon 0.17 {0.17 0.17} {0.23 0.29}}
    metal1,metal2 {via1 0.26 {0.26 0.32} {0.26 0.32}}
    metal2,metal3 {via2 0.28 {0.28 0.37} {0.33 0.33}}
    metal3,metal4 {via3 0.32 {0.32 0.38} {0.33 0.33}}
}
set metals {locali metal1 metal2 metal3 metal4}

proc landing {layer x y sizes direction} {
    lassign $sizes narrow long
    switch $direction {
        v {pad $layer $x $y $narrow $long}
        h {pad $layer $x $y $long $narrow}
        default {pad $layer $x $y $long $long}
    }
}

proc via {lower upper x y {direction s}} {
    global cut
    lassign $cut($lower,$upper) contact size below above
    landing $lower $x $y $below $direction
    landing $upper $x $y $above $direction
    pad $contact $x $y $size
}

proc stack {x y from to {direction s}} {
    global metals
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $metals $level] [lindex $metals [expr {$level + 1}]] $x $y $direction
    }
    # metal3 has the largest minimum area
    if {$first < 3 && $last > 3} {pad metal3 $x $y 0.5}
}

# A via array over a rectangle, with the metals grown around it
proc via_area {lower upper x1 y1 x2 y2} {
    global cut
    lassign $cut($lower,$upper) contact size below above
    set grow [expr {([lindex $below 1] - $size) / 2.0}]
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    set grow [expr {([lindex $above 1] - $size) / 2.0}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $contact $x1 $y1 $x2 $y2
}

# a label sits on a pad of its own in the top cell
proc net_label {name layer x y} {
    pad $layer $x $y 0.5
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

proc port_label {name layer x y} {
    net_label $name $layer $x $y
    port make
}

# DEVICES
# Each device is a generator cell placed with its origin at (x, y). Its
# contacts are read back from the saved cell so that wires land on them.

proc make_cell {generator args} {
    global geometry top
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}$args]
    if {![info exists geometry($cell)]} {
        load $cell
        save $cell
        load $top
        set geometry($cell) [read_contacts $cell.mag]
    }
    return $cell
}

proc place {name cell x y} {
    global placed
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
    set placed($name) [list $cell $x $y]
    return $name
}

proc device {name generator x y args} {
    return [place $name [make_cell $generator {*}$args] $x $y]
}

proc read_contacts {file} {
    set found [dict create sd {} gate {} xpoly {} mimtop {} mimbottom {} bbox {}]
    set handle [open $file]
    set layer {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            dict set found bbox [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            continue
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set shape [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        switch -glob -- $layer {
            *diffc { dict lappend found sd $shape }
            polycont { dict lappend found gate $shape }
            xpolycontact { dict lappend found xpoly $shape }
            mimcapcontact { dict lappend found mimtop $shape }
            via3 { dict lappend found mimbottom $shape }
        }
    }
    close $handle
    dict set found sd [lsort -real -index 0 [dict get $found sd]]
    dict set found gate [lsort -real -index 0 [dict get $found gate]]
    return $found
}

proc shifted {name shapes} {
    global placed
    lassign $placed($name) cell x0 y0
    set moved {}
    foreach shape $shapes {
        lassign $shape x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $x0}] [expr {$y1 + $y0}] [expr {$x2 + $x0}] [expr {$y2 + $y0}]]
    }
    return $moved
}

proc contacts {name kind} {
    global placed geometry
    set cell [lindex $placed($name) 0]
    return [shifted $name [dict get $geometry($cell) $kind]]
}

proc outline {name} {
    global placed geometry
    set cell [lindex $placed($name) 0]
    return [lindex [shifted $name [list [dict get $geometry($cell) bbox]]] 0]
}

proc centre {shape} {
    lassign $shape x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# source and drain strip k of a transistor: {x ybottom ytop}
proc strip {name k} {
    lassign [lindex [contacts $name sd] $k] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

proc strips {name} {
    return [llength [contacts $name sd]]
}

# gate contacts above (top) or below (bottom) the channel
proc gate_pads {name side} {
    global placed
    set y0 [lindex $placed($name) 2]
    set chosen {}
    foreach shape [contacts $name gate] {
        set y [lindex [centre $shape] 1]
        if {($side eq "top" && $y > $y0) || ($side eq "bottom" && $y < $y0)} {
            lappend chosen $shape
        }
    }
    return $chosen
}

# TRANSISTOR ROWS
# Single-finger transistors stand on one baseline, each in its own guard
# ring. Sources, drains and rings rise on metal2 to metal3 tracks above the
# row, gates drop on metal1 to metal3 tracks below it, and a net that needs
# both gets a metal4 riser past the right end of the row. A multi-finger
# device becomes that many single-finger devices in parallel.

set row_defaults {neighbour 0.5 gap 2.0 column 0 stub 0.2 wide {vcc vss} width 0.4 space 0.4 well 0.265 reach {} centred 0}

proc pack_tracks {spans} {
    # spans: net -> {xmin xmax}; returns net -> track index (left-edge packing)
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]
    set ends {}
    set chosen [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] xmin xmax
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 1.5 > $xmin} {incr index}
        if {$index == [llength $ends]} {lappend ends $xmax} else {lset ends $index $xmax}
        dict set chosen $net $index
    }
    return $chosen
}

# TRACKS
# widens a net's span {xmin xmax} in a dict of spans to take in x
proc span_add {name net x} {
    upvar $name spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] xmin xmax
        dict set spans $net [list [expr {min($xmin, $x)}] [expr {max($xmax, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# Stubs of a placed row go up or down to metal3 tracks, and nets on both
# sides join through metal4 risers. Returns {net {above|below {y x1 x2 width}}}.
proc route_row {above below risers option y0 ceiling} {
    set tracks [dict create]
    foreach side {above below} {
        set spans [dict create]
        foreach stub [set $side] {
            lassign $stub x y net
            span_add spans $net $x
        }
        dict for {net xr} $risers {
            lassign [dict get $spans $net] xmin xmax
            dict set spans $net [list [expr {min($xmin, $xr)}] [expr {max($xmax, $xr)}]]
        }
        foreach {net xr} [dict get $option reach] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] xmin xmax
                dict set spans $net [list [expr {min($xmin, $xr)}] [expr {max($xmax, $xr)}]]
            }
        }
        set index [pack_tracks $spans]
        set widths {}
        dict for {net level} $index {
            set width [expr {$net in [dict get $option wide] ? 2 * [dict get $option width] : [dict get $option width]}]
            while {[llength $widths] <= $level} {lappend widths 0}
            lset widths $level [expr {max([lindex $widths $level], $width)}]
        }
        set offsets {}
        set offset 0.8
        foreach width $widths {
            lappend offsets [expr {$offset + $width / 2.0}]
            set offset [expr {$offset + $width + [dict get $option space]}]
        }
        dict for {net span} $spans {
            set level [dict get $index $net]
            if {$side eq "above"} {
                set y [expr {$ceiling + [lindex $offsets $level]}]
            } else {
                set y [expr {$y0 - [lindex $offsets $level]}]
            }
            lassign $span xmin xmax
            hwire metal3 $y $xmin $xmax [lindex $widths $level]
            dict set tracks $net $side [list $y $xmin $xmax [lindex $widths $level]]
        }
    }

    foreach stub $above {
        lassign $stub x y net kind sy1 sy2
        set ytrack [lindex [dict get $tracks $net above] 0]
        if {$kind eq "ring"} {
            via locali metal1 $x $y v
            via metal1 metal2 $x $y v
        } elseif {[dict get $option column] && $sy2 - $sy1 > 0.6} {
            via_area metal1 metal2 [expr {$x - 0.13}] [expr {$sy1 + 0.05}] [expr {$x + 0.13}] [expr {$sy2 - 0.05}]
            set y [expr {$sy2 - 0.2}]
        } else {
            via metal1 metal2 $x $y v
        }
        vwire metal2 $x $y $ytrack [dict get $option stub]
        via metal2 metal3 $x $ytrack v
    }
    foreach stub $below {
        lassign $stub x y net
        set ytrack [lindex [dict get $tracks $net below] 0]
        vwire metal1 $x $y $ytrack 0.23
        via metal1 metal2 $x $ytrack v
        via metal2 metal3 $x $ytrack v
    }
    dict for {net xr} $risers {
        set yup [lindex [dict get $tracks $net above] 0]
        set ydown [lindex [dict get $tracks $net below] 0]
        vwire metal4 $xr $ydown $yup 0.3
        via metal3 metal4 $xr $yup
        via metal3 metal4 $xr $ydown
    }
    return $tracks
}

proc row {x0 y0 spec args} {
    global geometry placed row_defaults
    set option [dict merge $row_defaults $args]
    set above {}
    set below {}
    set previous {}
    set groups {}
    set right $x0
    set ceiling $y0
    foreach entry $spec {
        lassign $entry name generator width length fingers drain gate source body
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set instance [expr {$fingers > 1 ? "${name}_$finger" : $name}]
            set cell [make_cell $generator w [expr {$width / double($fingers)}] l $length nf 1 topc 0]
            lassign [dict get $geometry($cell) bbox] bx1 by1 bx2 by2
            set key "$generator $body"
            if {$previous eq $key} {
                set x [expr {$right + [dict get $option neighbour] - $bx1}]
            } elseif {$previous eq {}} {
                set x [expr {$x0 - $bx1}]
            } else {
                set x [expr {$right + [dict get $option gap] - $bx1}]
            }
            set y [expr {$y0 - $by1}]
            place $instance $cell $x $y
            if {$previous ne $key} {
                lappend groups [list $generator [expr {$x + $bx1}] [expr {$x + $bx2}] [expr {$y + $by2}]]
            } else {
                lset groups end 2 [expr {$x + $bx2}]
                lset groups end 3 [expr {max([lindex $groups end 3], $y + $by2)}]
            }
            set right [expr {$x + $bx2}]
            set previous $key
            set ceiling [expr {max($ceiling, $y + $by2)}]

            foreach k {0 1} net [list $drain $source] {
                lassign [lindex [contacts $instance sd] $k] sx1 sy1 sx2 sy2
                lappend above [list [expr {($sx1 + $sx2) / 2.0}] [expr {($sy1 + $sy2) / 2.0}] $net sd $sy1 $sy2]
            }
            lappend above [list [expr {$x + $bx1}] [expr {$y + $by2}] $body ring]
            lassign [centre [lindex [gate_pads $instance bottom] 0]] gx gy
            lappend below [list $gx $gy $gate gate]
        }
    }

    # one n-well over each group of p-channel neighbours
    foreach group $groups {
        lassign $group generator gx1 gx2 gy2
        if {[string match pfet* $generator]} {
            set margin [dict get $option well]
            rect nwell [expr {$gx1 - $margin}] [expr {$y0 - $margin}] [expr {$gx2 + $margin}] [expr {$gy2 + $margin}]
        }
    }

    # risers for nets on both sides, past the row's end or over their own stubs
    set upper_nets [lsort -unique [lmap stub $above {lindex $stub 2}]]
    set lower_nets [lsort -unique [lmap stub $below {lindex $stub 2}]]
    set risers [dict create]
    if {[dict get $option centred]} {
        set wanted {}
        foreach net $upper_nets {
            if {$net ni $lower_nets} continue
            set xs [lmap stub [concat $above $below] {
                if {[lindex $stub 2] ne $net} continue
                lindex $stub 0
            }]
            lappend wanted [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
        }
        set last -1e9
        foreach item [lsort -real -index 1 $wanted] {
            lassign $item net x
            set x [expr {max($x, $last + 1.0)}]
            dict set risers $net $x
            set last $x
        }
        set riser_x [expr {max($right, $last) + 1.5}]
    } else {
        set riser_x [expr {$right + 1.5}]
        foreach net $upper_nets {
            if {$net in $lower_nets} {
                dict set risers $net $riser_x
                set riser_x [expr {$riser_x + 1.0}]
            }
        }
    }

    set tracks [route_row $above $below $risers $option $y0 $ceiling]
    dict set tracks {} extent [list $x0 $right $riser_x $y0 $ceiling]
    return $tracks
}

# end of a track: {y x1 x2 width}
proc track {tracks net side} {
    return [dict get $tracks $net $side]
}

# DETECTOR LATCH
# The latch and its set-reset latch form one compact block, mirrored about its centre
# line so that set and clear, and each pair of inner nodes, carry mirrored wiring.
# Each row is {kind vt chain ...}, and each chain {width items} is one diffusion
# strip whose items alternate source or drain nets and gates {net length}. Sources
# and drains rise on local interconnect to metal1 tracks above their row, gates drop
# to tracks below it, and metal2 risers join a net's tracks.
set latch_rows {
    {p std {0.42 {left {hold 0.15} hyst {hold_b 0.15} right}}}
    {p lvt {1.0 {clk {left 0.35} clk}} {1.0 {int_set {left 0.35} latch_tail {right 0.35} int_clear}} {1.0 {clk {right 0.35} clk}}}
    {p std {0.84 {set {clear 0.15} int_set}} {0.84 {int_clear {set 0.15} clear}}}
    {p std {0.42 {vcc {clk 0.15} latch_tail {clk 0.15} vcc}}}
    {p std {0.42 {hold_b {hold 0.15} hold_b_mid {set 0.15} vcc {clear 0.15} hold_mid {hold_b 0.15} hold}}}
    {n std {0.42 {int_set {clk 0.15} vss {clk 0.15} set}} {0.42 {clear {clk 0.15} vss {clk 0.15} int_clear}}}
    {n std {0.84 {set {clear 0.15} vss {set 0.15} clear}}}
    {n std {0.84 {hold_b {set 0.15} vss {clear 0.15} hold}}}
    {n std {0.42 {hold_b {hold 0.15} vss {hold_b 0.15} hold}}}
}
# hold leaves the block only to mirror hold_b
set latch_ports {left right clk vcc vss hyst hold_b hold}
# where each port leaves the block, and its metal3 level there
set latch_exits [dict create vcc {top 0} hyst {top 1} left {top 2} right {top 2} hold_b {bottom 0} hold {bottom 2} vss {bottom 1}]
set sd_length 0.34
set chain_gap 0.5
set track_pitch 0.4
set latch_left {left set int_set hold_b hold_b_mid}
set latch_right {right clear int_clear hold hold_mid}

proc latch_mirror {net} {
    global latch_left latch_right
    set index [lsearch $latch_left $net]
    if {$index >= 0} {return [lindex $latch_right $index]}
    set index [lsearch $latch_right $net]
    if {$index >= 0} {return [lindex $latch_left $index]}
    return $net
}

# length of a chain along x
proc chain_length {items} {
    global sd_length
    set length 0.0
    foreach item $items {
        set length [expr {$length + ([llength $item] == 2 ? [lindex $item 1] : $sd_length)}]
    }
    return $length
}

# draws one chain from x0 with its diffusion centred on yc
proc latch_chain {kind width vt x0 yc items} {
    global sd_length
    set transistor [expr {$kind eq "n" ? "nmos" : ($vt eq "lvt" ? "pmoslvt" : "pmos")}]
    set bottom [expr {$yc - $width / 2.0}]
    set top [expr {$yc + $width / 2.0}]
    rect ${kind}diff $x0 $bottom [expr {$x0 + [chain_length $items]}] $top
    set x $x0
    foreach item $items {
        if {[llength $item] == 2} {
            lassign $item net length
            set centre [expr {$x + $length / 2.0}]
            rect $transistor $x $bottom [expr {$x + $length}] $top
            rect poly $x $top [expr {$x + $length}] [expr {$top + 0.13}]
            set cut_top [expr {$bottom - 0.285}]
            set cut_bottom [expr {$cut_top - 0.17}]
            rect poly $x $cut_top [expr {$x + $length}] $bottom
            set half [expr {max($length, 0.27) / 2.0}]
            rect poly [expr {$centre - $half}] [expr {$cut_bottom - 0.08}] [expr {$centre + $half}] [expr {$cut_top + 0.08}]
            rect polycont [expr {$centre - 0.085}] $cut_bottom [expr {$centre + 0.085}] $cut_top
            rect locali [expr {$centre - 0.085}] [expr {$cut_bottom - 0.08}] [expr {$centre + 0.085}] [expr {$cut_top + 0.08}]
            set x [expr {$x + $length}]
        } else {
            set centre [expr {$x + $sd_length / 2.0}]
            rect ${kind}diffc [expr {$centre - 0.085}] [expr {$bottom + 0.06}] [expr {$centre + 0.085}] [expr {$top - 0.06}]
            rect locali [expr {$centre - 0.085}] [expr {$bottom - 0.02}] [expr {$centre + 0.085}] [expr {$top + 0.02}]
            set x [expr {$x + $sd_length}]
        }
    }
}

# x of each chain's left end in a row centred on x0, and the row's stubs
proc row_layout {chains x0 gap} {
    set total [expr {$gap * ([llength $chains] - 1)}]
    foreach items $chains {set total [expr {$total + [chain_length $items]}]}
    set x [expr {$x0 - $total / 2.0}]
    set starts {}
    foreach items $chains {
        lappend starts $x
        set x [expr {$x + [chain_length $items] + $gap}]
    }
    return $starts
}

# stubs of a chain from x0: {x net side}, side up for sources and drains and down
# for gates
proc chain_stubs {x0 items} {
    global sd_length
    set stubs {}
    set x $x0
    foreach item $items {
        if {[llength $item] == 2} {
            lappend stubs [list [expr {$x + [lindex $item 1] / 2.0}] [lindex $item 0] down]
            set x [expr {$x + [lindex $item 1]}]
        } else {
            lappend stubs [list [expr {$x + $sd_length / 2.0}] $item up]
            set x [expr {$x + $sd_length}]
        }
    }
    return $stubs
}

# packing of spans {net {x1 x2}} into track levels, nearest the centre line x0 first,
# with mirrored nets on one level so that both sides of the latch get the same tracks
proc latch_pack {spans gap x0} {
    set items {}
    dict for {net span} $spans {
        set partner [latch_mirror $net]
        if {$partner ne $net && [dict exists $spans $partner] && [lsearch $::latch_left $net] < 0} continue
        set group [list $net]
        if {$partner ne $net && [dict exists $spans $partner]} {
            lassign [dict get $spans $net] x1 x2
            lassign [dict get $spans $partner] ox1 ox2
            if {$x1 < $ox2 + $gap && $ox1 < $x2 + $gap} {
                # A crossing pair takes two levels, the lower one by turns.
                dict incr ::latch_crossings $net
                set first [expr {[dict get $::latch_crossings $net] % 2 ? $net : $partner}]
                set second [expr {$first eq $net ? $partner : $net}]
                set inner [expr {min(abs($x1 - $x0), abs($x2 - $x0), abs($ox1 - $x0), abs($ox2 - $x0))}]
                lappend items [list [list $first] $inner] [list [list $second] [expr {$inner + 1e-6}]]
                continue
            }
            lappend group $partner
        }
        set inner 1e9
        foreach member $group {
            foreach end [dict get $spans $member] {set inner [expr {min($inner, abs($end - $x0))}]}
        }
        lappend items [list $group $inner]
    }
    set taken {}
    set levels [dict create]
    set used 0
    foreach item [lsort -real -index 1 $items] {
        set group [lindex $item 0]
        for {set level 0} {1} {incr level} {
            set free 1
            foreach member $group {
                lassign [dict get $spans $member] x1 x2
                foreach other $taken {
                    lassign $other other_level ox1 ox2
                    if {$other_level == $level && $x1 < $ox2 + $gap && $ox1 < $x2 + $gap} {set free 0}
                }
            }
            if {$free} break
        }
        foreach member $group {
            lassign [dict get $spans $member] x1 x2
            lappend taken [list $level $x1 $x2]
            dict set levels $member $level
        }
        set used [expr {max($used, $level + 1)}]
    }
    return [list $levels $used]
}

# draws the latch centred on x0 below y0; returns the ports {net {{x y} ...}} where
# their metal3 starts, the block's bottom and its left and right ends
proc draw_latch {x0 y0} {
    global latch_rows latch_ports latch_left latch_exits chain_gap track_pitch latch_crossings
    set latch_crossings [dict create]

    # stubs of every row, and the nets that need more than one stub
    set row_starts {}
    set all_stubs {}
    foreach row $latch_rows {
        set chains [lmap chain [lrange $row 2 end] {lindex $chain 1}]
        set starts [row_layout $chains $x0 $chain_gap]
        lappend row_starts $starts
        set stubs {}
        foreach start $starts items $chains {set stubs [concat $stubs [chain_stubs $start $items]]}
        lappend all_stubs $stubs
    }
    set count [dict create]
    foreach stubs $all_stubs {
        foreach stub $stubs {dict incr count [lindex $stub 1]}
    }

    # metal2 risers for nets in more than one band, and for ports. A pair of mirrored
    # nets takes mirrored risers, and a net that is its own mirror takes one on the
    # centre line where that is free, or a mirrored pair. clk is placed first.
    set bands [dict create]
    set xs [dict create]
    set index 0
    foreach stubs $all_stubs {
        foreach stub $stubs {
            lassign $stub x net side
            if {[dict get $count $net] < 2 && $net ni $latch_ports} continue
            dict lappend bands $net "$index $side"
            dict lappend xs $net [expr {abs($x - $x0)}]
        }
        incr index
    }
    set rows_count [llength $latch_rows]
    set wanted {}
    set spread [dict create]
    dict for {net list} $bands {
        if {[llength [lsort -unique $list]] < 2 && $net ni $latch_ports} continue
        set partner [latch_mirror $net]
        if {$partner ne $net && $net ni $latch_left} continue
        set rows [lmap band $list {lindex $band 0}]
        set first [tcl::mathfunc::min {*}$rows]
        set last [tcl::mathfunc::max {*}$rows]
        if {[dict exists $latch_exits $net]} {
            switch [lindex [dict get $latch_exits $net] 0] {
                top {set first -1}
                bottom {set last $rows_count}
            }
        }
        dict set spread $net [list $first $last]
        dict set spread $partner [list $first $last]
        set sorted [lsort -real [concat [dict get $xs $net] [dict get $xs $partner]]]
        lappend wanted [list $net [lindex $sorted [expr {[llength $sorted] / 2}]]]
    }

    # Risers of different nets that run beside each other keep 0.5 um, or 1 um where
    # one of them is a preamplifier output or the clock.
    set risers [dict create]
    set placed {}
    set order [lsort -real -index 1 $wanted]
    set clk_item [lsearch -index 0 -inline $order clk]
    set order [concat [list $clk_item] [lsearch -index 0 -all -inline -not $order clk]]
    foreach item $order {
        lassign $item net distance
        set partner [latch_mirror $net]
        lassign [dict get $spread $net] first last
        set best {}
        for {set slot [expr {$partner eq $net ? 0 : 1}]} {$slot <= 30} {incr slot} {
            set offset [expr {$slot * 0.5}]
            set xs_try [expr {$slot == 0 ? [list $x0] : [list [expr {$x0 - $offset}] [expr {$x0 + $offset}]]}]
            set free 1
            foreach x $xs_try {
                foreach other $placed {
                    lassign $other other_net other_x other_first other_last
                    if {$other_first > $last || $other_last < $first} continue
                    set gap [expr {[lsearch {left right clk} $net] >= 0 || [lsearch {left right clk} $other_net] >= 0 ? 1.0 : 0.5}]
                    if {abs($x - $other_x) < $gap - 1e-6} {set free 0}
                }
            }
            if {!$free} continue
            if {$best eq {} || abs($offset - $distance) < abs($best * 0.5 - $distance)} {set best $slot}
            if {$offset > $distance} break
        }
        set offset [expr {$best * 0.5}]
        if {$best == 0} {
            dict set risers $net [list $x0]
            lappend placed [list $net $x0 $first $last]
        } elseif {$partner eq $net} {
            dict set risers $net [list [expr {$x0 - $offset}] [expr {$x0 + $offset}]]
            lappend placed [list $net [expr {$x0 - $offset}] $first $last] [list $net [expr {$x0 + $offset}] $first $last]
        } else {
            dict set risers $net [list [expr {$x0 - $offset}]]
            dict set risers $partner [list [expr {$x0 + $offset}]]
            lappend placed [list $net [expr {$x0 - $offset}] $first $last] [list $partner [expr {$x0 + $offset}] $first $last]
        }
    }

    # tracks: per band, each net's span over its stubs and risers, packed into levels
    set index 0
    set levels {}
    foreach stubs $all_stubs {
        foreach side {up down} {
            set spans [dict create]
            foreach stub $stubs {
                lassign $stub x net stub_side
                if {$stub_side ne $side || [dict get $count $net] < 2 && $net ni $latch_ports} continue
                span_add spans $net $x
            }
            dict for {net span} $spans {
                if {![dict exists $risers $net]} continue
                lassign $span x1 x2
                set nearest [lindex [lsort -real -command {apply {{a b} {upvar x1 x1; expr {abs($a - $x1) < abs($b - $x1) ? -1 : 1}}}} [dict get $risers $net]] 0]
                foreach riser [dict get $risers $net] {
                    if {[llength [dict get $risers $net]] > 1 && $riser != $nearest && ($riser - $x0) * ($x1 - $x0) < 0 && ($riser - $x0) * ($x2 - $x0) < 0} continue
                    set x1 [expr {min($x1, $riser)}]
                    set x2 [expr {max($x2, $riser)}]
                }
                dict set spans $net [list $x1 $x2]
            }
            lappend levels [list $spans {*}[latch_pack $spans 0.5 $x0]]
        }
        incr index
    }

    # rows from the top down
    set tap_ends [dict create]
    set stub_tops {}
    set stub_bottoms {}
    set y [expr {$y0 - 1.0}]
    set track_y [dict create]
    set row_bottoms {}
    set row_tops {}
    set index 0
    foreach row $latch_rows starts $row_starts stubs $all_stubs {
        lassign $row kind vt
        set chains [lrange $row 2 end]
        set width [tcl::mathfunc::max {*}[lmap chain $chains {lindex $chain 0}]]
        lassign [lindex $levels [expr {2 * $index}]] spans placed used
        set diff_top [expr {$y - 0.3 - $used * $track_pitch - 0.02}]
        if {$used == 0} {set diff_top [expr {$y - 0.3}]}
        dict for {net level} $placed {
            dict set track_y $index up $net [expr {$diff_top + 0.02 + 0.3 + $level * $track_pitch}]
        }
        set centre [expr {$diff_top - $width / 2.0}]
        set top_ends {}
        set bottom_ends {}
        foreach start $starts chain $chains {
            lassign $chain chain_width items
            latch_chain $kind $chain_width $vt $start $centre $items
            foreach stub [chain_stubs $start $items] {
                dict set top_ends [lindex $stub 0] [expr {$centre + $chain_width / 2.0}]
                dict set bottom_ends [lindex $stub 0] [expr {$centre - $chain_width / 2.0}]
            }
        }
        lappend stub_tops $top_ends
        lappend stub_bottoms $bottom_ends
        lappend row_tops $diff_top
        lappend row_bottoms [expr {$diff_top - $width}]
        set pad_bottom [expr {$diff_top - $width - 0.535}]
        lassign [lindex $levels [expr {2 * $index + 1}]] spans placed used
        dict for {net level} $placed {
            dict set track_y $index down $net [expr {$pad_bottom - 0.3 - $level * $track_pitch}]
        }
        set y [expr {$pad_bottom - 0.3 - max($used - 1, 0) * $track_pitch - 0.3}]
        incr index
    }
    set block_bottom [expr {$y - 0.6}]

    # wells and taps: an n-tap strip above the p-channel rows and a p-tap strip below
    # the n-channel rows, each joined to its rail's risers
    set left_end 1e9
    set right_end -1e9
    foreach row $latch_rows starts $row_starts {
        foreach start $starts items [lmap chain [lrange $row 2 end] {lindex $chain 1}] {
            set left_end [expr {min($left_end, $start)}]
            set right_end [expr {max($right_end, $start + [chain_length $items])}]
        }
    }
    dict for {net xs} $risers {
        foreach x $xs {
            set left_end [expr {min($left_end, $x - 0.3)}]
            set right_end [expr {max($right_end, $x + 0.3)}]
        }
    }
    set ntap_y [expr {$y0 - 0.5}]
    set ptap_y [expr {$block_bottom + 0.3}]
    foreach {diffusion contact ytap} [list nsubdiff nsubdiffcont $ntap_y psubdiff psubdiffcont $ptap_y] {
        rect $diffusion $left_end [expr {$ytap - 0.145}] $right_end [expr {$ytap + 0.145}]
        rect $contact [expr {$left_end + 0.15}] [expr {$ytap - 0.085}] [expr {$right_end - 0.15}] [expr {$ytap + 0.085}]
        rect locali [expr {$left_end + 0.02}] [expr {$ytap - 0.085}] [expr {$right_end - 0.02}] [expr {$ytap + 0.085}]
    }
    set p_rows [llength [lsearch -all -index 0 $latch_rows p]]
    set well_bottom [expr {([lindex $row_bottoms [expr {$p_rows - 1}]] + [lindex $row_tops $p_rows]) / 2.0}]
    rect nwell [expr {$left_end - 0.4}] $y0 [expr {$right_end + 0.4}] $well_bottom
    foreach {net ytap} [list vcc $ntap_y vss $ptap_y] {
        foreach x [dict get $risers $net] {
            stack $x $ytap locali metal2
            dict lappend tap_ends $net $ytap
        }
    }

    # stubs and tracks
    set index 0
    foreach stubs $all_stubs {
        foreach side {up down} {
            set spans [lindex [lindex $levels [expr {2 * $index + ($side eq "up" ? 0 : 1)}]] 0]
            dict for {net span} $spans {
                set ytrack [dict get $track_y $index $side $net]
                lassign $span x1 x2
                hwire metal1 $ytrack $x1 $x2 0.23
            }
            foreach stub $stubs {
                lassign $stub x net stub_side
                if {$stub_side ne $side || ![dict exists $spans $net]} continue
                set ytrack [dict get $track_y $index $side $net]
                set from [expr {$side eq "up" ? [dict get [lindex $stub_tops $index] $x] + 0.02 : [dict get [lindex $stub_bottoms $index] $x] - 0.535}]
                vwire locali $x $from $ytrack 0.17
                via locali metal1 $x $ytrack h
            }
        }
        incr index
    }

    # risers over every track of their net
    set ports [dict create]
    dict for {net xs} $risers {
        set ys {}
        dict for {index sides} $track_y {
            dict for {side nets} $sides {
                if {[dict exists $nets $net]} {lappend ys [dict get $nets $net]}
            }
        }
        foreach x $xs {
            set reached {}
            foreach ytrack $ys {
                set found 0
                dict for {index sides} $track_y {
                    dict for {side nets} $sides {
                        if {![dict exists $nets $net] || [dict get $nets $net] != $ytrack} continue
                        set spans [lindex [lindex $levels [expr {2 * $index + ($side eq "up" ? 0 : 1)}]] 0]
                        lassign [dict get $spans $net] x1 x2
                        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6} {set found 1}
                    }
                }
                if {$found} {
                    via metal1 metal2 $x $ytrack h
                    lappend reached $ytrack
                }
            }
            if {[dict exists $tap_ends $net]} {lappend reached [lindex [dict get $tap_ends $net] 0]}
            set low [tcl::mathfunc::min {*}$reached]
            set high [tcl::mathfunc::max {*}$reached]
            if {$net in $latch_ports} {
                lassign [expr {[dict exists $latch_exits $net] ? [dict get $latch_exits $net] : "side 0"}] exit level
                switch $exit {
                    top {
                        set high [expr {$y0 + 0.3 + $level * 0.7}]
                        set port_y $high
                    }
                    bottom {
                        set low [expr {$block_bottom - 0.8 - $level * 0.7}]
                        set port_y $low
                    }
                    default {set port_y [expr {($low + $high) / 2.0}]}
                }
                via metal2 metal3 $x $port_y
                dict lappend ports $net [list $x $port_y]
            }
            vwire metal2 $x $low $high 0.2
        }
    }

    # a label on one track of every net
    set labelled {}
    set index 0
    foreach stubs $all_stubs {
        foreach side {up down} {
            set spans [lindex [lindex $levels [expr {2 * $index + ($side eq "up" ? 0 : 1)}]] 0]
            dict for {net span} $spans {
                if {$net in $labelled} continue
                lappend labelled $net
                set x [lindex $span 0]
                set y [dict get $track_y $index $side $net]
                box values [u $x] [u $y] [u $x] [u $y]
                label $net c metal1
            }
        }
        incr index
    }
    return [list $ports [expr {$block_bottom - 0.8 - 0.7}] $left_end $right_end]
}

# RINGS AND WELLS

# tap ring on a centre line box, with contacts along each side
proc tap_ring {diffusion contact x1 y1 x2 y2 {width 0.29}} {
    set half [expr {$width / 2.0}]
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diffusion [expr {$a1 - $half}] [expr {$b1 - $half}] [expr {$a2 + $half}] [expr {$b2 + $half}]
        rect locali [expr {$a1 - 0.085}] [expr {$b1 - 0.085}] [expr {$a2 + 0.085}] [expr {$b2 + 0.085}]
    }
    rect $contact [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    rect $contact [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
}

# deep n-well with its n-well ring and n+ taps; the box is the deep n-well
proc deep_well {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    set outer 0.4
    set inner 1.03
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y1 + $inner}]
    rect nwell [expr {$x1 - $outer}] [expr {$y2 - $inner}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    rect nwell [expr {$x1 - $outer}] [expr {$y1 - $outer}] [expr {$x1 + $inner}] [expr {$y2 + $outer}]
    rect nwell [expr {$x2 - $inner}] [expr {$y1 - $outer}] [expr {$x2 + $outer}] [expr {$y2 + $outer}]
    tap_ring mvnsubdiff mvnsubdiffcont [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
}

# SETUP
set top vbb_core
load $top
snap internal
box values 0 0 0 0

# PUMP SIZES
# {name generator W L nf drain gate source body}, as in the pump stage schematic
set island_devices {
    {XMpark nfet_g5v0d10v5 10 0.5 1 vss park_hv vbb_park vbb}
    {XMpass nfet_g5v0d10v5 24 0.5 4 n3 pass_gate vbb vbb}
    {XMpass_restore nfet_g5v0d10v5 2 0.5 1 pass_gate pass_gate_b vbb vbb}
    {XMpass_restore_b nfet_g5v0d10v5 2 0.5 1 pass_gate_b pass_gate vbb vbb}
}
set clamp_devices {
    {XMclamp pfet_g5v0d10v5 72 0.5 6 n3 clamp_gate vss vss}
    {XMclamp_restore pfet_g5v0d10v5 8 0.5 1 clamp_gate clamp_gate_b vss vss}
    {XMclamp_restore_b pfet_g5v0d10v5 4 0.5 1 clamp_gate_b clamp_gate vss vss}
}
# Ordered so that every inner net stays within a few devices: each delay pair
# sits between the gates it feeds, and each driver beside its gate.
set gate_order_devices {
    {XMpass_nor_na nfet_01v8 1 0.15 1 pass_drive_b phi_pass vss vss}
    {XMpass_nor_nb nfet_01v8 0.5 0.15 1 pass_drive_b pass_delay vss vss}
    {XMpass_nor_pb pfet_01v8 2 0.15 1 pass_drive_b pass_delay pass_nor_mid vcc}
    {XMpass_nor_pa pfet_01v8 2 0.15 1 pass_nor_mid phi_pass vcc vcc}
    {XMpass_delay2_p pfet_01v8 2 0.15 1 pass_delay pass_delay_b vcc vcc}
    {XMpass_delay1_p pfet_01v8 0.84 0.15 1 pass_delay_b phi_pass vcc vcc}
    {XMpass_delay1_n nfet_01v8 1 0.15 1 pass_delay_b phi_pass vss vss}
    {XMpass_delay2_n nfet_01v8 0.42 0.15 1 pass_delay pass_delay_b vss vss}
    {XMpass_nand_nb nfet_01v8 3 0.15 1 pass_nand_mid pass_delay vss vss}
    {XMpass_nand_na nfet_01v8 3 0.15 1 pass_drive_n phi_pass pass_nand_mid vss}
    {XMpass_nand_pb pfet_01v8 1 0.15 1 pass_drive_n pass_delay vcc vcc}
    {XMpass_nand_pa pfet_01v8 1 0.15 1 pass_drive_n phi_pass vcc vcc}
    {XMpass_drive_p pfet_01v8 7 0.15 2 pass_drive pass_drive_n vcc vcc}
    {XMpass_drive_n nfet_01v8 2 0.15 2 pass_drive pass_drive_n vss vss}
    {XMclamp_nand_na nfet_01v8 1 0.15 1 clamp_drive_b phi_clamp clamp_nand_mid vss}
    {XMclamp_nand_nb nfet_01v8 1 0.15 1 clamp_nand_mid clamp_delay vss vss}
    {XMclamp_nand_pa pfet_01v8 2 0.15 1 clamp_drive_b phi_clamp vcc vcc}
    {XMclamp_nand_pb pfet_01v8 1 0.15 1 clamp_drive_b clamp_delay vcc vcc}
    {XMclamp_delay2_p pfet_01v8 0.84 0.15 1 clamp_delay clamp_delay_b vcc vcc}
    {XMclamp_delay1_p pfet_01v8 1.26 0.15 1 clamp_delay_b phi_clamp vcc vcc}
    {XMclamp_delay1_n nfet_01v8 0.42 0.15 1 clamp_delay_b phi_clamp vss vss}
    {XMclamp_delay2_n nfet_01v8 1 0.15 1 clamp_delay clamp_delay_b vss vss}
    {XMclamp_nor_nb nfet_01v8 1 0.15 1 clamp_drive_n clamp_delay vss vss}
    {XMclamp_nor_na nfet_01v8 1 0.15 1 clamp_drive_n phi_clamp vss vss}
    {XMclamp_nor_pb pfet_01v8 6 0.15 1 clamp_drive_n clamp_delay clamp_nor_mid vcc}
    {XMclamp_nor_pa pfet_01v8 6 0.15 1 clamp_nor_mid phi_clamp vcc vcc}
    {XMclamp_drive_p pfet_01v8 8 0.15 2 clamp_drive clamp_drive_n vcc vcc}
    {XMclamp_drive_n nfet_01v8 8 0.15 2 clamp_drive clamp_drive_n vss vss}
}
# {name W L top bottom}; the top plate is the first terminal in the netlist
set pump_capacitors {
    {XCpass_gate_b 7 7 pass_gate_b pass_drive_b}
    {XCpass_gate 13 13 pass_gate pass_drive}
    {XCpump 40 40 n3 phi_pump}
    {XCclamp_gate 24 24 clamp_gate clamp_drive}
    {XCclamp_gate_b 7 7 clamp_gate_b clamp_drive_b}
}
set hv_row {neighbour 1.0 column 1 stub 0.4 width 0.5 well 0.5 wide {n3 vbb vss vbb_park}}
set mim_gap 3.0

# CAPACITOR PLAN
# Left edges along the row, with Cp starting over the island so that it can
# reach the n3 tracks of both the pass device and the clamp.
set mim_left [dict create]
set cp_left 2.0
set x $cp_left
foreach entry [lrange $pump_capacitors 2 end] {
    dict set mim_left [lindex $entry 0] $x
    set x [expr {$x + [lindex $entry 1] + $mim_gap + 1.7}]
}
set x $cp_left
foreach entry [lreverse [lrange $pump_capacitors 0 1]] {
    set x [expr {$x - [lindex $entry 1] - $mim_gap - 1.7}]
    dict set mim_left [lindex $entry 0] $x
}
# where a top plate drops to its transistor row
proc mim_drop {name} {
    global mim_left
    return [expr {[dict get $mim_left $name] + 2.5}]
}

# PUMP ISLAND
set island [row 0 0 $island_devices {*}$hv_row reach [list \
    pass_gate [mim_drop XCpass_gate] pass_gate_b [mim_drop XCpass_gate_b] \
    vss -4.0 vbb -6.5 vbb_park -8.0 park_hv -12.0]]
lassign [dict get $island {} extent] island_left island_right island_risers island_bottom island_top
set dnw [list [expr {$island_left - 2.2}] [expr {$island_bottom - 2.2}] [expr {$island_right + 2.2}] [expr {$island_top + 2.2}]]
deep_well {*}$dnw
lassign $dnw dx1 dy1 dx2 dy2
set island_ring [list [expr {$dx1 - 1.8}] [expr {$dy1 - 1.8}] [expr {$dx2 + 1.8}] [expr {$dy2 + 1.8}]]
tap_ring mvpsubdiff mvpsubdiffcont {*}$island_ring

# CLAMP
set clamp_x [expr {[lindex $island_ring 2] + 4.0}]
set clamp [row $clamp_x 0 $clamp_devices {*}$hv_row reach [list \
    clamp_gate [mim_drop XCclamp_gate] clamp_gate_b [mim_drop XCclamp_gate_b] \
    vss [expr {$clamp_x - 1.0}]]]
lassign [dict get $clamp {} extent] clamp_left clamp_right clamp_risers

# GATE-ORDER LOGIC
# Each riser stands over its own stubs (centred 1). Risers past the row's end had
# put 30 to 37 fF on each delay net.

# width of a row as row places it
proc row_width {spec args} {
    global geometry row_defaults
    set option [dict merge $row_defaults $args]
    set right 0.0
    set previous {}
    foreach entry $spec {
        lassign $entry name generator width length fingers drain gate source body
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set cell [make_cell $generator w [expr {$width / double($fingers)}] l $length nf 1 topc 0]
            lassign [dict get $geometry($cell) bbox] bx1 by1 bx2 by2
            set key "$generator $body"
            if {$previous eq {}} {
                set right [expr {$bx2 - $bx1}]
            } elseif {$previous eq $key} {
                set right [expr {$right + [dict get $option neighbour] + $bx2 - $bx1}]
            } else {
                set right [expr {$right + [dict get $option gap] + $bx2 - $bx1}]
            }
            set previous $key
        }
    }
    return $right
}

set logic_x [expr {[dict get $mim_left XCclamp_gate_b] + 7.0 + 6.0}]
set outputs {pass_drive_b pass_drive clamp_drive clamp_drive_b}
set output_x [dict create]
set x [expr {$logic_x + [row_width $gate_order_devices] + 3.0}]
foreach net $outputs {
    dict set output_x $net $x
    set x [expr {$x + 3.0}]
}
set logic [row $logic_x 0 $gate_order_devices centred 1 reach [concat [dict get $output_x] \
    [list vss [expr {$logic_x - 1.0}] vcc [expr {$logic_x - 2.5}]]]]
lassign [dict get $logic {} extent] logic_left logic_right logic_risers
if {$logic_risers > [dict get $output_x pass_drive_b] - 1.0} {
    error "gate-order outputs overlap the row's risers: move output_x past $logic_risers"
}

# PUMP CAPACITORS
set row_top 0
foreach rows [list $island $clamp $logic] {
    dict for {net sides} $rows {
        if {[dict exists $sides above]} {
            lassign [dict get $sides above] y x1 x2 width
            set row_top [expr {max($row_top, $y + $width / 2.0)}]
        }
    }
}
# Buses 2.5 um apart: at 1.2 um the floating phi_pump and the drive buses beside it
# coupled 10 to 20 fF, which kicked n3 at every switch-over.
set bus_pitch 2.5
set mim_bottom [expr {$row_top + 4.2 + [llength $pump_capacitors] * $bus_pitch}]
set count [llength $pump_capacitors]
set index 0
foreach entry $pump_capacitors {
    lassign $entry name width length top_net bottom_net
    set cell [make_cell cap_mim_m3_1 w $width l $length wmax 40 lmax 40]
    lassign [lindex [dict get $geometry($cell) mimtop] 0] cx1 cy1
    set left [dict get $mim_left $name]
    place $name $cell [expr {$left - ($cx1 - 0.2)}] [expr {$mim_bottom - ($cy1 - 0.2)}]

    # bottom plate down to its bus; the leftmost plate takes the lowest bus
    set bus_y [expr {$mim_bottom - 2.0 - ($count - 1 - $index) * $bus_pitch}]
    set bus_x [expr {$left + 1.0}]
    rect metal3 [expr {$bus_x - 0.5}] [expr {$mim_bottom - 0.1}] [expr {$bus_x + 0.5}] $bus_y
    if {$bottom_net eq "phi_pump"} {
        set bus_end [expr {[dict get $output_x clamp_drive_b] + 3.0}]
        hwire metal3 $bus_y $bus_x $bus_end 0.6
        port_label phi_pump metal3 $bus_end $bus_y
    } else {
        set bus_end [dict get $output_x $bottom_net]
        hwire metal3 $bus_y $bus_x $bus_end 0.6
        lassign [track $logic $bottom_net above] ytrack
        vwire metal4 $bus_end $bus_y $ytrack 0.6
        via metal3 metal4 $bus_end $bus_y
        via metal3 metal4 $bus_end $ytrack
    }
    incr index
}

# top plates down to the transistor rows
proc plate_drop {x top rows net} {
    global mim_bottom
    lassign [track $rows $net above] ytrack
    vwire metal4 $x [expr {$mim_bottom + 1.0}] $ytrack [expr {$net eq "n3" ? 1.0 : 0.6}]
    via metal3 metal4 $x $ytrack
}
plate_drop [mim_drop XCpass_gate_b] $mim_bottom $island pass_gate_b
plate_drop [mim_drop XCpass_gate] $mim_bottom $island pass_gate
plate_drop [mim_drop XCclamp_gate] $mim_bottom $clamp clamp_gate
plate_drop [mim_drop XCclamp_gate_b] $mim_bottom $clamp clamp_gate_b
lassign [track $island n3 above] y x1 x2
plate_drop [expr {($x1 + $x2) / 2.0}] $mim_bottom $island n3
lassign [track $clamp n3 above] y x1 x2
set cp_width [lindex [lsearch -inline -index 0 $pump_capacitors XCpump] 1]
plate_drop [expr {min(($x1 + $x2) / 2.0, $cp_left + $cp_width - 1.0)}] $mim_bottom $clamp n3

# DETECTOR SIZES
# Each divider half is eight equal units, upper and lower interleaved in one
# row between two dummies, as in the level detector schematic.
set unit_length 101.535
set unit_pitch 3.0
set divider_order {dummy u1 l1 u2 l2 u3 l3 u4 l4 u5 l5 u6 l6 u7 l7 u8 l8 dummy}
set divider_capacitors {
    {XClower 36.5 36.5 tap vbb}
    {XCupper 36 36 tap divider_top}
}
set shifter_devices {
    {XMshift_park_n nfet_g5v0d10v5 0.42 4 1 park_hv run_hv vbb vbb}
    {XMshift_run_n nfet_g5v0d10v5 0.42 4 1 run_hv park_hv vbb vbb}
}
set switch_devices {
    {XMshift_park_p pfet_g5v0d10v5 4 0.5 1 park_hv run vcc vcc}
    {XMshift_run_p pfet_g5v0d10v5 4 0.5 1 run_hv park vcc vcc}
    {XMdivider_switch pfet_g5v0d10v5 8 0.5 1 divider_top park_hv vref vcc}
}
# Matched pairs are common-centroid between shorted dummies. The input pair
# is split into two units a side; single-unit pairs mirror about the centre.
# Each stage has its own row, ordered so that the nets joining neighbouring
# rows sit over each other. The clocked rows lie below the loads, two rows
# away from the input pair and the tap.
set input_unit 4
set comparator_input_devices [list \
    {XMtail_1 pfet_01v8 4 4 1 tail bias_p vcc vcc} \
    [list XMin_dummy_1 pfet_01v8 $input_unit 1 1 tail tail tail tail] \
    [list XMin_tap_1 pfet_01v8 $input_unit 1 1 left tap tail tail] \
    [list XMin_ref_1 pfet_01v8 $input_unit 1 1 right vss tail tail] \
    [list XMin_ref_2 pfet_01v8 $input_unit 1 1 right vss tail tail] \
    [list XMin_tap_2 pfet_01v8 $input_unit 1 1 left tap tail tail] \
    [list XMin_dummy_2 pfet_01v8 $input_unit 1 1 tail tail tail tail] \
    {XMtail_dummy pfet_01v8 4 4 1 vcc vcc vcc vcc} \
]
set comparator_n_devices {
    {XMload_dummy_1 nfet_01v8 1.26 1 1 vss vss vss vss}
    {XMload_left nfet_01v8 1.26 1 1 left left vss vss}
    {XMcross_left nfet_01v8 0.63 1 1 left right vss vss}
    {XMcross_right nfet_01v8 0.63 1 1 right left vss vss}
    {XMload_right nfet_01v8 1.26 1 1 right right vss vss}
    {XMload_dummy_2 nfet_01v8 1.26 1 1 vss vss vss vss}
}
# The latch and its set-reset latch are drawn as one mirrored block (DETECTOR LATCH).
set hysteresis_devices {
    {XMhyst_source_lower pfet_01v8 0.42 12 1 hyst bias_p hyst_middle vcc}
    {XMhyst_source_middle pfet_01v8 0.42 12 1 hyst_middle bias_p hyst_upper vcc}
    {XMhyst_source_upper pfet_01v8 0.42 12 1 hyst_upper bias_p vcc vcc}
}
set control_devices {
    {XMreq_nor_na nfet_01v8 0.42 0.15 1 pump_req hold_b vss vss}
    {XMreq_nor_nb nfet_01v8 0.42 0.15 1 pump_req park vss vss}
    {XMpd_inv_n nfet_01v8 0.42 0.15 1 pd_b pd vss vss}
    {XMpark_nand_na nfet_01v8 0.84 0.15 1 park en nand_mid vss}
    {XMpark_nand_nb nfet_01v8 0.84 0.15 1 nand_mid pd_b nand_low vss}
    {XMpark_nand_nc nfet_01v8 0.84 0.15 1 nand_low bias_ok vss vss}
    {XMrun_inv_n nfet_01v8 0.42 0.15 1 run park vss vss}
    {XMbias_load nfet_01v8 0.42 5 1 bias_ok bias_ok vss vss}
    {XMreq_nor_pb pfet_01v8 0.84 0.15 1 nor_mid park vcc vcc}
    {XMreq_nor_pa pfet_01v8 0.84 0.15 1 pump_req hold_b nor_mid vcc}
    {XMpd_inv_p pfet_01v8 0.84 0.15 1 pd_b pd vcc vcc}
    {XMpark_nand_pa pfet_01v8 0.84 0.15 1 park en vcc vcc}
    {XMpark_nand_pb pfet_01v8 0.84 0.15 1 park pd_b vcc vcc}
    {XMpark_nand_pc pfet_01v8 0.42 4 1 park bias_ok vcc vcc}
    {XMrun_inv_p pfet_01v8 0.84 0.15 1 run park vcc vcc}
    {XMbias_sense pfet_01v8 1 4 1 bias_ok bias_p vcc vcc}
}
# rows of the detector, bottom to top, and the nets that leave them
set detector_rows [list control $control_devices hysteresis $hysteresis_devices \
    comparator_n $comparator_n_devices \
    comparator_input $comparator_input_devices switch $switch_devices]
set detector_ports {bias_p vref en pd pump_req clk}

# The differential tracks get twice the usual space, to cut their coupling.
set row_options [dict create control {} hysteresis {space 0.8} \
    comparator_n {space 0.8} comparator_input {space 0.8} switch $hv_row]
set linked_nets {left right hold_b hyst}

# DETECTOR ROW PLACEMENT
# As row with centred risers, with two additions for the comparator: a net in "fixed" rises
# at the x given, which is where its link to the neighbouring rows runs, and
# every other riser keeps clear of the x values in "avoid".
proc detector_row {x0 y0 spec args} {
    global geometry placed row_defaults
    set option [dict merge $row_defaults {fixed {} avoid {}} $args]
    set above {}
    set below {}
    set previous {}
    set groups {}
    set right $x0
    set ceiling $y0
    foreach entry $spec {
        lassign $entry name generator width length fingers drain gate source body
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set instance [expr {$fingers > 1 ? "${name}_$finger" : $name}]
            set cell [make_cell $generator w [expr {$width / double($fingers)}] l $length nf 1 topc 0]
            lassign [dict get $geometry($cell) bbox] bx1 by1 bx2 by2
            set key "$generator $body"
            if {$previous eq $key} {
                set x [expr {$right + [dict get $option neighbour] - $bx1}]
            } elseif {$previous eq {}} {
                set x [expr {$x0 - $bx1}]
            } else {
                set x [expr {$right + [dict get $option gap] - $bx1}]
            }
            set y [expr {$y0 - $by1}]
            place $instance $cell $x $y
            if {$previous ne $key} {
                lappend groups [list $generator [expr {$x + $bx1}] [expr {$x + $bx2}] [expr {$y + $by2}]]
            } else {
                lset groups end 2 [expr {$x + $bx2}]
                lset groups end 3 [expr {max([lindex $groups end 3], $y + $by2)}]
            }
            set right [expr {$x + $bx2}]
            set previous $key
            set ceiling [expr {max($ceiling, $y + $by2)}]

            foreach k {0 1} net [list $drain $source] {
                lassign [lindex [contacts $instance sd] $k] sx1 sy1 sx2 sy2
                lappend above [list [expr {($sx1 + $sx2) / 2.0}] [expr {($sy1 + $sy2) / 2.0}] $net sd $sy1 $sy2]
            }
            lappend above [list [expr {$x + $bx1}] [expr {$y + $by2}] $body ring]
            lassign [centre [lindex [gate_pads $instance bottom] 0]] gx gy
            lappend below [list $gx $gy $gate gate]
        }
    }

    foreach group $groups {
        lassign $group generator gx1 gx2 gy2
        if {[string match pfet* $generator]} {
            set margin [dict get $option well]
            rect nwell [expr {$gx1 - $margin}] [expr {$y0 - $margin}] [expr {$gx2 + $margin}] [expr {$gy2 + $margin}]
        }
    }

    # risers: fixed nets at their own x, the rest over the middle of their stubs
    set fixed [dict get $option fixed]
    set upper_nets [lsort -unique [lmap stub $above {lindex $stub 2}]]
    set lower_nets [lsort -unique [lmap stub $below {lindex $stub 2}]]
    set taken [concat [dict values $fixed] [dict get $option avoid]]
    set risers [dict create]
    set wanted {}
    foreach net $upper_nets {
        if {$net ni $lower_nets} continue
        if {[dict exists $fixed $net]} {
            dict set risers $net [dict get $fixed $net]
            continue
        }
        set xs [lmap stub [concat $above $below] {
            if {[lindex $stub 2] ne $net} continue
            lindex $stub 0
        }]
        lappend wanted [list $net [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    }
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set clear 0
        while {!$clear} {
            set clear 1
            foreach other $taken {
                if {abs($x - $other) < 1.2 - 1e-6} {set x [expr {$other + 1.2}]; set clear 0}
            }
        }
        dict set risers $net $x
        lappend taken $x
    }
    set riser_x [expr {$right + 1.5}]
    dict for {net xr} $risers {set riser_x [expr {max($riser_x, $xr + 1.5)}]}

    set tracks [dict create]
    foreach side {above below} {
        set spans [dict create]
        foreach stub [set $side] {
            lassign $stub x y net
            span_add spans $net $x
        }
        foreach {net xr} [concat $risers $fixed [dict get $option reach]] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] xmin xmax
                dict set spans $net [list [expr {min($xmin, $xr)}] [expr {max($xmax, $xr)}]]
            }
        }
        # a track short enough to break the metal3 area rule is lengthened
        dict for {net span} $spans {
            lassign $span xmin xmax
            if {$xmax - $xmin < 0.8} {dict set spans $net [list $xmin [expr {$xmin + 0.8}]]}
        }
        set index [pack_tracks $spans]
        set widths {}
        dict for {net level} $index {
            set width [expr {$net in [dict get $option wide] ? 2 * [dict get $option width] : [dict get $option width]}]
            while {[llength $widths] <= $level} {lappend widths 0}
            lset widths $level [expr {max([lindex $widths $level], $width)}]
        }
        set offsets {}
        set offset 0.8
        foreach width $widths {
            lappend offsets [expr {$offset + $width / 2.0}]
            set offset [expr {$offset + $width + [dict get $option space]}]
        }
        dict for {net span} $spans {
            set level [dict get $index $net]
            if {$side eq "above"} {
                set y [expr {$ceiling + [lindex $offsets $level]}]
            } else {
                set y [expr {$y0 - [lindex $offsets $level]}]
            }
            lassign $span xmin xmax
            hwire metal3 $y $xmin $xmax [lindex $widths $level]
            dict set tracks $net $side [list $y $xmin $xmax [lindex $widths $level]]
        }
    }

    foreach stub $above {
        lassign $stub x y net kind sy1 sy2
        set ytrack [lindex [dict get $tracks $net above] 0]
        if {$kind eq "ring"} {
            via locali metal1 $x $y v
            via metal1 metal2 $x $y v
        } elseif {[dict get $option column] && $sy2 - $sy1 > 0.6} {
            via_area metal1 metal2 [expr {$x - 0.13}] [expr {$sy1 + 0.05}] [expr {$x + 0.13}] [expr {$sy2 - 0.05}]
            set y [expr {$sy2 - 0.2}]
        } else {
            via metal1 metal2 $x $y v
        }
        vwire metal2 $x $y $ytrack [dict get $option stub]
        via metal2 metal3 $x $ytrack v
    }
    foreach stub $below {
        lassign $stub x y net
        set ytrack [lindex [dict get $tracks $net below] 0]
        vwire metal1 $x $y $ytrack 0.23
        via metal1 metal2 $x $ytrack v
        via metal2 metal3 $x $ytrack v
    }
    dict for {net xr} $risers {
        set yup [lindex [dict get $tracks $net above] 0]
        set ydown [lindex [dict get $tracks $net below] 0]
        vwire metal4 $xr $ydown $yup 0.3
        via metal3 metal4 $xr $yup
        via metal3 metal4 $xr $ydown
    }
    dict set tracks {} extent [list $x0 $right $riser_x $y0 $ceiling]
    return $tracks
}

# centre of each device as detector_row places it: {name x drain gate source}
proc row_centres {x0 spec args} {
    global geometry row_defaults
    set option [dict merge $row_defaults $args]
    set right $x0
    set previous {}
    set found {}
    foreach entry $spec {
        lassign $entry name generator width length fingers drain gate source body
        for {set finger 1} {$finger <= $fingers} {incr finger} {
            set cell [make_cell $generator w [expr {$width / double($fingers)}] l $length nf 1 topc 0]
            lassign [dict get $geometry($cell) bbox] bx1 by1 bx2 by2
            set key "$generator $body"
            if {$previous eq $key} {
                set x [expr {$right + [dict get $option neighbour] - $bx1}]
            } elseif {$previous eq {}} {
                set x [expr {$x0 - $bx1}]
            } else {
                set x [expr {$right + [dict get $option gap] - $bx1}]
            }
            lappend found [list $name [expr {$x + ($bx1 + $bx2) / 2.0}] $drain $gate $source]
            set right [expr {$x + $bx2}]
            set previous $key
        }
    }
    return $found
}

# DETECTOR FLOOR
set detector_right [expr {min(-45.0, [dict get $mim_left XCpass_gate_b] - 12.0)}]
set unit_cell [make_cell res_xhigh_po_1p41 l $unit_length guard 0]
lassign [lsort -real -index 1 [dict get $geometry($unit_cell) xpoly]] low_contact high_contact
set mim_column 41.0
set array_width [expr {([llength $divider_order] - 1) * $unit_pitch}]

# shared nets get a metal4 column between the divider island and the rows
set column_nets [concat {vss vcc tap divider_top park_hv run_hv} [lsearch -all -inline -not $detector_ports clk]]
set seen [dict create]
foreach {name spec} $detector_rows {
    foreach entry $spec {
        foreach net [lrange $entry 5 8] {
            if {![dict exists $seen $net]} {dict set seen $net {}}
            if {$name ni [dict get $seen $net]} {dict lappend seen $net $name}
        }
    }
}
dict for {net names} $seen {
    if {[llength $names] > 1 && $net ni $column_nets && $net ni $linked_nets} {lappend column_nets $net}
}
set column_pitch 1.2
set rows_width 0.0
foreach {name spec} $detector_rows {
    set last [lindex [row_centres 0 $spec {*}[dict get $row_options $name]] end 1]
    set rows_width [expr {max($rows_width, $last + 6.0)}]
}
set rows_x [expr {$detector_right - $rows_width - 12.0}]
set columns_left [expr {$rows_x - 2.0 - ([llength $column_nets] + 2) * $column_pitch}]
set column_x [dict create]
set x [expr {$rows_x - 2.0}]
foreach net $column_nets {
    dict set column_x $net $x
    set x [expr {$x - $column_pitch}]
}
set island_right [expr {$columns_left - 4.0}]
set array_x [expr {$island_right - 6.5 - $array_width}]
set detector_left [expr {$array_x - 6.5 - $mim_column - 4.0}]
set capm_left [expr {$detector_left + 3.0}]
set top_drop [expr {$detector_left + $mim_column + 2.6}]
set tap_drop [expr {$detector_left + $mim_column + 3.8}]


# COMPARATOR LINKS
# Each net that joins neighbouring rows runs on one metal4 line, placed over
# the overlap of its devices in those rows, so no track runs to a column.
set link_x [dict create]
foreach net $linked_nets {
    set lows {}
    set highs {}
    foreach {name spec} $detector_rows {
        set xs {}
        foreach item [row_centres $rows_x $spec {*}[dict get $row_options $name]] {
            lassign $item device x drain gate source
            if {$net in [list $drain $gate $source]} {lappend xs $x}
        }
        if {[llength $xs]} {
            lappend lows [tcl::mathfunc::min {*}$xs]
            lappend highs [tcl::mathfunc::max {*}$xs]
        }
    }
    dict set link_x $net [expr {([tcl::mathfunc::max {*}$lows] + [tcl::mathfunc::min {*}$highs]) / 2.0}]
}
# The preamplifier's outputs keep three pitches from every other link: a latch output
# 1.2 um from right put 2 fF on it, whose kick at each decision the preamplifier had not
# lost by the next sample, so the decision leaned on the last one. Left and right keep
# their places, and the clk port rises on its own metal4 line from its pin to the latch,
# which stands centred between them.
set differential_nets {left right}
set latch_x [expr {([dict get $link_x left] + [dict get $link_x right]) / 2.0}]
set taken [list left [dict get $link_x left] right [dict get $link_x right] clk $latch_x]
set others [lsearch -all -inline -not -regexp [lmap {net x} $link_x {list $net $x}] {^(left|right) }]
foreach item [lsort -real -index 1 $others] {
    lassign $item net x
    set clear 0
    while {!$clear} {
        set clear 1
        foreach {other other_x} $taken {
            set gap [expr {($net in $differential_nets) != ($other in $differential_nets) ? 3.6 : 1.2}]
            if {abs($x - $other_x) < $gap - 1e-6} {set x [expr {$other_x + $gap}]; set clear 0}
        }
    }
    dict set link_x $net $x
    lappend taken $net $x
}

# POWER RAILS AND PINS
set floor 0
foreach rows [list $island $clamp $logic] {
    dict for {net sides} $rows {
        if {[dict exists $sides below]} {
            lassign [dict get $sides below] y x1 x2 width
            set floor [expr {min($floor, $y - $width / 2.0)}]
        }
    }
}
set vss_rail [expr {$floor - 3.0}]
set vcc_rail [expr {$vss_rail - 3.0}]
set pin_row [expr {$vcc_rail - 3.5}]
set core_left [expr {$detector_left - 3.0}]
set core_right [expr {[dict get $output_x clamp_drive_b] + 5.0}]
hwire metal3 $vss_rail $core_left $core_right 2.0
hwire metal3 $vcc_rail $core_left $core_right 2.0

# metal4 tie from a point down to a rail or pin
proc tie {x y1 y2 {width 1.0}} {
    vwire metal4 $x $y1 $y2 $width
    via metal3 metal4 $x $y1
    via metal3 metal4 $x $y2
}

set island_tie_y 5.0
stack [expr {$dx1 - 1.8}] $island_tie_y locali metal4
tie [expr {$dx1 - 1.8}] [lindex [track $island vss above] 0] $vss_rail
stack [expr {$dx1 + 0.3}] $island_tie_y locali metal4
tie [expr {$dx1 + 0.3}] $island_tie_y $vcc_rail
tie [expr {$clamp_x - 1.0}] [lindex [track $clamp vss above] 0] $vss_rail
tie [expr {$logic_x - 1.0}] [lindex [track $logic vss above] 0] $vss_rail
tie [expr {$logic_x - 2.5}] [lindex [track $logic vcc above] 0] $vcc_rail
port_label vss metal3 [expr {$core_left + 1.0}] $vss_rail
port_label vcc metal3 [expr {$core_left + 1.0}] $vcc_rail

# vbb star point: each current path has its own wire into the pin
set vbb_pin [list -9.5 [expr {$pin_row - 4.0}] -5.0 [expr {$pin_row + 1.0}]]
rect metal4 {*}$vbb_pin
vwire metal4 -6.5 [lindex [track $island vbb above] 0] $pin_row 1.0
via metal3 metal4 -6.5 [lindex [track $island vbb above] 0]
vwire metal4 -8.0 [lindex [track $island vbb_park above] 0] $pin_row 1.0
via metal3 metal4 -8.0 [lindex [track $island vbb_park above] 0]
port_label vbb metal4 -7.25 $pin_row

foreach net {phi_clamp phi_pass} {
    lassign [track $logic $net below] y x1 x2
    port_label $net metal3 $x1 $y
}

# DIVIDER ARRAY
set detector_bottom [expr {$vss_rail + 3.0}]
set line_y [expr {$detector_bottom + 4.0}]
set line_tap [expr {$line_y + 4.0}]
set line_top [expr {$line_y + 2.0}]
set array_y [expr {$line_y + 7.0 - [lindex $low_contact 1]}]
set index 0
foreach unit $divider_order {
    place R$index $unit_cell [expr {$array_x + $index * $unit_pitch}] $array_y
    incr index
}
proc unit_end {index side} {
    set shapes [lsort -real -index 1 [contacts R$index xpoly]]
    return [centre [lindex $shapes [expr {$side eq "top" ? 1 : 0}]]]
}
set contact_top [expr {$array_y + [lindex $high_contact 3]}]
set contact_bottom [expr {$array_y + [lindex $low_contact 1]}]

foreach chain {u l} {
    set units {}
    for {set k 1} {$k <= 8} {incr k} {lappend units [lsearch $divider_order $chain$k]}
    for {set k 1} {$k < 8} {incr k} {
        set side [expr {$k % 2 ? "top" : "bottom"}]
        lassign [unit_end [lindex $units [expr {$k - 1}]] $side] xa ya
        lassign [unit_end [lindex $units $k] $side] xb yb
        if {$chain eq "u"} {
            via metal1 metal2 $xa $ya
            via metal1 metal2 $xb $yb
            hwire metal2 $ya $xa $xb 0.6
        } else {
            set yd [expr {$side eq "top" ? $contact_top + 1.2 : $contact_bottom - 1.2}]
            vwire metal1 $xa $ya $yd 0.6
            hwire metal1 $yd $xa $xb 0.6
            vwire metal1 $xb $yb $yd 0.6
        }
    }
}

# ends of the chains and the dummies, down to their lines
proc drop_to_line {index y} {
    lassign [unit_end $index bottom] x yc
    via metal1 metal2 $x $yc
    vwire metal2 $x $yc $y 0.4
    via metal2 metal3 $x $y
}
set first_dummy 0
set last_dummy [expr {[llength $divider_order] - 1}]
foreach dummy [list $first_dummy $last_dummy] {
    lassign [unit_end $dummy top] x ya
    lassign [unit_end $dummy bottom] x yb
    vwire metal1 $x $ya $yb 0.8
    drop_to_line $dummy $line_y
}
drop_to_line [lsearch $divider_order u1] $line_top
drop_to_line [lsearch $divider_order u8] $line_tap
drop_to_line [lsearch $divider_order l1] $line_tap
drop_to_line [lsearch $divider_order l8] $line_y
set unit_left [lindex [unit_end $first_dummy top] 0]
set unit_right [lindex [unit_end $last_dummy top] 0]

# LEVEL SHIFTER PULL-DOWNS
# They share the divider's well at vbb, above the array.
set shifter_y [expr {$contact_top + 8.0}]
set shifter [row [expr {$unit_left + 4.0}] $shifter_y $shifter_devices {*}$hv_row wide {vbb} \
    reach [list park_hv [dict get $column_x park_hv] run_hv [dict get $column_x run_hv] vbb [expr {$unit_left - 2.5}]]]
set shifter_top 0
dict for {net sides} $shifter {
    if {[dict exists $sides above]} {
        lassign [dict get $sides above] y x1 x2 width
        set shifter_top [expr {max($shifter_top, $y + $width / 2.0)}]
    }
}

# DIVIDER WELL
set divider_ring [list [expr {$unit_left - 2.5}] [expr {$line_y - 1.5}] [expr {$unit_right + 2.5}] [expr {$shifter_top + 1.5}]]
lassign $divider_ring rx1 ry1 rx2 ry2
tap_ring mvpsubdiff mvpsubdiffcont {*}$divider_ring
stack $rx1 $line_y locali metal3
stack $rx1 [lindex [track $shifter vbb above] 0] locali metal3
set divider_dnw [list [expr {$rx1 - 1.7}] [expr {$ry1 - 1.7}] [expr {$rx2 + 1.7}] [expr {$ry2 + 1.7}]]
deep_well {*}$divider_dnw
lassign $divider_dnw ddx1 ddy1 ddx2 ddy2

# divider lines
hwire metal3 $line_tap $tap_drop [dict get $column_x tap] 0.6
hwire metal3 $line_top $top_drop [dict get $column_x divider_top] 0.6
hwire metal3 $line_y [expr {$capm_left + 1.5}] $unit_right 1.0
net_label tap metal3 [lindex [unit_end [lsearch $divider_order u8] bottom] 0] $line_tap
net_label divider_top metal3 [lindex [unit_end [lsearch $divider_order u1] bottom] 0] $line_top

# DIVIDER CAPACITORS
# Both top plates are the tap. The bottom plates take the lines from the right
# and from below, clear of the other plate's pickup strip.
set capm_bottom [expr {$line_y + 3.0}]
set plates {}
foreach entry $divider_capacitors {
    lassign $entry name width length top_net bottom_net
    set cell [make_cell cap_mim_m3_1 w $width l $length wmax 40 lmax 40]
    lassign [lindex [dict get $geometry($cell) mimtop] 0] cx1 cy1
    place $name $cell [expr {$capm_left - ($cx1 - 0.2)}] [expr {$capm_bottom - ($cy1 - 0.2)}]
    lappend plates [list $capm_bottom [expr {$capm_bottom + $length}] [expr {$capm_left + $width}]]
    set capm_bottom [expr {$capm_bottom + $length + 4.0}]
}
lassign [lindex $plates 0] lower_bottom lower_top lower_right
lassign [lindex $plates 1] upper_bottom upper_top upper_right
set bridge_x [expr {$capm_left + 5.0}]
vwire metal4 $bridge_x [expr {$lower_top - 1.0}] [expr {$upper_bottom + 1.0}] 1.0
set gap_y [expr {$lower_top + 2.0}]
hwire metal4 $gap_y $bridge_x $tap_drop 1.0
vwire metal4 $tap_drop $gap_y $line_tap 1.0
via metal3 metal4 $tap_drop $line_tap
vwire metal3 $top_drop $line_top [expr {$upper_bottom + 3.0}] 0.6
hwire metal3 [expr {$upper_bottom + 3.0}] $top_drop [expr {$upper_right + 1.0}] 0.6
rect metal3 [expr {$capm_left + 1.0}] [expr {$lower_bottom + 0.1}] [expr {$capm_left + 2.0}] [expr {$line_y - 0.5}]

# DETECTOR ROWS
set detector [dict create]
set row_y [expr {$line_tap + 3.0}]
foreach {name spec} $detector_rows {
    set options [dict get $row_options $name]
    set pitch [expr {0.4 + ([dict exists $options space] ? [dict get $options space] : 0.4)}]
    set gates [llength [lsort -unique [lmap entry $spec {lindex $entry 6}]]]
    set row_y [expr {$row_y + 1.5 + $gates * $pitch}]
    # The switch row's tracks run to the columns past the level shifter's, so it
    # stands above them.
    if {$name eq "switch"} {set row_y [expr {max($row_y, $shifter_top + 2.0 + $gates * $pitch)}]}
    set reach {}
    set fixed {}
    foreach entry $spec {
        foreach net [lrange $entry 5 8] {
            if {[dict exists $column_x $net]} {lappend reach $net [dict get $column_x $net]}
            if {[dict exists $link_x $net]} {dict set fixed $net [dict get $link_x $net]}
        }
    }
    if {$name eq "switch"} {
        set built [row $rows_x $row_y $spec {*}$options reach $reach]
    } else {
        set built [detector_row $rows_x $row_y $spec {*}$options reach $reach fixed $fixed \
            avoid [concat [dict values $link_x] $latch_x]]
    }
    dict set detector $name $built
    set row_y 0
    dict for {net sides} $built {
        if {[dict exists $sides above]} {
            lassign [dict get $sides above] y x1 x2 width
            set row_y [expr {max($row_y, $y + $width / 2.0)}]
        }
    }
    set row_y [expr {$row_y + 1.5}]

    # The latch stands above the control row, centred between the links of left and
    # right. A first drawing in a scratch cell gives its height.
    if {$name eq "control"} {
        load latch_scratch
        lassign [draw_latch $latch_x 0.0] scratch_ports latch_depth
        load $top
        set latch_top [expr {$row_y + 0.5 - $latch_depth}]
        set latch_ports_at [lindex [draw_latch $latch_x $latch_top] 0]
        set row_y [expr {$latch_top + 3.0}]
    }
}

# latch ports: metal3 from each port to its link or column
set latch_link_y [dict create]
dict for {net points} $latch_ports_at {
    set xs [lmap point $points {lindex $point 0}]
    set y [lindex $points 0 1]
    if {$net eq "hold"} {
        pad metal3 {*}[lindex $points 0] 0.5
        continue
    }
    if {[dict exists $link_x $net]} {
        set target [dict get $link_x $net]
    } elseif {$net eq "clk"} {
        set target $latch_x
    } else {
        set target [dict get $column_x $net]
    }
    set x1 [tcl::mathfunc::min $target {*}$xs]
    set x2 [tcl::mathfunc::max $target {*}$xs]
    if {$x2 - $x1 < 1.0} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.5}]
        set x2 [expr {$x1 + 1.0}]
    }
    hwire metal3 $y $x1 $x2 0.3
    dict lappend latch_link_y $net $y
}

# comparator links
dict for {net x} $link_x {
    set ys {}
    foreach {name spec} $detector_rows {
        if {![dict exists $detector $name $net]} continue
        foreach side {above below} {
            if {[dict exists $detector $name $net $side]} {
                lappend ys [lindex [dict get $detector $name $net $side] 0]
            }
        }
    }
    if {[dict exists $latch_link_y $net]} {lappend ys {*}[dict get $latch_link_y $net]}
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    foreach y $ys {via metal3 metal4 $x $y}
}

# DETECTOR COLUMNS
set park_line [expr {$vss_rail + 1.8}]
set ends [dict create]
foreach {name spec} $detector_rows {
    dict for {net sides} [dict get $detector $name] {
        if {$net eq {} || ![dict exists $column_x $net]} continue
        set side [expr {[dict exists $sides above] ? "above" : "below"}]
        dict lappend ends $net [lindex [dict get $sides $side] 0]
    }
}
foreach net {vcc vss} {
    dict lappend ends $net {*}[dict get $latch_link_y $net]
}
dict lappend ends tap $line_tap
dict lappend ends divider_top $line_top
foreach net {park_hv run_hv} {
    dict lappend ends $net [lindex [track $shifter $net above] 0]
}
dict lappend ends park_hv $park_line
dict lappend ends vss $vss_rail
dict lappend ends vcc $vcc_rail
foreach net $detector_ports {
    if {$net ne "clk"} {dict lappend ends $net $pin_row}
}
dict for {net ys} $ends {
    set x [dict get $column_x $net]
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
    foreach y $ys {
        if {$y != $pin_row} {via metal3 metal4 $x $y}
    }
}
dict set column_x clk $latch_x
set clk_y [dict get $latch_link_y clk]
vwire metal4 $latch_x $pin_row $clk_y 0.3
via metal3 metal4 $latch_x $clk_y
foreach net $detector_ports {
    pad metal4 [dict get $column_x $net] $pin_row 0.6 3.0
    port_label $net metal4 [dict get $column_x $net] $pin_row
}

# park gate of the pump island
lassign [track $island park_hv below] y x1 x2
hwire metal3 $park_line [dict get $column_x park_hv] $x1 0.3
tie $x1 $park_line $y 0.6

# the divider's own wire into the vbb pin
set vbb_drop $island_right
hwire metal3 $line_y $unit_right $vbb_drop 1.0
vwire metal4 $vbb_drop $line_y [expr {$pin_row - 3.5}] 1.0
via metal3 metal4 $vbb_drop $line_y
hwire metal4 [expr {$pin_row - 3.5}] $vbb_drop -7.25 1.0

# DETECTOR WELL TIES AND RING
set detector_top 0
foreach {name spec} $detector_rows {
    dict for {net sides} [dict get $detector $name] {
        if {[dict exists $sides above]} {
            lassign [dict get $sides above] y x1 x2 width
            set detector_top [expr {max($detector_top, $y + $width / 2.0)}]
        }
    }
}
set detector_top [expr {max($detector_top, $ddy2 + 0.4, $upper_top + 1.0) + 2.0}]
set rows_right -1e9
foreach {name spec} $detector_rows {
    set rows_right [expr {max($rows_right, [lindex [dict get $detector $name {} extent] 2])}]
}
set detector_ring [list [expr {$detector_left - 1.0}] [expr {$detector_bottom - 0.5}] [expr {$rows_right + 1.5}] $detector_top]
tap_ring mvpsubdiff mvpsubdiffcont {*}$detector_ring
set ring_tie_x [expr {$detector_left - 1.0}]
stack $ring_tie_x [expr {$detector_bottom + 1.0}] locali metal4
tie $ring_tie_x [expr {$detector_bottom + 1.0}] $vss_rail
set well_tie_y [expr {$line_y + 60.0}]
stack [expr {$ddx1 + 0.3}] $well_tie_y locali metal4
tie [expr {$ddx1 + 0.3}] $well_tie_y $vcc_rail

# OUTPUT
select top cell
save $top
gds write $top.gds
quit -noprompt
