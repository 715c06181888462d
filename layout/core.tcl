set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout/magic"}]
file mkdir $output

set pitch 0.6        ;# track and spine pitch
set generated {}
set cells {}
set sizes {}
set oxides {}

# DEVICES
# Each cell's procedure opens with its size table, one size line a device variant. Every
# variant is generated before the kit GDS is read, because reading it first breaks the next
# generated device. MOS w and l are in um, one finger each; parallel fingers are separate
# devices, which LVS merges.
proc size {key type args} {
    global generated cells sizes oxides
    set params $args
    if {[string match sg13_* $type]} {
        # viagate 0 avoids M2.d, botc 0 avoids M1.d, and no metal2 on the strips
        set params [concat $params {nf 1 viagate 0 botc 0 viasrc 0 viadrn 0}]
    }
    set signature [list $type $params]
    if {![dict exists $generated $signature]} {
        load hipsar_scratch
        box 0 0 0 0
        set instance [magic::gencell_create $type sg13g2 $params]
        dict set generated $signature [regsub {_[0-9]+$} $instance ""]
    }
    dict set cells $key [dict get $generated $signature]
    dict set oxides $key [expr {[string match sg13_lv* $type] ? "lv" : "hv"}]
    dict set sizes $key $params
}

proc param {key name} {
    global sizes
    return [dict get $sizes $key $name]
}

# Terminal offsets from a MOS origin: drain strip left, source strip right, gate pad on top
proc terminal {key pin} {
    set w [param $key w]
    set l [param $key l]
    switch $pin {
        D {return [list [expr {-$l / 2.0 - 0.19}] 0]}
        S {return [list [expr {$l / 2.0 + 0.19}] 0]}
        G {return [list 0 [expr {$w / 2.0 + 0.125}]]}
    }
}

proc place {key x y} {
    global cells
    getcell [dict get $cells $key] child 0 0 parent ${x}um ${y}um
}

# DRAWING
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {x y} {
    square via1 $x $y 0.3
}

