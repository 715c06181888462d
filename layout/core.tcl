# Run with: magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl
# Writes build/layout/magic/CELL.gds for every drawn cell of the comparator core.
#
# Plan of every cell: device rows, with wiring channels between them. Wires run
# vertically on metal1 (stubs from device terminals) and horizontally on metal2
# (tracks), and every net has a vertical metal1 spine at the left edge that
# joins its tracks and carries its port label.

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout/magic"}]
file mkdir $output

set pitch 0.6        ;# track and spine pitch
set wire 0.3         ;# metal1 and metal2 width

# DEVICES
# Every generator variant is made before the kit GDS is read, because reading it
# first breaks the next generated device. w and l in um, one finger each.
set variants {
    pair    {sg13_hv_nmos {w 10 l 1}}
    tail    {sg13_hv_nmos {w 8 l 1}}
    switch  {sg13_hv_nmos {w 4 l 0.45}}
    sink    {sg13_hv_nmos {w 1 l 2}}
    load    {sg13_hv_pmos {w 2 l 0.45}}
    n1x045  {sg13_hv_nmos {w 1 l 0.45}}
    n2x045  {sg13_hv_nmos {w 2 l 0.45}}
    n10x045 {sg13_hv_nmos {w 10 l 0.45}}
    n05x045 {sg13_hv_nmos {w 0.5 l 0.45}}
    p1x045  {sg13_hv_pmos {w 1 l 0.45}}
    p05x045 {sg13_hv_pmos {w 0.5 l 0.45}}
    n2x1    {sg13_hv_nmos {w 2 l 1}}
    n5x1    {sg13_hv_nmos {w 5 l 1}}
    p2x1    {sg13_hv_pmos {w 2 l 1}}
    unit    {sg13_hv_nmos {w 0.4 l 2.4}}
    lvp     {sg13_lv_pmos {w 1 l 0.13}}
    lvn     {sg13_lv_nmos {w 0.5 l 0.13}}
    r3u6    {rppd {w 0.5 l 3.6 bar 0}}
    r38u    {rppd {w 0.5 l 38 bar 0}}
}

proc generate {} {
    global variants cells sizes oxides
    load hipsar_scratch
    foreach {key variant} $variants {
        lassign $variant type params
        if {$type ne "rppd"} {
            # viagate 0 avoids M2.d, botc 0 avoids M1.d, and no metal2 on the strips
            set params [concat $params {nf 1 viagate 0 botc 0 viasrc 0 viadrn 0}]
        }
        box 0 0 0 0
        set instance [magic::gencell_create $type sg13g2 $params]
        dict set cells $key [regsub {_[0-9]+$} $instance ""]
        dict set oxides $key [expr {[string match sg13_lv* $type] ? "lv" : "hv"}]
        dict set sizes $key $params
    }
}

