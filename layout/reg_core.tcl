# reg_core layout: bias_gen, vref, fb_divider and fb_comp from the kit's device generators
#
# Every cell is one or more rows of devices, each under its own wiring channel. Each net owns
# one horizontal metal3 track in a channel, and each device terminal rises to its net's track
# on a straight metal2 strap, so no two straps share a column and no two tracks share a row.
# Caps reach the channel on metal4, and metal4 spines at the left edge join a net's tracks in
# different channels.

set instances 0
set top 0
set ports {}
set extents {}
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
file delete {*}[glob -nocomplain $out/*.mag $out/*.gds]
drc off
units internal

# Drawing primitives

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2c [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3c [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc licon1 {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

proc generate {device x y settings} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set parameters [sky130::${device}_defaults]
    foreach {key value} $settings {dict set parameters $key $value}
    magic::gencell sky130::$device [format D%d [incr ::instances]] {*}$parameters
}

# Pins: a net, a point and the layer it sits on (m1, li or m4). Straps run up or down to the channel.

proc pin {net x y layer} {
    lappend ::pins [list $net $x $y $layer]
}

# MOS, lower-left of its guard ring's centre line at (x, y). L runs along x, w is the total width.
# nets: drain gate source body. Columns alternate source and drain from the left. The gate and
# body are pinned on the top side, which faces the channel.
proc mos {kind x y w l nf nets} {
    lassign $nets drain gate source body
    set w [expr {$w / double($nf)}]
    generate sky130_fd_pr__${kind}_g5v0d10v5 $x $y [list w $w l $l nf $nf]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {($nf * $pitch + 0.29) / 2.0 + 0.525}]
    set half_y [expr {$w / 2.0 + ($kind eq "pfet" ? 1.01 : 0.965)}]
    set gate_y [expr {$w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set cx [expr {$x + $half_x}]
    set cy [expr {$y + $half_y}]
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        pin [expr {$k % 2 ? $drain : $source}] $column $cy m1
    }
    for {set k 0} {$k < $nf} {incr k} {
        pin $gate [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] [expr {$cy + $gate_y}] m1
    }
    pin $body [expr {$cx + $half_x - 0.3}] [expr {$cy + $half_y}] li
    reach [expr {$cy + $half_y + 0.5}]
    return [expr {2 * $half_x}]
}

# res_high_po_0p35 serpentines from the kit's generator, joined in series at their bottom heads.
# Each shape is {segments length}; segments must be even so that both heads sit at the bottom.
# One serpentine extracts as one device. A two-segment one extracts about 4 um short of twice
# its length, so those are drawn longer. Returns the x after the chain; both ends are pinned.
proc snakes {x y shapes nets} {
    lassign $nets first last
    set start $x
    set previous ""
    foreach shape $shapes {
        lassign $shape segments length
        generate sky130_fd_pr__res_high_po_0p35 $x $y [list l $length nx $segments snake 1 guard 0]
        if {$previous ne ""} {
            rect locali [expr {$previous - 0.35}] [expr {$y + 0.4}] [expr {$x + 0.35}] [expr {$y + 1.76}]
        }
        set previous [expr {$x + ($segments - 1) * 0.83 + 0.35}]
        reach [expr {$y + $length + 1}]
        set x [expr {$previous + 1.0}]
    }
    pin $first [expr {$start + 0.175}] [expr {$y + 1.08}] li
    pin $last [expr {$previous - 0.175}] [expr {$y + 1.08}] li
    return $x
}

proc repeat {count item} {
    return [lrepeat $count $item]
}

# Substrate tap on VSS
proc tap {x y} {
    rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect psc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pin VSS $x $y li
}

# Substrate guard ring on VSS, tap and local interconnect, pinned at its top left corner
proc guard_ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2 [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect psc [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
    }
    pin VSS [expr {$x1 + 0.25}] [expr {$y2 - 0.25}] li
}

# Dummy serpentine with both heads on VSS
proc dummy_resistor {x y length} {
    return [snakes $x $y [list [list 2 $length]] {VSS VSS}]
}

# Vertical PNP, cell lower-left at (x, y); base ring strapped to the collector ring (both VSS)
proc pnp {x y emitter {offset 0}} {
    generate sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y {}
    reach [expr {$y + 6.7}]
    rect locali [expr {$x + 3.0}] [expr {$y + 5.4}] [expr {$x + 3.7}] [expr {$y + 6.5}]
    rect locali [expr {$x + 3.0}] [expr {$y + 0.2}] [expr {$x + 3.7}] [expr {$y + 1.3}]
    pin $emitter [expr {$x + 3.35 + $offset}] [expr {$y + 3.35}] m1
}

# MIM cap, lower-left at (x, y): top plate (first net) and bottom plate pins on metal4
proc mim {x y size nets} {
    lassign $nets top bottom
    generate sky130_fd_pr__cap_mim_m3_1 $x $y [list w $size l $size]
    reach [expr {$y + $size + 0.5}]
    pin $top [expr {$x + $size / 2.0}] [expr {$y + $size / 2.0}] m4
    pin $bottom [expr {$x + $size + 1.6}] [expr {$y + $size / 2.0}] m4
}

# Channel: one metal3 track per net from y0 upwards, in the order given. Repeated names are
# shields of the same net, joined at the left end, and "gap" leaves a track empty.
proc channel {y0 order} {
    set ::tracks {}
    set ::track_rows {}
    set y $y0
    foreach net $order {
        if {$net eq "gap"} {
            set y [expr {$y + 0.8}]
            continue
        }
        if {![dict exists $::tracks $net]} {dict set ::tracks $net $y}
        dict lappend ::track_rows $net $y
        set y [expr {$y + 0.8}]
    }
    return $y
}

# Straps from every pin to its net's first track, then the tracks, then the port labels
proc wire {left right ports {names {}}} {
    foreach item $::pins {
        lassign $item net x y layer
        if {![dict exists $::tracks $net]} {error "no track for net $net"}
        set track [dict get $::tracks $net]
        switch $layer {
            m1 {via1 $x $y}
            li {licon1 $x $y}
        }
        if {$layer eq "m4"} {
            rect metal4 [expr {$x - 0.2}] [expr {min($y, $track)}] [expr {$x + 0.2}] [expr {max($y, $track)}]
            via3 $x $track
        } else {
            rect metal2 [expr {$x - 0.07}] [expr {min($y, $track)}] [expr {$x + 0.07}] [expr {max($y, $track)}]
        }
    }
    # Pins of one net too close for two via2 share a metal2 bar along their track
    set columns {}
    foreach item $::pins {
        lassign $item net x y layer
        if {$layer ne "m4"} {dict lappend columns $net $x}
    }
    dict for {net xs} $columns {
        set y [dict get $::tracks $net]
        set last -1e9
        foreach x [lsort -real $xs] {
            if {$x - $last < 0.48} {
                rect metal2 [expr {$last - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            } else {
                via2 $x $y
            }
            set last $x
        }
    }

    # A track runs only over its own pins, so that few straps cross it, unless it must reach the
    # left edge for a port, a label or a spine. Shields run the whole width.
    set extent {}
    foreach item $::pins {
        lassign $item net x
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    dict for {net rows} $::track_rows {
        dict lappend ::spine_rows $net [lindex $rows 0]
        if {[llength $rows] > 1} {
            foreach y $rows {
                rect metal3 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
            }
        } else {
            lassign [expr {[dict exists $extent $net] ? [dict get $extent $net] : [list $left $left]}] low high
            set edge [expr {$net in $ports || $net in $names}]
            lappend ::segments [list $net [lindex $rows 0] $left $low $high $edge]
        }
        if {[llength $rows] > 1} {
            set low [tcl::mathfunc::min {*}$rows]
            set high [tcl::mathfunc::max {*}$rows]
            foreach y $rows {via2 [expr {$left + 0.3}] $y}
            rect metal2 [expr {$left + 0.23}] $low [expr {$left + 0.37}] $high
        }
    }
    foreach net $ports {
        set y [dict get $::tracks $net]
        dict set ::ports [cellname list self] $net [list $left $y]
        box [format %.3fum [expr {$left + 0.8}]] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$left + 1.2}]] [format %.3fum [expr {$y + 0.2}]]
        label $net FreeSans 0.3 0 0 0 c metal3
        port make
    }
    foreach net $names {
        set y [dict get $::tracks $net]
        box [format %.3fum [expr {$left + 0.8}]] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$left + 1.2}]] [format %.3fum [expr {$y + 0.2}]]
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    set ::pins {}
}

proc start {cell} {
    cellname create $cell
    load $cell
    set ::pins {}
    set ::spine_rows {}
    set ::segments {}
}

# Channel whose tracks follow the pins of the row below it, after the nets named first
proc channel_for_pins {y0 first} {
    set order $first
    foreach item $::pins {
        set net [lindex $item 0]
        if {[lsearch -exact $order $net] < 0} {lappend order $net}
    }
    return [channel $y0 $order]
}

# Metal4 spines, left of the cell, join the tracks of a net that more than one channel holds
proc spines {x} {
    dict for {net rows} $::spine_rows {
        if {[llength $rows] < 2} continue
        set low [tcl::mathfunc::min {*}$rows]
        set high [tcl::mathfunc::max {*}$rows]
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
        foreach y $rows {via3 $x $y}
        set x [expr {$x - 0.8}]
    }
}

# Highest point drawn in the current row, for the channel above it
proc reach {y} {
    set ::top [expr {max($::top, $y)}]
}

proc row_top {} {
    set top $::top
    set ::top 0
    return $top
}

proc finish {cell} {
    foreach segment $::segments {
        lassign $segment net y left low high edge
        if {$edge || [llength [dict get $::spine_rows $net]] > 1} {
            set low $left
            set high [expr {max($high, 0)}]
        }
        rect metal3 [expr {$low - 0.3}] [expr {$y - 0.2}] [expr {max($high + 0.3, $low + 1.0)}] [expr {$y + 0.2}]
    }
    select top cell
    dict set ::extents $cell [lmap value [box values] {expr {$value / 200.0}}]
    port renumber
}

# One GDS for the whole hierarchy. A second GDS write in the same session drops the rpm
# layer from the resistor cells already written, so every cell goes out in this one file.
proc write_all {} {
    load reg_core
    gds write $::out/reg_core.gds
    set names {}
    foreach name [cellname list allcells] {
        if {[string match "(*" $name]} continue
        cellname filepath $name $::out
        lappend names $name
    }
    writeall force {*}$names
}

# fb_divider: five 3120 um resistors (one over four), each as six 520 um serpentines,
# interleaved R1..R5 so that process gradients cancel, with dummies at both ends

proc fb_divider {} {
    start fb_divider
    set nodes {VOUT FB TAP3 TAP2 TAP1 VSS}
    set x 0
    set x [dummy_resistor $x 0 125]
    for {set segment 0} {$segment < 6} {incr segment} {
        for {set r 0} {$r < 5} {incr r} {
            set a [lindex $nodes $r]
            set b [lindex $nodes [expr {$r + 1}]]
            set from [expr {$segment == 0 ? $a : "R[expr {$r + 1}]_$segment"}]
            set to [expr {$segment == 5 ? $b : "R[expr {$r + 1}]_[expr {$segment + 1}]"}]
            set x [snakes $x 0 {{4 130}} [list $from $to]]
        }
    }
    set x [dummy_resistor $x 0 125]
    tap [expr {$x + 1}] 50

    set order {VSS VOUT VSS}
    for {set r 1} {$r <= 5} {incr r} {
        for {set s 1} {$s <= 5} {incr s} {lappend order R${r}_$s}
    }
    lappend order TAP3 TAP2 TAP1 VSS FB VSS
    channel [expr {[row_top] + 4}] $order
    wire -2 [expr {$x + 2}] {VOUT FB VSS}
    finish fb_divider
}

# vref: R2, R3 and the filter resistor are 2000 um serpentines of 125 um, as in the schematic.
# The trim resistors are 2, 4, 8 and 16 segments of 117.5 um (RT0 longer, see snakes). The three MIMs sit over the
# resistors. Q1 is the centre of a 3 x 3 PNP array.

proc vref {} {
    start vref
    set unit {16 125}
    set x 0
    set x [dummy_resistor $x 0 125]
    set x [snakes $x 0 [concat [repeat 14 $unit] {{12 118.335}}] {IPTAT T3}]
    set x [snakes $x 0 {{16 117.5}} {T3 T2}]
    set x [snakes $x 0 {{8 117.5}} {T2 T1}]
    set x [snakes $x 0 {{4 117.5}} {T1 T0}]
    set x [snakes $x 0 {{2 119.515}} {T0 E}]
    set x [dummy_resistor $x 0 125]
    set x [snakes [expr {$x + 2}] 0 [repeat 31 $unit] {E VSS}]
    set x [dummy_resistor $x 0 125]
    set x [snakes [expr {$x + 2}] 0 [list $unit] {IPTAT RF_1}]
    set x [snakes $x 0 [list $unit] {RF_1 RF_2}]
    set x [snakes $x 0 [list $unit] {RF_2 VREF}]
    set x [dummy_resistor $x 0 125]
    tap [expr {$x + 1}] 60

    # Caps over the resistors
    mim 20 30 24.04 {IPTAT VSS}
    mim 60 30 24.04 {IPTAT VSS}
    mim 400 30 22 {E VSS}
    mim [expr {$x - 40}] 30 18 {VREF VSS}

    # Trim switches and their inverters
    set x [expr {$x + 6}]
    foreach {bit upper lower} {3 T3 T2 2 T2 T1 1 T1 T0 0 T0 E} {
        set x [expr {$x + 3 + [mos nfet $x 10 0.42 0.5 1 [list $upper TN$bit $lower VSS]]}]
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set x [expr {$x + 3 + [mos pfet $x 10 0.84 0.5 1 [list TN$bit TRIM$bit VSTOR VSTOR]]}]
        set x [expr {$x + 3 + [mos nfet $x 10 0.42 0.5 1 [list TN$bit TRIM$bit VSS VSS]]}]
    }

    # Test output
    set x [expr {$x + 3 + [mos pfet $x 10 0.42 1 1 {TEST_ENB TEST_EN VSTOR VSTOR}]}]
    set x [expr {$x + 3 + [mos nfet $x 10 0.42 1 1 {TEST_ENB TEST_EN VSS VSS}]}]
    set x [expr {$x + 3 + [mos nfet $x 10 0.42 4 1 {VREF TEST_EN TM VSS}]}]
    set x [expr {$x + 3 + [mos pfet $x 10 0.42 4 1 {VREF TEST_ENB TM VSTOR}]}]
    set x [expr {$x + 3 + [mos nfet $x 10 0.42 4 1 {TM TEST_ENB VSS VSS}]}]
    set x [expr {$x + 3 + [mos nfet $x 10 0.42 0.5 1 {VREF_TEST TEST_EN TM VSS}]}]
    set x [expr {$x + 3 + [mos pfet $x 10 0.42 0.5 1 {VREF_TEST TEST_ENB TM VSTOR}]}]

    # PNP among eight dummies
    set x [expr {$x + 4}]
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set emitter [expr {$row == 1 && $column == 1 ? "E" : "VSS"}]
            pnp [expr {$x + 8 * $column}] [expr {10 + 8 * $row}] $emitter [expr {0.5 * ($row - 1)}]
        }
    }
    set x [expr {$x + 26}]

    channel 126 {VSTOR TRIM3 TRIM2 TRIM1 TRIM0 TN3 TN2 TN1 TN0 TEST_EN TEST_ENB VREF_TEST TM
        T3 T2 T1 T0 E VSS IPTAT VSS RF_1 RF_2 VSS VREF VSS}
    wire -2 [expr {$x + 2}] {VSTOR VSS IPTAT TRIM3 TRIM2 TRIM1 TRIM0 TEST_EN VREF VREF_TEST} {RF_2}
    finish vref
}

# bias_gen: four rows, each under its own channel. The bottom row holds the resistors with the
# supply filter MIMs over them, the PNP array and the NMOS devices. The PMOS current sources
# of PG are stacks of sixteen (thirty-two for the reference leg) that are interleaved stage by
# stage over the top two rows, and the start-up and flag stacks share the second row.

proc stage {stack count k {gate PG} {top VS} {body VS} {last ""}} {
    set drain [expr {$k == $count ? ($last eq "" ? "D$stack" : $last) : "MP${stack}_$k"}]
    set source [expr {$k == 1 ? $top : "MP${stack}_[expr {$k - 1}]"}]
    return [list $drain $gate $source $body]
}

proc bias_gen {} {
    start bias_gen
    set left -40
    set right 0

    # Resistors, R1 of the same 125 um serpentines as the reference's R2, and the filter MIMs over them
    set x 0
    set x [dummy_resistor $x 0 125]
    set x [snakes $x 0 {{2 127.015}} {VS VSTOR}]
    set x [dummy_resistor $x 0 125]
    set x [snakes $x 0 [concat [repeat 8 {16 125}] {{4 100}}] {RS E2}]
    set x [dummy_resistor $x 0 125]
    set x [snakes $x 0 {{16 125} {16 125} {8 125}} {VSS SX}]
    set x [dummy_resistor $x 0 125]
    tap [expr {$x + 1}] 60
    for {set k 0} {$k < 6} {incr k} {mim [expr {2 + 32.5 * $k}] 40 28.58 {VS VSS}}
    set x [expr {max($x, 198) + 6}]

    # PNP array: Q1 in the centre of the 24 units of Q2, inside a ring of dummies
    for {set row 0} {$row < 7} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            set ring [expr {max(abs($row - 3), abs($column - 3))}]
            set emitter [lindex {E1 E2 E2 VSS} $ring]
            pnp [expr {$x + 8 * $column}] [expr {4 + 8 * $row}] $emitter [expr {0.5 * ($row - 3)}]
        }
    }
    set x [expr {$x + 60}]
    pnp $x 4 EDN
    set x [expr {$x + 12}]
    mim $x 4 2.5 {VS X}
    mim [expr {$x + 8}] 4 2 {VS XN}
    set x [expr {$x + 16}]

    # NMOS
    foreach {nets w l nf} {
        {NG NG E1 VSS} 40 20 1
        {D2 NG RS VSS} 40 20 1
        {PG NG D2 VSS} 40 1 2
        {NR NR VSS VSS} 20 2 1
        {B NR VSS VSS} 8 2 1
        {Q NR VSS VSS} 8 2 1
        {Q X VSS VSS} 0.42 0.5 1
        {QB Q VSS VSS} 0.42 2 1
        {BIAS_OK QB VSS VSS} 1 1 1
        {X NG VSS VSS} 0.42 10 1
        {PG X SX VSS} 1 1 1
        {VS XN NG VSS} 0.42 1 1
        {VS X NG VSS} 2 1 1
        {XN NG EDN VSS} 0.42 2 1
    } {
        set x [expr {$x + 3 + [mos nfet $x 0 $w $l $nf $nets]}]
    }
    set right [expr {max($right, $x)}]
    set y [channel_for_pins [expr {[row_top] + 4}] {VSTOR VSS VS IPTAT ICOMP BIAS_OK}]
    wire $left $right {VSTOR VSS IPTAT ICOMP BIAS_OK}

    # Second row: cascodes of the PG sources, output inverters, start-up stacks
    set y0 [expr {$y + 3}]
    set x 0
    foreach {nets w l nf} {
        {PG PG DD VS} 20 0.5 2
        {NG PG DA VS} 20 0.5 2
        {IPTAT PG DT VS} 20 0.5 2
        {ICOMP PG DC VS} 20 0.5 2
        {NR PG DR VS} 20 0.5 2
        {QB Q VS VS} 0.42 2 1
        {BIAS_OK QB VSTOR VSTOR} 2 1 1
        {SU_1 SU_1 VS VS} 0.42 20 1
        {SU_2 SU_2 SU_1 SU_1} 0.42 20 1
        {SU_3 SU_3 SU_2 SU_2} 0.42 20 1
        {X X SU_3 SU_3} 0.42 20 1
    } {
        set x [expr {$x + 3 + [mos pfet $x $y0 $w $l $nf $nets]}]
    }
    for {set k 1} {$k <= 14} {incr k} {
        set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage K 14 $k K1 VS VS K1]]}]
        set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage L 14 $k B K1 K1 B]]}]
        set x [expr {$x + 3 + [mos pfet $x $y0 0.86 20 2 [stage U 14 $k K1 VS VS Q]]}]
    }
    set right [expr {max($right, $x)}]
    set y [channel_for_pins [expr {[row_top] + 4}] {VS}]
    wire $left $right {}

    # Third and fourth rows: the PG stacks, half of every stack in each row, stage by stage
    foreach half {0 1} {
        set y0 [expr {$y + 3}]
        set x 0
        for {set k [expr {1 + 8 * $half}]} {$k <= 8 + 8 * $half} {incr k} {
            set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage D 16 $k]]}]
            set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage R 32 [expr {2 * $k - 1}]]]}]
            set x [expr {$x + 3 + [mos pfet $x $y0 1.72 20 4 [stage T 16 $k]]}]
            set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage R 32 [expr {2 * $k}]]]}]
            set x [expr {$x + 3 + [mos pfet $x $y0 0.43 20 1 [stage A 16 $k]]}]
            if {$k % 2 == 0} {
                set x [expr {$x + 3 + [mos pfet $x $y0 0.42 20 1 [stage C 8 [expr {$k / 2}]]]}]
            }
        }
        set right [expr {max($right, $x)}]
        set y [channel_for_pins [expr {[row_top] + 4}] {VS PG}]
        wire $left $right {}
    }

    spines -2
    finish bias_gen
}

# fb_comp: the ICOMP mirror and the hysteresis source MNH share a row of L = 8 devices between
# dummies. The input pair follows in 1.5/20 units, as near
# common-centroid as five and five allow (ABBAABBAAB), then the split load mirror, the clamp,
# the Schmitt trigger and the EN buffers, all inside a VSS guard ring. OUT1, DIODE and HS sit
# on spaced tracks, because at the comparator's nanoamp currents a few tens of fF of coupling
# between them slowed EN by tens of microseconds. FB and VREF tracks lie between VSS shields,
# and EN runs above the last shield so that no FB or VREF strap crosses it.

proc fb_comp {} {
    start fb_comp
    set x 2
    set y 2
    set units {dummy {VSS VSS VSS VSS 2} T {TAIL ICOMP VSS VSS 2} N {ICOMP ICOMP VSS VSS 2}
        H {DIODE ICOMP HS VSS 1.6}}
    foreach unit {dummy T H N T T dummy} {
        set nets [lrange [dict get $units $unit] 0 3]
        set w [lindex [dict get $units $unit] 4]
        set x [expr {$x + 3 + [mos nfet $x $y $w 8 1 $nets]}]
    }
    set units {dummy {VSS VSS VSS VSS} A {OUT1 FB TAIL VSS} B {DIODE VREF TAIL VSS}}
    foreach unit {dummy A B B A A B B A A B dummy} {
        set x [expr {$x + 3 + [mos nfet $x $y 1.5 20 1 [dict get $units $unit]]}]
    }
    foreach half {1 2 2 1} {
        set nets [expr {$half == 1 ? {DIODE DIODE VSTOR VSTOR} : {OUT1 DIODE VSTOR VSTOR}}]
        set x [expr {$x + 3 + [mos pfet $x $y 4 20 1 $nets]}]
    }
    foreach {kind nets w l} {
        nfet {VSTOR DIODE OUT1 VSS} 1 1
        pfet {OUT2 OUT1 VSTOR VSTOR} 0.42 4
        nfet {OUT2 ICOMP VSS VSS} 1.6 8
        pfet {P1 OUT2 VSTOR VSTOR} 0.84 2
        pfet {X OUT2 P1 VSTOR} 0.84 2
        pfet {VSS X P1 VSTOR} 0.42 2
        nfet {X OUT2 N1 VSS} 0.42 2
        nfet {N1 OUT2 VSS VSS} 0.42 2
        nfet {VSTOR X N1 VSS} 1 2
        pfet {ENB X VSTOR VSTOR} 0.84 0.5
        nfet {ENB X VSS VSS} 0.42 0.5
        pfet {EN ENB VSTOR VSTOR} 1 0.5
        nfet {EN ENB VSS VSS} 0.42 0.5
        nfet {HS EN VSS VSS} 0.42 1
    } {
        set x [expr {$x + 3 + [mos $kind $x $y $w $l 1 $nets]}]
    }
    mim $x $y 15 {ICOMP VSS}
    set x [expr {$x + 20}]
    set top [row_top]
    guard_ring 0 0 [expr {$x + 1}] [expr {$top + 1.5}]
    channel [expr {$top + 4}] {VSTOR ENB OUT2 X P1 N1 gap OUT1 gap DIODE gap HS gap ICOMP TAIL VSS FB VSS VREF VSS EN}
    wire -2 [expr {$x + 3}] {VSTOR VSS ICOMP FB VREF EN}
    finish fb_comp
}

# reg_core: the four cells stacked with their left edges (and so their port tracks) aligned.
# Each port track is carried left on metal3 to a metal4 trunk for its net. VREF and FB trunks
# sit between VSS trunks, and VSTOR is the outermost.

proc reg_core {} {
    start reg_core
    set places {}
    set y 0
    foreach cell {vref fb_comp} {
        lassign [dict get $::extents $cell] x1 y1 x2 y2
        lappend places $cell [list [expr {-$x1}] [expr {$y - $y1}]]
        set y [expr {$y + $y2 - $y1 + 10}]
    }
    lassign [dict get $::extents fb_comp] x1 y1 x2 y2
    set right [expr {$x2 - $x1 + 20}]
    set base [lindex [dict get $places fb_comp] 1]
    lassign [dict get $::extents fb_divider] x1 y1 x2 y2
    lappend places fb_divider [list [expr {$right - $x1}] $base]
    set y [expr {max($y, $base + $y1 + $y2 - $y1 + 10)}]
    lassign [dict get $::extents bias_gen] x1 y1 x2 y2
    lappend places bias_gen [list [expr {-$x1}] [expr {$y - $y1}]]
    foreach {cell offset} $places {
        lassign $offset dx dy
        box 0 0 0 0
        getcell $cell child 0 0 parent ${dx}um ${dy}um
    }

    set order {VSS VREF VSS FB VSS IPTAT ICOMP BIAS_OK EN VOUT TEST_EN VREF_TEST TRIM0 TRIM1 TRIM2 TRIM3 VSTOR}
    set trunks {}
    set x -3
    foreach net $order {
        dict lappend trunks $net $x
        set x [expr {$x - 1.4}]
    }

    set spans {}
    foreach {cell offset} $places {
        lassign $offset dx dy
        dict for {net point} [dict get $::ports $cell] {
            lassign $point left y
            set y [expr {$y + $dy}]
            set xs [dict get $trunks $net]
            rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {$left + $dx}] [expr {$y + 0.2}]
            foreach trunk $xs {
                via3 $trunk $y
                dict lappend spans $trunk $y
            }
        }
    }
    dict for {trunk ys} $spans {
        rect metal4 [expr {$trunk - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$trunk + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    foreach net {VSTOR VSS VOUT TRIM3 TRIM2 TRIM1 TRIM0 VREF EN BIAS_OK TEST_EN VREF_TEST} {
        set trunk [lindex [dict get $trunks $net] 0]
        set y [tcl::mathfunc::min {*}[dict get $spans $trunk]]
        box [format %.3fum [expr {$trunk - 0.2}]] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$trunk + 0.2}]] [format %.3fum [expr {$y + 0.2}]]
        label $net FreeSans 0.3 0 0 0 c metal4
        port make
    }
    finish reg_core
}

fb_divider
vref
bias_gen
fb_comp
reg_core
write_all
quit -noprompt