proc vertical {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Vias from metal1 at (x, y) up to metal top, stepped 0.8 um to the right a level. Vias 2
# to 5 are 0.62 um in 1 um pads, and metal6 is 1.64 um wide, as the MIM needs.
proc riser {x y top} {
    via $x $y
    for {set level 2} {$level < $top} {incr level} {
        set xv [expr {$x + ($level - 1) * 0.8}]
        rect metal$level [expr {$xv - 1.3}] [expr {$y - 0.5}] [expr {$xv + 0.5}] [expr {$y + 0.5}]
        set upper [expr {$level + 1}]
        square metal$upper $xv $y [expr {$upper == 6 ? 1.64 : 1.0}]
        square via$level $xv $y 0.62
    }
    return [expr {$x + ($top - 2) * 0.8}]
}

# Body tie column of an nMOS row (p+ in the substrate) or a pMOS row (n+ in the well),
# thick-oxide unless the row holds thin-oxide devices (TGO.b)
proc tie {kind x y1 y2 {oxide hv}} {
    set prefix [expr {$oxide eq "hv" ? "hv" : ""}]
    set diffusion [expr {$kind eq "n" ? "${prefix}psd" : "${prefix}nsd"}]
    set contact [expr {$kind eq "n" ? "${prefix}psc" : "${prefix}nsc"}]
    rect $diffusion [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $contact [expr {$x - 0.15}] [expr {$y1 + 0.1}] [expr {$x + 0.15}] [expr {$y2 - 0.1}]
}

# WIRING
# A channel stacks one track per entry upwards from y and returns the y above it. A net
# may come more than once, as a shield; stubs land on its first track. A track runs from
# its net's spine to the net's last stub in the channel, a shield to the channel's last
# stub, and a track with no stub is left out. A dot keeps a slot empty.
proc channel {name nets y} {
    global tracks channels pitch
    foreach net $nets {
        set y [expr {$y + $pitch}]
        if {$net eq "."} continue
        if {![dict exists $tracks $name $net]} {dict set tracks $name $net $y}
        dict lappend channels $name [list $net $y]
    }
    return [expr {$y + $pitch}]
}

# Metal1 stub from a terminal at (x, y) to the net's track in a channel, with a via
proc connect {net channel x y} {
    global tracks rights lefts
    if {![dict exists $tracks $channel $net]} {error "channel $channel has no track for $net"}
    set track [dict get $tracks $channel $net]
    vertical $x $y $track
    via $x $track
    foreach key [list $channel [list $channel $net]] {
        if {![dict exists $rights $key] || [dict get $rights $key] < $x} {
            dict set rights $key $x
        }
    }
    foreach key [list $net [list $channel $net]] {
        if {![dict exists $lefts $key] || [dict get $lefts $key] > $x} {
            dict set lefts $key $x
        }
    }
}

proc connect_pin {key pin net channel x y} {
    lassign [terminal $key $pin] dx dy
    connect $net $channel [expr {$x + $dx}] [expr {$y + $dy}]
}

# A metal2 track at height y outside the channels, run from the net's spine to x, or for a
# local net from its riser over every x given
proc reach {net y x} {
    global spans firsts
    set key [list $net $y]
    if {![dict exists $spans $key] || [dict get $spans $key] < $x} {
        dict set spans $key $x
    }
    if {![dict exists $firsts $key] || [dict get $firsts $key] > $x} {
        dict set firsts $key $x
    }
}

# Spines stand in the given order, a net that comes again being a shield joined to its
# first spine by metal2 along the bottom. A spine runs from the cell's bottom edge to its
# net's highest track, and the port labels sit at the feet on plain metal1, clear of the
# vias.
proc finish {cell ports internal {order {}}} {
    global spans firsts channels rights lefts local anchors pitch
    if {$order eq {}} {set order [concat $ports $internal]}
    foreach net [concat $ports $internal] {
        if {$net ni $order} {error "$cell: net $net has no spine"}
    }

    set lines $spans
    set starts $firsts
    dict for {name entries} $channels {
        if {![dict exists $rights $name]} {error "$cell: channel $name has no stub"}
        set seen {}
        foreach entry $entries {
            set net [lindex $entry 0]
            if {$net in $seen} {
                dict set lines $entry [dict get $rights $name]
            } elseif {[dict exists $rights [list $name $net]]} {
                dict set lines $entry [dict get $rights [list $name $net]]
                dict set starts $entry [dict get $lefts [list $name $net]]
            }
            lappend seen $net
        }
    }
    # local risers, moved left past any riser they would meet
    set risers {}
    foreach net $local {
        if {![dict exists $lefts $net]} {error "$cell: local net $net has no stub"}
        set heights {}
        foreach {key right} $lines {
            if {[lindex $key 0] eq $net} {lappend heights [lindex $key 1]}
        }
        set low [tcl::mathfunc::min {*}$heights]
        set high [tcl::mathfunc::max {*}$heights]
        set x [expr {[dict get $lefts $net] - 0.6}]
        set moved 1
        if {[dict exists $anchors $net]} {
            set x [dict get $anchors $net]
            set moved 0
        }
        while {$moved} {
            set moved 0
            foreach {other entry} $risers {
                lassign $entry xo lo hi
                if {abs($xo - $x) < 0.59 && $low < $hi + 0.6 && $high > $lo - 0.6} {
                    set x [expr {$xo - 0.6}]
                    set moved 1
                }
            }
        }
        dict set risers $net [list $x $low $high]
        if {$high > $low} {
            rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        }
    }

    set strap 0.55
    set heights {}
    foreach {key right} $lines {
        lassign $key net y
        if {[dict exists $risers $net]} {
            set x [lindex [dict get $risers $net] 0]
            set left [expr {[dict exists $starts $key] ? min($x, [dict get $starts $key]) : $x}]
            set right [expr {max($x, $right)}]
            rect metal2 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
            square via2 $x $y 0.3
            continue
        }
        set x [expr {0.5 + [lsearch -exact $order $net] * $pitch}]
        if {$x < 0.5} {error "$cell: net $net has no spine"}
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
        via $x $y
        if {![dict exists $heights $net] || [dict get $heights $net] < $y} {dict set heights $net $y}
    }

    set index 0
    foreach net $order {
        if {[dict exists $risers $net]} {
            incr index
            continue
        }
        set x [expr {0.5 + $index * $pitch}]
        set first [lsearch -exact $order $net]
        set top [expr {[dict exists $heights $net] ? [dict get $heights $net] : 1.0}]
        if {$first == $index} {
            foreach other [lrange $order $index+1 end] {
                if {$other eq $net} {
                    set top [expr {max($top, $strap + 0.3)}]
                }
            }
        }
        vertical $x 0 $top
        if {$first < $index} {
            set x1 [expr {0.5 + $first * $pitch}]
            rect metal2 [expr {$x1 - 0.15}] [expr {$strap - 0.15}] [expr {$x + 0.15}] [expr {$strap + 0.15}]
            via $x1 $strap
            via $x $strap
        }
        incr index
    }

    set index 0
    foreach net $ports {
        if {[dict exists $risers $net]} {
            lassign [dict get $risers $net] x low
            set x [expr {$x + 0.3}]
            box [format %.3fum $x] [format %.3fum $low] [format %.3fum $x] [format %.3fum $low]
            label $net c metal2
        } else {
            set x [expr {0.5 + [lsearch -exact $order $net] * $pitch}]
            box [format %.3fum $x] 0.15um [format %.3fum $x] 0.15um
            label $net c metal1
        }
        port make [incr index]
    }
}

proc start {cell} {
    global tracks channels rights lefts spans firsts local anchors
    load $cell
    set tracks {}
    set channels {}
    set rights {}
    set lefts {}
    set spans {}
    set firsts {}
    set local {}
    set anchors {}
}

# Nets wired where their devices are instead of on a spine at the cell's edge: each track
# starts just left of the net's leftmost stub, and a metal3 riser there joins the tracks.
# Meant for the fast nets, whose spine and long tracks were most of their capacitance.
# A port label sits on the lowest track, beside the riser's via.
proc local {nets} {
    global local
    set local $nets
}

# A local net whose riser stands at x, with its tracks reaching out to both sides; for a
# net whose stubs lie on both sides of a row's centre
proc anchor {net x} {
    global anchors
    dict set anchors $net $x
}

proc save_gds {cell} {
    global output
    load $cell
    select top cell
    gds write $output/$cell.gds
}

# Boxes for the plot of the drawn core, in um
proc mark {cell name x1 y1 x2 y2} {
    global output
    set handle [open $output/$cell.marks a]
    puts $handle [format "%s %.2f %.2f %.2f %.2f" $name $x1 $y1 $x2 $y2]
    close $handle
}

# PASSIVES
# rppd standing upright at (x, y): R1 on a metal2 pad at the top, R2 at the bottom, B on
# the guard ring. A pin leaves its pad on metal2 to the right, past the ring, and drops to
# metal1 at the returned x, where it can be wired with connect.
proc resistor {key x y} {
    set l [param $key l]
    place $key $x $y
    set pads {}
    set clear [expr {[param $key w] / 2.0}]
    foreach {pin sign hop} [list R1 1 [expr {$clear + 1.55}] R2 -1 [expr {$clear + 2.15}]] {
        set yp [expr {$y + $sign * ($l / 2.0 + 0.28)}]
        rect metal2 [expr {$x - 0.15}] [expr {$yp - 0.15}] [expr {$x + $hop + 0.15}] [expr {$yp + 0.15}]
        via [expr {$x + $hop}] $yp
        lappend pads $pin [list [expr {$x + $hop}] $yp]
    }
    lappend pads B [list $x [expr {$y - $l / 2.0 - 0.99}]]
    return $pads
}

# cap_cmim centred at (x, y): C1 (top plate, metal6) and C2 (bottom plate, metal5) are
# brought down to metal1 on the left, outside the MIM by more than MIM.i's 0.81 um
proc capacitor {key x y} {
    set half [expr {[param $key w] / 2.0}]
    place $key $x $y
    set edge [expr {$x - $half - 0.6}]

    set yb [expr {$y - $half + 1.5}]
    set xb [expr {$edge - 5.0}]
    rect metal5 [expr {$xb + 2.0}] [expr {$yb - 0.5}] [expr {$edge + 1.0}] [expr {$yb + 0.5}]
    riser $xb $yb 5

    set yt [expr {$y + $half - 2.0}]
    set xt [expr {$edge - 8.6}]
    set right [riser $xt $yt 6]
    rect metal6 $right [expr {$yt - 0.82}] [expr {$x - $half + 3.0}] [expr {$yt + 0.82}]
    return [list C1 [list $xt $yt] C2 [list $xb $yb]]
}

# COMPARATOR
# Rows from the bottom: tail and trim resistors, input pair, npn latch, pMOS loads.
proc comparator {} {
    size pair    sg13_hv_nmos w 10 l 1       ;# XM1, XM2: four a side, 40 um each
    size tail    sg13_hv_nmos w 8 l 1        ;# XM7: six, 48 um
    size switch  sg13_hv_nmos w 4 l 0.45     ;# XM5, XM6, XM9
    size sink    sg13_hv_nmos w 1 l 2        ;# XM8 keep-alive
    size keep    sg13_hv_pmos w 1 l 0.45     ;# XM10 keep-alive switch
    size load    sg13_hv_pmos w 3 l 0.45     ;# XM3, XM4: two a side, 6 um each
    size trim    rppd w 0.5 l 3.6 bar 0      ;# XR1, XR2

    set cell hipsar_comparator
    set ports {inp inn outp outn cl trk rgn dump trimp trimn nbias vdda vss}
    set internal {src tail emit keep}
    start $cell
    local {outp outn src emit trimp trimn}
    file delete $::output/$cell.marks
    # origin of the device rows, clear of the fifteen spines
    set x0 14.0
    set centre [expr {$x0 + 28.0}]
    # output risers at the rows' common centre, so both outputs' tracks run the same length
    anchor outp [expr {$centre - 1.2}]
    anchor outn [expr {$centre + 1.2}]

    # tail row
    set high [expr {[param tail w] / 2.0}]
    set y [channel below_tail {vss tail src emit keep vdda} 1.0]
    set ya [expr {$y + $high + 0.8}]
    tie n [expr {$x0 + 1.0}] [expr {$ya - $high}] [expr {$ya + $high}]
    connect vss below_tail [expr {$x0 + 1.0}] [expr {$ya - $high + 0.1}]
    set y [channel above_tail {nbias trk rgn dump vss . trimp . trimn . . outn . . outp .} [expr {$ya + $high + 0.6}]]
    set x [expr {$x0 + 1.8}]
    set row {}
    foreach {key nets} {tail {tail nbias vss} tail {tail nbias vss} tail {tail nbias vss}
                        tail {tail nbias vss} tail {tail nbias vss} tail {tail nbias vss}
                        switch {src trk tail} switch {emit rgn tail} sink {keep nbias vss}
                        switch {vdda dump tail}} {
        set x [expr {$x + [half_width $key] + 0.2}]
        lappend row $key $x $nets
        set x [expr {$x + [half_width $key] + 0.2}]
    }
    foreach {key xd nets} $row {
        place $key $xd $ya
        lassign $nets drain gate source
        connect_pin $key D $drain below_tail $xd $ya
        connect_pin $key S $source below_tail $xd $ya
        connect_pin $key G $gate above_tail $xd $ya
    }
    set x [expr {$x + 0.6}]
    tie n $x [expr {$ya - $high}] [expr {$ya + $high}]
    connect vss below_tail $x [expr {$ya - $high + 0.1}]

    # trim resistors: pins on metal2 pads inside the guard ring, so their tracks are metal2
    # at the pad heights, the second resistor one um higher to keep its tracks off the first
    set x [expr {$x + 2.0}]
    set reach_pad [expr {[param trim l] / 2.0 + 0.28}]
    foreach {offset top} {0 trimp 1.0 trimn} {
        set yr [expr {$ya + $offset}]
        place trim $x $yr
        reach $top [expr {$yr + $reach_pad}] $x
        reach src [expr {$yr - $reach_pad}] $x
        connect vss below_tail $x [expr {$yr - [param trim l] / 2.0 - 0.99}]
        set x [expr {$x + 2.6}]
    }

    # input pair: dummies at both ends, A drives outn from inp, B drives outp from inn
    set high [expr {[param pair w] / 2.0}]
    set step [expr {2 * [half_width pair]}]
    set yb [expr {$y + $high + 0.6}]
    set x [expr {$centre - 4.5 * $step - 2.0}]
    tie n $x [expr {$yb - $high}] [expr {$yb + $high}]
    connect vss above_tail $x [expr {$yb - $high + 0.1}]
    set x [expr {$x + 2.0}]
    set left $x
    set y [channel above_pair {vss inp vss inn vss . outp . . outn .} [expr {$yb + $high + 0.6}]]
    foreach device {dummy A B B A B A A B dummy} {
        place pair $x $yb
        switch $device {
            A     {set nets {outn inp trimp}}
            B     {set nets {outp inn trimn}}
            dummy {set nets {vss vss vss}}
        }
        lassign $nets drain gate source
        connect_pin pair D $drain above_tail $x $yb
        connect_pin pair S $source above_tail $x $yb
        connect_pin pair G $gate above_pair $x $yb
        set x [expr {$x + $step}]
    }
    set x [expr {$x - $step + [half_width pair] + 0.6}]
    tie n $x [expr {$yb - $high}] [expr {$yb + $high}]
    connect vss above_tail $x [expr {$yb - $high + 0.1}]
    mark $cell "input pair" [expr {$left - [half_width pair]}] [expr {$yb - $high}] $x [expr {$yb + $high}]

    # npn latch row, collector strip on top, base strip below, emitter on metal2
    set yc [expr {$y + 3.6}]
    set latch {}
    # 7.1 um pitch keeps the npn cells' pSD 0.4 um apart (pSD.b)
    set x [expr {$centre - 3.5 * 7.1}]
    foreach device {A B B A A B B A} {
        lappend latch $device $x
        set x [expr {$x + 7.1}]
    }
    mark $cell "npn latch" [expr {$centre - 4.0 * 7.1}] [expr {$yc - 3.0}] [expr {$centre + 4.0 * 7.1}] [expr {$yc + 3.0}]
    set y [channel above_latch {. outp . . outn . vdda emit keep} [expr {$yc + 3.9}]]
    foreach {device x} $latch {
        if {$device eq "A"} {set nets {outp outn}} else {set nets {outn outp}}
        lassign $nets collector base
        connect $collector above_latch $x [expr {$yc + 1.13}]
        connect $base above_pair $x [expr {$yc - 1.14}]
        reach emit $yc $x
    }

    # pMOS loads in one well, ABBA between the latch's collector stubs
    # a 1.6 um pitch keeps the four loads between the latch's middle collector stubs
    set high [expr {[param load w] / 2.0}]
    set step 1.6
    set yd [expr {$y + $high + 1.0}]
    set y [channel above_load {cl dump} [expr {$yd + $high + 0.5}]]
    set x [expr {$centre - 1.5 * $step}]
    foreach device {A B B A} {
        place load $x $yd
        set drain [expr {$device eq "A" ? "outp" : "outn"}]
        connect_pin load D $drain above_latch $x $yd
        connect_pin load S vdda above_latch $x $yd
        connect_pin load G cl above_load $x $yd
        set x [expr {$x + $step}]
    }
    set end [expr {2.0 * $step + 1.0}]
    # keep-alive switch beyond the right tie, in the loads' well
    set xk [expr {$centre + $end + 1.0 + [half_width keep]}]
    place keep $xk $yd
    connect_pin keep D keep above_latch $xk $yd
    connect_pin keep S emit above_latch $xk $yd
    connect_pin keep G dump above_load $xk $yd
    set far [expr {$xk + [half_width keep] + 1.0}]
    foreach x [list [expr {$centre - $end}] [expr {$centre + $end}] $far] {
        tie p $x [expr {$yd - $high - 0.2}] [expr {$yd + $high + 0.2}]
        connect vdda above_latch $x [expr {$yd - $high - 0.1}]
    }
    rect nwell [expr {$centre - $end - 1.0}] [expr {$yd - $high - 1.1}] [expr {$far + 1.0}] [expr {$yd + $high + 0.9}]

    # input spines between ground shields; the local nets keep their slots unused
    finish $cell $ports $internal {
        vss outp vss outn vss inp vss inn vss trimp vss trimn vss
        cl trk rgn dump nbias vdda src tail emit keep
    }
    return [list $yc $latch]
}

# ROW STACKS
# Rows of devices from the bottom up, each {kind well devices ?extra?}, where a device is
# {variant drain gate source} and well is the net of the row's body ties. Below each row
# is a channel with the gates of the row under it, the drains and sources of its own
# devices and any extra nets. A tie column stands at each end of a row and wherever the
# row has run 12 um from the last one, so that no diffusion is far from a tie (LU.b): p+
# to the substrate in an nMOS row, n+ in the well of a pMOS row.
proc half_width {key} {
    return [expr {[param $key l] / 2.0 + 0.8}]
}

proc height {devices} {
    set tallest 0
    foreach device $devices {
        set tallest [expr {max($tallest, [param [lindex $device 0] w])}]
    }
    return $tallest
}

proc nets_of {devices pins} {
    set nets {}
    foreach device $devices {
        lassign $device key drain gate source
        foreach pin $pins {
            set net [set $pin]
            if {$net ni $nets} {lappend nets $net}
        }
    }
    return $nets
}

# True when a stub at x would come within metal1 spacing of a gate stub of the row below,
# which lands in the same channel
proc blocked {x gates} {
    foreach gate $gates {
        if {abs([lindex $gate 1] - $x) < 0.5} {return 1}
    }
    return 0
}

# Places a row and wires its drains and sources; returns the row's tie span and its
# gate terminals, which are wired once the channel above exists. Devices and ties move
# right in 0.1 um steps until their stubs clear the gate stubs of the row below.
proc mos_row {devices y below kind tie_net x {under {}}} {
    global oxides widest
    set oxide [dict get $oxides [lindex $devices 0 0]]
    set half [expr {[height $devices] / 2.0}]
    set gates {}
    while {[blocked $x $under]} {set x [expr {$x + 0.1}]}
    set ties [list $x]
    set last $x
    set x [expr {$x + 0.6}]
    foreach device $devices {
        lassign $device key drain gate source
        set width [expr {2 * [half_width $key]}]
        if {$x + $width - $last > 12.0 && $x > $last + 0.6} {
            set x [expr {$x + 0.2}]
            while {[blocked $x $under]} {set x [expr {$x + 0.1}]}
            lappend ties $x
            set last $x
            set x [expr {$x + 0.6}]
        }
        set reach [expr {[param $key l] / 2.0 + 0.19}]
        while {[blocked [expr {$x + $width / 2.0 - $reach}] $under] ||
               [blocked [expr {$x + $width / 2.0 + $reach}] $under]} {
            set x [expr {$x + 0.1}]
        }
        set x [expr {$x + $width / 2.0}]
        place $key $x $y
        connect_pin $key D $drain $below $x $y
        connect_pin $key S $source $below $x $y
        lassign [terminal $key G] dx dy
        lappend gates [list $gate [expr {$x + $dx}] [expr {$y + $dy}]]
        set x [expr {$x + $width / 2.0}]
    }
    set x [expr {$x + 0.2}]
    while {[blocked $x $under]} {set x [expr {$x + 0.1}]}
    lappend ties $x
    set widest [expr {max($widest, $x + 1.0)}]
    foreach xt $ties {
        tie $kind $xt [expr {$y - $half - 0.2}] [expr {$y + $half}] $oxide
        connect $tie_net $below $xt [expr {$y - $half - 0.1}]
    }
    return [list [lindex $ties 0] [lindex $ties end] $gates]
}

# Tracks in the order of the cell's spines, so that a cell can keep complementary nets
# apart with quiet ones between them
proc arrange {nets order} {
    set sorted {}
    foreach net $order {
        if {$net in $nets && $net ni $sorted} {lappend sorted $net}
    }
    foreach net $nets {
        if {$net ni $sorted} {lappend sorted $net}
    }
    return $sorted
}

# Draws the rows and the channel above the last one, named c0 to cN from the bottom, and
# returns the height and the width reached; the caller adds its passives and calls finish.
proc stack {cell ports internal rows {top_extra {}} {order {}}} {
    global pitch widest
    start $cell
    set widest 0
    set x0 [expr {1.5 + [llength [concat $ports $internal]] * $pitch}]
    set y 1.0
    set gates {}
    set index 0
    foreach row $rows {
        lassign $row kind well devices extra
        set half [expr {[height $devices] / 2.0}]
        set nets {}
        foreach net [concat [lmap gate $gates {lindex $gate 0}] $well [nets_of $devices {drain source}] $extra] {
            if {$net ni $nets} {lappend nets $net}
        }
        set y [channel c$index [arrange $nets $order] $y]
        foreach gate $gates {connect {*}[linsert $gate 1 c$index]}
        set gap [expr {$kind eq "p" ? 1.2 : 0.6}]
        set yrow [expr {$y + $half + $gap}]
        lassign [mos_row $devices $yrow c$index $kind $well $x0 $gates] left right gates
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.9}] [expr {$yrow - $half - 1.0}] [expr {$right + 0.9}] [expr {$yrow + $half + 0.8}]
        }
        set y [expr {$yrow + $half + ($kind eq "p" ? 0.8 : 0.4)}]
        incr index
    }
    set nets {}
    foreach net [concat [lmap gate $gates {lindex $gate 0}] $top_extra] {
        if {$net ni $nets} {lappend nets $net}
    }
    set y [channel c$index [arrange $nets $order] $y]
    foreach gate $gates {connect {*}[linsert $gate 1 c$index]}
    return [list $y $widest]
}