# Terminal offsets from a MOS origin: drain strip left, source strip right, gate pad on top
proc terminal {key pin} {
    global sizes
    set w [dict get $sizes $key w]
    set l [dict get $sizes $key l]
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

proc via {x y} {
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc vertical {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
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
# may come more than once, as a shield; stubs land on its first track. Every track of a
# channel runs from its net's spine to the channel's last stub, so that the two sides of
# a differential pair see equal lengths.
proc channel {name nets y} {
    global tracks channels pitch
    foreach net $nets {
        set y [expr {$y + $pitch}]
        if {![dict exists $tracks $name $net]} {dict set tracks $name $net $y}
        dict lappend channels $name [list $net $y]
    }
    return [expr {$y + $pitch}]
}

# Metal1 stub from a terminal at (x, y) to the net's track in a channel, with a via
proc connect {net channel x y} {
    global tracks rights
    set track [dict get $tracks $channel $net]
    vertical $x $y $track
    via $x $track
    if {![dict exists $rights $channel] || [dict get $rights $channel] < $x} {
        dict set rights $channel $x
    }
}

proc connect_pin {key pin net channel x y} {
    lassign [terminal $key $pin] dx dy
    connect $net $channel [expr {$x + $dx}] [expr {$y + $dy}]
}

# A metal2 track at height y outside the channels, run from the net's spine to x
proc reach {net y x} {
    global spans
    set key [list $net $y]
    if {![dict exists $spans $key] || [dict get $spans $key] < $x} {
        dict set spans $key $x
    }
}

# Spines stand in the given order, a net that comes again being a shield joined to its
# first spine by metal2 along the bottom. Every spine runs the cell's full height, and
# the port labels sit at their feet on plain metal1, clear of the vias.
proc finish {cell ports internal {order {}}} {
    global spans channels rights pitch
    if {$order eq {}} {set order [concat $ports $internal]}
    foreach net [concat $ports $internal] {
        if {$net ni $order} {error "$cell: net $net has no spine"}
    }

    set lines $spans
    dict for {name entries} $channels {
        if {![dict exists $rights $name]} {error "$cell: channel $name has no stub"}
        foreach entry $entries {dict set lines $entry [dict get $rights $name]}
    }
    set top 0
    foreach {key right} $lines {
        lassign $key net y
        set x [expr {0.5 + [lsearch -exact $order $net] * $pitch}]
        if {$x < 0.5} {error "$cell: net $net has no spine"}
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
        via $x $y
        set top [expr {max($top, $y)}]
    }

    set strap 0.55
    set index 0
    foreach net $order {
        set x [expr {0.5 + $index * $pitch}]
        vertical $x 0 $top
        set first [lsearch -exact $order $net]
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
        set x [expr {0.5 + [lsearch -exact $order $net] * $pitch}]
        box [format %.3fum $x] 0.15um [format %.3fum $x] 0.15um
        label $net c metal1
        port make [incr index]
    }
}

proc start {cell} {
    global tracks channels rights spans
    load $cell
    set tracks {}
    set channels {}
    set rights {}
    set spans {}
}

proc save_gds {cell} {
    global output
    load $cell
    select top cell
    gds write $output/$cell.gds
}

# COMPARATOR
# Rows from the bottom: tail and trim resistors, input pair, npn latch, pMOS loads.
# Origin of the device rows, clear of the fifteen spines.
proc comparator {} {
    global pitch
    set cell hipsar_comparator
    set ports {inp inn outp outn cl trk rgn trimp trimn nbias vdda vss}
    set internal {src tail emit}
    start $cell
    set x0 14.0
    set centre [expr {$x0 + 28.0}]

    # tail row
    set y [channel below_tail {vss tail src emit} 1.0]
    set ya [expr {$y + 4.8}]
    tie n [expr {$x0 + 1.0}] [expr {$ya - 4.0}] [expr {$ya + 4.0}]
    connect vss below_tail [expr {$x0 + 1.0}] [expr {$ya - 3.9}]
    set y [channel above_tail {nbias trk rgn vss trimp vss trimn vss outn vss outp vss} [expr {$ya + 4.6}]]
    set x [expr {$x0 + 3.0}]
    set row {}
    foreach name {tail tail tail} { lappend row tail $x {tail nbias vss}; set x [expr {$x + 2.6}] }
    lappend row switch $x {src trk tail};  set x [expr {$x + 2.2}]
    lappend row switch $x {emit rgn tail}; set x [expr {$x + 3.0}]
    lappend row sink $x {emit nbias vss}; set x [expr {$x + 2.8}]
    foreach {key xd nets} $row {
        place $key $xd $ya
        lassign $nets drain gate source
        connect_pin $key D $drain below_tail $xd $ya
        connect_pin $key S $source below_tail $xd $ya
        connect_pin $key G $gate above_tail $xd $ya
    }
    tie n $x [expr {$ya - 4.0}] [expr {$ya + 4.0}]
    connect vss below_tail $x [expr {$ya - 3.9}]

    # trim resistors: pins on metal2 pads inside the guard ring, so their tracks are metal2
    # at the pad heights, the second resistor one um higher to keep its tracks off the first
    set x [expr {$x + 2.0}]
    foreach {offset top} {0 trimp 1.0 trimn} {
        set yr [expr {$ya + $offset}]
        place r3u6 $x $yr
        reach $top [expr {$yr + 2.08}] $x
        reach src [expr {$yr - 2.08}] $x
        connect vss below_tail $x [expr {$yr - 2.79}]
        set x [expr {$x + 2.6}]
    }

    # input pair: dummies at both ends, A drives outn from inp, B drives outp from inn
    set yb [expr {$y + 5.6}]
    set x [expr {$centre - 11.7 - 2.0}]
    tie n $x [expr {$yb - 5.0}] [expr {$yb + 5.0}]
    connect vss above_tail $x [expr {$yb - 4.9}]
    set x [expr {$x + 2.0}]
    set y [channel above_pair {vss inp vss inn vss outp vss outn vss} [expr {$yb + 5.6}]]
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
        set x [expr {$x + 2.6}]
    }
    set x [expr {$x - 0.6}]
    tie n $x [expr {$yb - 5.0}] [expr {$yb + 5.0}]
    connect vss above_tail $x [expr {$yb - 4.9}]

    # npn latch row, collector strip on top, base strip below, emitter on metal2
    set yc [expr {$y + 3.6}]
    set latch {}
    # 7.1 um pitch keeps the npn cells' pSD 0.4 um apart (pSD.b)
    set x [expr {$centre - 3.5 * 7.1}]
    foreach device {A B B A A B B A} {
        lappend latch $device $x
        set x [expr {$x + 7.1}]
    }
    set y [channel above_latch {vss outp vss outn vss vdda} [expr {$yc + 3.9}]]
    foreach {device x} $latch {
        if {$device eq "A"} {set nets {outp outn}} else {set nets {outn outp}}
        lassign $nets collector base
        connect $collector above_latch $x [expr {$yc + 1.13}]
        connect $base above_pair $x [expr {$yc - 1.14}]
        reach emit $yc $x
    }

    # pMOS loads in one well, ABBA between the latch's collector stubs
    set yd [expr {$y + 2.0}]
    set y [channel above_load {cl} [expr {$yd + 1.5}]]
    set x [expr {$centre - 2.4}]
    foreach device {A B B A} {
        place load $x $yd
        set drain [expr {$device eq "A" ? "outp" : "outn"}]
        connect_pin load D $drain above_latch $x $yd
        connect_pin load S vdda above_latch $x $yd
        connect_pin load G cl above_load $x $yd
        set x [expr {$x + 1.6}]
    }
    foreach x [list [expr {$centre - 4.2}] [expr {$centre + 4.2}]] {
        tie p $x [expr {$yd - 1.2}] [expr {$yd + 1.2}]
        connect vdda above_latch $x [expr {$yd - 1.1}]
    }
    rect nwell [expr {$centre - 5.2}] [expr {$yd - 2.1}] [expr {$centre + 5.2}] [expr {$yd + 1.9}]

    # each side of the pair, the latch and the trim inputs between ground shields
    finish $cell $ports $internal {
        vss outp vss outn vss inp vss inn vss trimp vss trimn vss
        cl trk rgn nbias vdda src tail emit
    }
    return [list $yc $latch]
}

# ROW STACKS
# Rows of devices from the bottom up, each {kind well devices}, where a device is
# {variant drain gate source} and well is the net of the row's body ties. Below each
# row is a channel with the gates of the row under it and the drains and sources of
# its own devices. A tie column stands at each end of a row and after every sixth
# device: p+ to the substrate in an nMOS row, n+ in the well of a pMOS row.
proc half_width {key} {
    global sizes
    return [expr {[dict get $sizes $key l] / 2.0 + 0.8}]
}

proc height {devices} {
    global sizes
    set tallest 0
    foreach device $devices {
        set tallest [expr {max($tallest, [dict get $sizes [lindex $device 0] w])}]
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

# Places a row and wires its drains and sources; returns the row's tie span and its
# gate terminals, which are wired once the channel above exists
proc mos_row {devices y below kind tie_net x} {
    global oxides
    set oxide [dict get $oxides [lindex $devices 0 0]]
    set half [expr {[height $devices] / 2.0}]
    set gates {}
    set count 0
    set ties [list $x]
    set x [expr {$x + 0.6}]
    foreach device $devices {
        lassign $device key drain gate source
        if {$count > 0 && $count % 6 == 0} {
            set x [expr {$x + 0.2}]
            lappend ties $x
            set x [expr {$x + 0.6}]
        }
        set x [expr {$x + [half_width $key]}]
        place $key $x $y
        connect_pin $key D $drain $below $x $y
        connect_pin $key S $source $below $x $y
        lassign [terminal $key G] dx dy
        lappend gates [list $gate [expr {$x + $dx}] [expr {$y + $dy}]]
        set x [expr {$x + [half_width $key]}]
        incr count
    }
    lappend ties [expr {$x + 0.2}]
    foreach xt $ties {
        tie $kind $xt [expr {$y - $half - 0.2}] [expr {$y + $half}] $oxide
        connect $tie_net $below $xt [expr {$y - $half - 0.1}]
    }
    return [list [lindex $ties 0] [lindex $ties end] $gates]
}

proc stack {cell ports internal rows} {
    global pitch
    start $cell
    set x0 [expr {1.5 + [llength [concat $ports $internal]] * $pitch}]
    set y 1.0
    set gates {}
    set index 0
    foreach row $rows {
        lassign $row kind well devices
        set half [expr {[height $devices] / 2.0}]
        set nets {}
        foreach gate $gates {
            if {[lindex $gate 0] ni $nets} {lappend nets [lindex $gate 0]}
        }
        foreach net [concat $well [nets_of $devices {drain source}]] {
            if {$net ni $nets} {lappend nets $net}
        }
        set y [channel c$index $nets $y]
        foreach gate $gates {connect {*}[linsert $gate 1 c$index]}
        set gap [expr {$kind eq "p" ? 1.2 : 0.6}]
        set yrow [expr {$y + $half + $gap}]
        lassign [mos_row $devices $yrow c$index $kind $well $x0] left right gates
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.9}] [expr {$yrow - $half - 1.0}] [expr {$right + 0.9}] [expr {$yrow + $half + 0.8}]
        }
        set y [expr {$yrow + $half + ($kind eq "p" ? 0.8 : 0.4)}]
        incr index
    }
    set nets {}
    foreach gate $gates {
        if {[lindex $gate 0] ni $nets} {lappend nets [lindex $gate 0]}
    }
    channel c$index $nets $y
    foreach gate $gates {connect {*}[linsert $gate 1 c$index]}
    finish $cell $ports $internal
}

proc ff_sense {} {
    stack hipsar_ff_sense {inp inn strobe qp qn nbias vdda vss} {x1 x2 t ts} {
        {n vss {
            {n10x045 ts nbias vss} {n10x045 ts nbias vss} {n10x045 ts nbias vss}
            {switch t strobe ts}
            {n1x045 x1 inp t} {n1x045 x2 inn t}
            {n2x045 qp qn x1} {n2x045 qn qp x2}
        }}
        {p vdda {
            {p1x045 qp qn vdda} {p1x045 qn qp vdda}
            {p05x045 qp strobe vdda} {p05x045 qn strobe vdda}
            {p05x045 x1 strobe vdda} {p05x045 x2 strobe vdda}
        }}
    }
}

proc ff_level {} {
    stack hipsar_ff_level {inp inn strobe qp qn nbias vdda vddd vss} {f sb} {
        {n vss {
            {n5x1 f nbias vss} {n5x1 f nbias vss}
            {n05x045 qp inp f} {n05x045 qn inn f}
            {n05x045 qp sb f} {n05x045 qn sb f}
            {n05x045 sb strobe vss}
        }}
        {p vddd {
            {load qp inp vddd} {load qn inn vddd}
            {p05x045 sb strobe vddd}
        }}
    }
}

# Units in two rows of sixteen, each bit's units placed symmetrically about the array's
# centre; the unit bits 0 and 5 sit diagonally at the centre.
proc trim_dac {} {
    set rows {}
    foreach order {{4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4} {4 3 4 2 4 3 4 5 1 4 3 4 2 4 3 4}} {
        set units {}
        foreach bit $order {lappend units [list unit u$bit nbias vss]}
        lappend rows [list n vss $units]
    }
    set switches {}
    foreach bit {0 1 2 3 4} {
        lappend switches [list n05x045 busp trim\[$bit\] u$bit] [list n05x045 busn tb$bit u$bit]
    }
    lappend switches {n05x045 busn vddd u5} {n1x045 trimp trk busp} {n1x045 trimn trk busn}
    lappend switches {n05x045 busp trkb vss} {n05x045 busn trkb vss} {n05x045 trkb trk vss}
    lappend rows [list n vss $switches]
    set inverters_n {}
    set inverters_p {}
    foreach bit {0 1 2 3 4} {
        lappend inverters_n [list lvn tb$bit trim\[$bit\] vss]
        lappend inverters_p [list lvp tb$bit trim\[$bit\] vddd]
    }
    lappend rows [list n vss $inverters_n] [list p vddd $inverters_p] [list p vdda {{p05x045 trkb trk vdda}}]
    stack hipsar_trim_dac {trim[4] trim[3] trim[2] trim[1] trim[0] trk trimp trimn nbias vdda vddd vss} \
        {tb0 tb1 tb2 tb3 tb4 busp busn u0 u1 u2 u3 u4 u5 trkb} $rows
}

# Kit npn cells go in last, after the kit GDS is read
proc place_npn {cell x y} {
    load $cell
    getcell npn13G2 child 0 0 parent ${x}um ${y}um
}

# MAIN
generate
lassign [comparator] latch_y latch
ff_sense
ff_level
trim_dac

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach {device x} $latch {
    place_npn hipsar_comparator $x $latch_y
}
foreach cell {hipsar_comparator hipsar_ff_sense hipsar_ff_level hipsar_trim_dac} {
    save_gds $cell
}
quit -noprompt