# Every net of a stack but the ports, for the spines
proc internal_nets {rows extra ports} {
    set nets {}
    foreach row $rows {
        lassign $row kind well devices more
        foreach net [concat $well [nets_of $devices {drain gate source}] $more] {
            if {$net ni $nets && $net ni $ports} {lappend nets $net}
        }
    }
    foreach net $extra {
        if {$net ni $nets && $net ni $ports} {lappend nets $net}
    }
    return $nets
}

# TRIM DAC
# The 39 units of 20 um2 (31 bit units, the half-range unit H and the seven reference
# units R) and three dummies D fill six rows of seven. Each group is placed point
# symmetric about the array's centre, with bit 0 and H side by side at the centre.
proc trim_dac {} {
    size unit    sg13_hv_nmos w 1 l 20       ;# XMU*, XMUH, XMR*
    size steer0  sg13_hv_nmos w 0.3 l 0.45   ;# XMS0*
    size steer1  sg13_hv_nmos w 0.6 l 0.45   ;# XMS1*
    size steer2  sg13_hv_nmos w 1.2 l 0.45   ;# XMS2*, XMS3* and XMS4* as two and four
    size gate    sg13_hv_nmos w 1 l 0.45     ;# XMT1 to XMT4
    size copy    sg13_hv_nmos w 1 l 1        ;# XMNR
    size sinker  sg13_hv_nmos w 5 l 0.5      ;# XMDD: four, 20 um
    size small   sg13_hv_nmos w 0.5 l 0.45   ;# XMV1N
    size mirror  sg13_hv_pmos w 4 l 4        ;# XMPR, XMPU, XMPD*
    size smallp  sg13_hv_pmos w 0.5 l 0.45   ;# XMV1P
    size lvn     sg13_lv_nmos w 0.5 l 0.13   ;# XMI*N
    size lvp     sg13_lv_pmos w 1 l 0.13     ;# XMI*P

    set array {
        {4 3 4 2 4 R 4}
        {3 4 R 4 1 4 3}
        {4 D 2 0 R 3 R}
        {D 3 R H 2 D 4}
        {3 4 1 4 R 4 3}
        {4 R 4 2 4 3 4}
    }
    set rows {}
    foreach order $array {
        set units {}
        foreach slot $order {
            switch $slot {
                R {lappend units {unit unitbias unitbias vss}}
                H {lappend units {unit busn unitbias vss}}
                D {lappend units {unit vss vss vss}}
                default {lappend units [list unit u$slot unitbias vss]}
            }
        }
        lappend rows [list n vss $units]
    }

    set steering {}
    foreach bit {0 1 2 3 4} key {steer0 steer1 steer2 steer2 steer2} fingers {1 1 1 2 4} {
        for {set i 0} {$i < $fingers} {incr i} {
            lappend steering [list $key busp trim\[$bit\] u$bit] [list $key busn tb$bit u$bit]
        }
    }
    lappend steering {gate trimp trk busp} {gate trimn trk busn} \
        {gate dummy trkb busp} {gate dummy trkb busn} {small trkb trk vss}
    lappend rows [list n vss $steering]
    lappend rows [list n vss {
        {sinker dummy dummy vss} {sinker dummy dummy vss} {copy pref nbias vss}
        {sinker dummy dummy vss} {sinker dummy dummy vss}
    }]

    set inverters_n {}
    set inverters_p {}
    foreach bit {0 1 2 3 4} {
        lappend inverters_n [list lvn tb$bit trim\[$bit\] vss]
        lappend inverters_p [list lvp tb$bit trim\[$bit\] vddd]
    }
    lappend rows [list n vss $inverters_n] [list p vddd $inverters_p]
    # reference and copy of the pMOS mirror between the dummy's sources
    lappend rows [list p vdda {
        {mirror dummy pref vdda} {mirror dummy pref vdda} {mirror dummy pref vdda}
        {mirror pref pref vdda} {mirror unitbias pref vdda}
        {mirror dummy pref vdda} {mirror dummy pref vdda} {mirror dummy pref vdda}
        {smallp trkb trk vdda}
    }]

    set cell hipsar_trim_dac
    set ports {trim[4] trim[3] trim[2] trim[1] trim[0] trk trimp trimn nbias vdda vddd vss}
    set internal {tb0 tb1 tb2 tb3 tb4 busp busn u0 u1 u2 u3 u4 unitbias pref dummy trkb}
    stack $cell $ports $internal $rows
    local {u0 u1 u2 u3 u4}
    finish $cell $ports $internal
}

# FLIP-FLOPS
proc ff_sense {} {
    size tailn   sg13_hv_nmos w 9 l 0.45     ;# XM12: five, 45 um
    size strobe  sg13_hv_nmos w 6 l 0.45     ;# XM11
    size input   sg13_hv_nmos w 1 l 0.45     ;# XM1, XM2
    size crossn  sg13_hv_nmos w 2 l 0.45     ;# XM3, XM4
    size crossp  sg13_hv_pmos w 1 l 0.45     ;# XM5, XM6
    size reset   sg13_hv_pmos w 0.5 l 0.45   ;# XM7, XM8
    size resetx  sg13_hv_pmos w 1 l 0.45     ;# XM9, XM10

    set cell hipsar_ff_sense
    set ports {inp inn strobe qp qn nbias vdda vss}
    set internal {x1 x2 t ts}
    # the two sides at either end, quiet nets between them
    set order {qp x1 inp vss strobe t ts nbias vdda inn x2 qn}
    stack $cell $ports $internal {
        {n vss {
            {tailn ts nbias vss} {tailn ts nbias vss} {tailn ts nbias vss}
            {tailn ts nbias vss} {tailn ts nbias vss}
            {strobe t strobe ts}
            {input x1 inp t} {input x2 inn t}
            {crossn qp qn x1} {crossn qn qp x2}
        }}
        {p vdda {
            {crossp qp qn vdda} {crossp qn qp vdda}
            {reset qp strobe vdda} {reset qn strobe vdda}
            {resetx x1 strobe vdda} {resetx x2 strobe vdda}
        }}
    } {} $order
    local {qp qn x1 x2}
    finish $cell $ports $internal $order
}

# Two inverter chains, one a side: thick-oxide nMOS, thin-oxide nMOS, then the pMOS rows
# on vdda, on vddd thick and on vddd thin. strobe and nbias are ports with no device.
proc ff_level {} {
    size firstn  sg13_hv_nmos w 0.3 l 0.45   ;# XMApN, XMAnN
    size secondn sg13_hv_nmos w 2 l 0.45     ;# XMBpN, XMBnN
    size thirdn  sg13_lv_nmos w 1 l 0.13     ;# XMCpN, XMCnN
    size firstp  sg13_hv_pmos w 4 l 0.45     ;# XMApP, XMAnP
    size secondp sg13_hv_pmos w 3 l 0.45     ;# XMBpP, XMBnP
    size thirdp  sg13_lv_pmos w 2 l 0.13     ;# XMCpP, XMCnP

    set cell hipsar_ff_level
    set ports {inp inn strobe qp qn nbias vdda vddd vss}
    set internal {ap an bp bn}
    set order {qp bp ap inp vddd vss strobe nbias vdda inn an bn qn}
    stack $cell $ports $internal {
        {n vss {{firstn ap inp vss} {secondn bp ap vss} {secondn bn an vss} {firstn an inn vss}}}
        {n vss {{thirdn qp bp vss} {thirdn qn bn vss}}}
        {p vdda {{firstp ap inp vdda} {firstp an inn vdda}}}
        {p vddd {{secondp bp ap vddd} {secondp bn an vddd}}}
        {p vddd {{thirdp qp bp vddd} {thirdp qn bn vddd}}}
    } {} $order
    local {qp qn ap an bp bn}
    finish $cell $ports $internal $order
}

# BIAS
proc bias {} {
    size mirror  sg13_hv_nmos w 2 l 1        ;# XMN1: five, 10 um; XMN2
    size load    sg13_hv_pmos w 2 l 1        ;# XMP1
    size filter  rppd w 0.5 l 9.6 bar 0      ;# XR1
    size hold    cap_cmim w 18 l 18          ;# XC1

    set cell hipsar_bias
    set ports {ibias nbias pbias vdda vss}
    set internal {}
    # XMN2 in the middle of the diode's fingers, dummies at the ends
    lassign [stack $cell $ports $internal {
        {n vss {
            {mirror vss vss vss} {mirror ibias ibias vss} {mirror ibias ibias vss}
            {mirror ibias ibias vss} {mirror pbias nbias vss} {mirror ibias ibias vss}
            {mirror ibias ibias vss} {mirror vss vss vss}
        }}
        {p vdda {{load pbias pbias vdda}}}
    } {nbias}] y

    # resistor and capacitor above the rows, so that no channel track runs under their pads
    set x 36.0
    set yr [expr {$y + [param filter l] / 2.0 + 2.0}]
    set pins [resistor filter $x $yr]
    connect ibias c0 {*}[dict get $pins R2]
    connect nbias c2 {*}[dict get $pins R1]
    connect vss c0 {*}[dict get $pins B]

    set half [expr {[param hold w] / 2.0}]
    set pins [capacitor hold [expr {$x + 22.0 + $half}] [expr {$y + $half + 2.6}]]
    connect nbias c2 {*}[dict get $pins C1]
    connect vss c0 {*}[dict get $pins C2]
    finish $cell $ports $internal
}

# WAVEFORM GENERATOR
# Rows from the bottom: thin-oxide nMOS and pMOS on vddd (delay line, phase gates, the
# shifters' input inverters and pull-downs), thick-oxide nMOS in two rows (starved delay
# sinks and shifter cascodes, then the phase logic and the replicas), thick-oxide pMOS on
# vdda, and the two pMOS whose well sits on vtr. The four shifters are drawn flat, their
# inner nodes named Lk_inb, Lk_na and Lk_nb. Devices wider than 4 um are split into fingers.
proc wavegen {} {
    size lvn03   sg13_lv_nmos w 0.3 l 0.13   ;# XMD*N
    size lvn05   sg13_lv_nmos w 0.5 l 0.13   ;# XMI1N, XMN*N*, XML*IN, XMI3N
    size lvn2    sg13_lv_nmos w 2 l 0.13     ;# XML4DB
    size lvn25   sg13_lv_nmos w 2.5 l 0.13   ;# XML2DB: two
    size lvn3    sg13_lv_nmos w 3 l 0.13     ;# XML1DB, XML3DB, XML*DA
    size lvp03   sg13_lv_pmos w 0.3 l 0.13   ;# XMD*P
    size lvp05   sg13_lv_pmos w 0.5 l 0.13   ;# XMI3P
    size lvp1    sg13_lv_pmos w 1 l 0.13     ;# XMI1P, XMN1P*, XML*IP
    size lvp2    sg13_lv_pmos w 2 l 0.13     ;# XMN2P*
    size starve  sg13_hv_nmos w 2 l 1        ;# XMD*S: two each, 4 um
    size sink    sg13_hv_nmos w 4 l 1        ;# XMS3, XMR2: six each, 24 um
    size rep     sg13_hv_nmos w 2.5 l 1      ;# XMR4: two, 5 um
    size keepn   sg13_hv_nmos w 0.3 l 1      ;# XMK1N, XMK2N
    size holdn   sg13_hv_nmos w 0.3 l 2      ;# XMH3, XMH6
    size hvn05   sg13_hv_nmos w 0.5 l 0.45   ;# XMV6N, XMV9N
    size hvn1    sg13_hv_nmos w 1 l 0.45     ;# XMV2N, XMF3, XMT4, XMT8, XMS2, XMV7N, XMV5N, XMV8N
    size hvn2    sg13_hv_nmos w 2 l 0.45     ;# XMV1N, XMF7, XMT3, XMV8S, XMC3, XMC2, XMC9
    size hvn3    sg13_hv_nmos w 3 l 0.45     ;# XMT7: two, 6 um
    size hvn4    sg13_hv_nmos w 4 l 0.45     ;# XMC10, XMC5, XMC6, shifter cascodes in 4 um fingers
    size keepp   sg13_hv_pmos w 0.3 l 1      ;# XMK1P, XMK2P
    size hvp1    sg13_hv_pmos w 1 l 0.45     ;# XMH4, XMH5, XMV6P, XMV8P, XMV9P
    size hvp13   sg13_hv_pmos w 1.3 l 0.45   ;# shifter loads
    size hvp2    sg13_hv_pmos w 2 l 0.45     ;# XMV2P, XMF1, XMH1, XMH2, XMS1, XMV5P, XMR3
    size hvp4    sg13_hv_pmos w 4 l 0.45     ;# XMV1P, XMF5, XMT1, XMT2, XMV7P, XMC7, XMC8; XMT5, XMT6 as four, XMR1 as two
    size degen   rppd w 4 l 2 bar 0          ;# XRR1
    size level   cap_cmim w 23 l 23          ;# XCR1, XCR2

    # delay line and phase gates
    set lvn {}
    set lvp {}
    set previous clk
    foreach stage {1 2 3 4 5 6} {
        lappend lvn [list lvn03 dl$stage $previous dn$stage]
        lappend lvp [list lvp03 dl$stage $previous vddd]
        set previous dl$stage
    }
    lappend lvn {lvn05 clkb clk vss} {lvn05 prise clkb vss} {lvn05 prise dl4 vss} \
        {lvn05 pfall clk vss} {lvn05 pfall dl5 vss} {lvn05 trwn dl6 vss}
    lappend lvp {lvp1 clkb clk vddd} {lvp1 N1_x clkb vddd} {lvp1 prise dl4 N1_x} \
        {lvp2 N2_x clk vddd} {lvp2 pfall dl5 N2_x} {lvp05 trwn dl6 vddd}

    # shifter k: input, out a, out b, cascode fingers of a and b, pull-down of b
    set shifters {
        1 {prise prv setb 3 3 {lvn3}}
        2 {pfall pfv resb 3 5 {lvn25 lvn25}}
        3 {trwn trwb trwv 3 3 {lvn3}}
        4 {park parkv nparkv 3 2 {lvn2}}
    }
    set starved {}
    foreach stage {1 2 3 4 5 6} {
        lappend starved [list starve dn$stage nbias vss] [list starve dn$stage nbias vss]
    }
    set hvp {}
    foreach {k spec} $shifters {
        lassign $spec in a b fingers_a fingers_b pulldown
        lappend lvn [list lvn05 L${k}_inb $in vss] [list lvn3 L${k}_na L${k}_inb vss]
        foreach key $pulldown {lappend lvn [list $key L${k}_nb $in vss]}
        lappend lvp [list lvp1 L${k}_inb $in vddd]
        for {set i 0} {$i < $fingers_a} {incr i} {lappend starved [list hvn4 $a vddd L${k}_na]}
        for {set i 0} {$i < $fingers_b} {incr i} {lappend starved [list hvn4 $b vddd L${k}_nb]}
        lappend hvp [list hvp13 $b $a vdda] [list hvp13 $a $b vdda]
    }

    set phases {
        {hvn2 setp setb vss} {hvn1 resp resb vss} {hvn1 trkf resp vss} {hvn2 rgnf setp vss}
        {keepn rgnf trkf vss} {keepn trkf rgnf vss} {hvn2 trk resp vss} {hvn1 trk parkv vss}
        {holdn trk rgnf vss} {hvn3 rgn setp vss} {hvn3 rgn setp vss} {hvn1 rgn parkv vss}
        {holdn rgn trkf vss} {hvn1 sd rgn sn} {hvn1 strobe sd vss} {hvn1 pg rgnf vss}
        {hvn05 ag trwb vss} {hvn1 pgb pg vss} {hvn2 pgb setp vss} {hvn05 dump nparkv vss}
        {hvn2 cl pgb vreg} {hvn2 cl pg cg} {hvn4 cl setp cg} {hvn2 cg trwb vss}
        {hvn4 vtr ag cm} {hvn4 cm trkf cl}
        {rep vreg nbias vss} {rep vreg nbias vss}
    }
    foreach i {1 2 3 4 5 6} {
        lappend phases {sink sn nbias vss}
    }
    foreach i {1 2 3 4 5 6} {
        lappend phases {sink vtr nbias vss}
    }
    lappend hvp {hvp4 setp setb vdda} {hvp2 resp resb vdda} {hvp2 trkf setb vdda} {hvp4 rgnf resb vdda} \
        {keepp rgnf trkf vdda} {keepp trkf rgnf vdda} {hvp4 tu setb vdda} {hvp4 trk parkv tu} \
        {hvp2 hu rgnf vdda} {hvp2 trk parkv hu} {hvp1 hr trkf vdda} {hvp1 rgn parkv hr}
    foreach i {1 2 3 4} {
        lappend hvp {hvp4 ru resb vdda} {hvp4 rgn parkv ru}
    }
    lappend hvp {hvp2 sd rgn vdda} {hvp4 strobe sd vdda} {hvp2 pg rgnf vdda} {hvp1 ag trwb vdda} \
        {hvp1 pgb pg vdda} {hvp1 dump nparkv vdda} {hvp4 vtrd vtr vdda} {hvp4 vtrd vtr vdda} \
        {hvp2 vreg vreg vdda}

    set rows [list [list n vss $lvn] [list p vddd $lvp] [list n vss $starved] [list n vss $phases] \
        [list p vdda $hvp] {p vtr {{hvp4 cp trwb vtr} {hvp4 cl rgnf cp}}}]
    set top {vtrd vtr vreg vdda vss}

    set cell hipsar_wavegen
    set ports {clk park cl trk rgn strobe dump nbias vdda vddd vss}
    set internal [internal_nets $rows $top $ports]
    lassign [stack $cell $ports $internal $rows $top] y right
    set last c[llength $rows]

    # replica resistor and level capacitors above the rows
    set x [expr {$right + 4.0}]
    set yr [expr {$y + [param degen l] / 2.0 + 2.0}]
    set pins [resistor degen $x $yr]
    connect vtrd $last {*}[dict get $pins R1]
    connect vtr $last {*}[dict get $pins R2]
    connect vss $last {*}[dict get $pins B]

    set half [expr {[param level w] / 2.0}]
    set xc [expr {$x + 22.0 + $half}]
    foreach net {vtr vreg} {
        set pins [capacitor level $xc [expr {$y + $half + 2.6}]]
        connect $net $last {*}[dict get $pins C1]
        connect vdda $last {*}[dict get $pins C2]
        set xc [expr {$xc + 2 * $half + 13.0}]
    }
    local {trk rgn cl trkf rgnf}
    finish $cell $ports $internal
}

# Kit npn cells go in last, after the kit GDS is read
proc place_npn {cell x y} {
    load $cell
    getcell npn13G2 child 0 0 parent ${x}um ${y}um
}

# MAIN
lassign [comparator] latch_y latch
trim_dac
ff_sense
ff_level
bias
wavegen

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach {device x} $latch {
    place_npn hipsar_comparator $x $latch_y
}
foreach cell {hipsar_comparator hipsar_trim_dac hipsar_ff_sense hipsar_ff_level hipsar_bias hipsar_wavegen} {
    save_gds $cell
}
quit -noprompt
