# Komkick core layout from the kit's device generators, one GDS a cell (make layout)

set out build/layout
file mkdir $out
snap internal

# helpers
# Coordinates are in um from the current origin, which a cell moves to draw
# a device's wiring in the device's own coordinates.
set origin {0 0}

proc origin {x y} {
    set ::origin [list $x $y]
}

proc area {x1 y1 x2 y2} {
    lassign $::origin x y
    box [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x2}]um [expr {$y + $y2}]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Devices of equal parameters share one generated cell.
proc device {inst generator x y args} {
    lassign $::origin ox oy
    set key [list $generator {*}$args]
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::$generator {*}$args]
    }
    set cell $::made($key)
    getcell $cell child 0 0 parent [expr {$ox + $x}]um [expr {$oy + $y}]um
    identify $inst
    return $cell
}

# a closed ring of width w centred on the rectangle x1 y1 x2 y2
proc ring {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
    rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# n-well ring tapped by mvnsd, centred on the rectangle, used as a collector
# of the electrons that an n+ diffusion driven below VSS injects
proc collector {x1 y1 x2 y2} {
    ring nwell $x1 $y1 $x2 $y2 1.5
    ring mvnsd $x1 $y1 $x2 $y2 0.8
    ring locali $x1 $y1 $x2 $y2 0.33
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mvnsc [expr {$a + 0.4}] [expr {$b - 0.085}] [expr {$c - 0.4}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mvnsc [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
    }
}

# via stack from metal1 up to metal3 or metal4, centred on x y
proc stack {x y {top metal3}} {
    set layers {metal1 via1 metal2 via2 metal3 via3 metal4}
    foreach layer [lrange $layers 0 [lsearch $layers $top]] {
        set h [expr {[string match via* $layer] ? 0.2 : 0.4}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc start {cell} {
    cellname create $cell
    load $cell
    origin 0 0
}

proc finish {cell} {
    global out
    gds write $out/$cell.gds
    if {![file exists $out/$cell.gds]} {
        error "$cell.gds was not written"
    }
}

# Blocks of unit devices
# The devices, nets and sizes of such a block are read from its schematic, and
# its proc gives only their placement: rows of instance names, left to right,
# with "-NAME" for a dummy of NAME's size whose every terminal is on NAME's
# body, and "dnw NET" ahead of a row that sits in a deep n-well tapped to NET.
# Rows are centred on one axis, and every device keeps its generated guard
# ring. Drain, source and ring go down on metal1 to a channel of metal2 tracks
# below the row, and the gate goes up to a channel above it. Ports run on
# metal3 trunks at the right, where they are labelled. The block's MIMs stand
# one above the other beyond the trunks with their bottom plates on the last
# one, and a top plate on an inner net gets an unlabelled trunk of its own.

proc netlist {cell} {
    set file [open design/$cell.spice]
    set text [string tolower [read $file]]
    close $file
    regsub -all {\n\+} $text " " text
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .subckt $cell]} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            set at [lsearch -glob $words sky130_fd_pr__*]
            if {$at < 0} {
                error "[lindex $words 0] of design/$cell.spice is no kit device"
            }
            set device [dict create model [lindex $words $at] \
                nets [lrange $words 1 [expr {$at - 1}]]]
            foreach word [lrange $words [expr {$at + 1}] end] {
                lassign [split $word =] key value
                dict set device $key $value
            }
            dict set devices [lindex $words 0] $device
        }
    }
    if {$ports eq ""} {
        error "design/$cell.spice has no subcircuit $cell"
    }
    return [list $ports $devices]
}

# Generated MOS geometry with the gate contact on top: half width and height
# of the cell, x of the drain and source columns and of the ring's metal, the
# columns' lower end and the gate metal's top, all from the device's centre.
proc mosgeom {model w l} {
    set hl [expr {$l / 2.0}]
    set hw [expr {$w / 2.0}]
    switch -glob $model {
        *nfet_01v8* {set size {0.925 0.84 0.715 0.155 0.235}}
        *pfet_01v8* {set size {0.98 0.92 0.715 0.18 0.255}}
        *pfet_g5v0d10v5 {set size {1.29 1.31 0.815 0.18 0.255}}
        default {error "no unit geometry for $model"}
    }
    lassign $size ex ey ring bottom gate
    return [list [expr {$hl + $ex}] [expr {$hw + $ey}] [expr {$hl + 0.145}] \
        [expr {$hl + $ring}] [expr {-$hw - $bottom}] [expr {$hw + $gate}]]
}

# metal1 from x y1 to a track at y2, with its via1
proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    rect metal1 [expr {$x - 0.175}] [expr {$y2 - 0.175}] [expr {$x + 0.175}] [expr {$y2 + 0.175}]
    rect via1 [expr {$x - 0.13}] [expr {$y2 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
}

proc units {cell rows} {
    lassign [netlist $cell] ports devices
    set placed {}
    set dummies 0

    # the units of each row and its width
    set plan {}
    set widest 0.0
    foreach row $rows {
        set dnw ""
        if {[lindex $row 0] eq "dnw"} {
            set dnw [lindex $row 1]
            set row [lrange $row 2 end]
        }
        set units {}
        set width [expr {$dnw eq "" ? 0.0 : 4.8}]
        foreach entry $row {
            set name [string trimleft $entry -]
            if {![dict exists $devices $name]} {
                error "$name is not in design/$cell.spice"
            }
            set device [dict get $devices $name]
            if {[dict exists $device m] && [dict get $device m] != 1} {
                error "$name of design/$cell.spice has m, but a unit is drawn once"
            }
            lassign [dict get $device nets] d g s b
            if {$entry ne $name} {
                set name dummy[incr dummies]
                lassign [list $b $b $b] d g s
            } elseif {$name in $placed} {
                error "$name is placed twice"
            } else {
                lappend placed $name
            }
            set model [dict get $device model]
            set w [dict get $device w]
            set l [dict get $device l]
            set pitch [expr {2 * [lindex [mosgeom $model $w $l] 0] + ([string match *nfet* $model] ? 0.3 : 0.0)}]
            set width [expr {$width + $pitch}]
            lappend units [list $name $model $w $l $d $g $s $b $pitch]
        }
        lappend plan [list $dnw $units $width]
        set widest [expr {max($widest, $width)}]
    }

    # rows centred on one axis, bottom up
    set taps {}
    set y 0.0
    foreach row $plan {
        lassign $row dnw units width
        set below [expr {$dnw eq "" ? {} : [list $dnw]}]
        set above {}
        foreach unit $units {
            lassign $unit name model w l d g s b
            foreach net [list $d $s $b] {
                if {$net ni $below} {lappend below $net}
            }
            if {$g ni $above} {lappend above $g}
        }

        # devices on their lower edges above the lower channel
        set margin [expr {$dnw eq "" ? 0.0 : 2.4}]
        set base [expr {$y + 1.4 + 0.6 * [llength $below] + $margin}]
        set left [expr {round(($widest - $width) * 50) * 0.01}]
        set x [expr {$left + $margin}]
        set top $base
        set ends {}
        foreach unit $units {
            lassign $unit name model w l d g s b pitch
            lassign [mosgeom $model $w $l] hx hy sd ring bottom gate
            set xc [expr {$x + $hx}]
            set yc [expr {$base + $hy}]
            device $name $model $xc $yc w $w l $l nf 1 topc 1 botc 0 guard 1 viagr 100
            lappend ends [list [expr {$xc - $sd}] [expr {$yc + $bottom}] $d below]
            lappend ends [list [expr {$xc + $sd}] [expr {$yc + $bottom}] $s below]
            lappend ends [list [expr {$xc + $ring}] $yc $b below]
            lappend ends [list $xc [expr {$yc + $gate}] $g above]
            set top [expr {max($top, $base + 2 * $hy)}]
            set x [expr {$x + $pitch}]
        }

        # deep n-well ring, tapped on its lower side
        if {$dnw ne ""} {
            set x1 [expr {$left + 0.8}]
            set y1 [expr {$base - 1.6}]
            area $x1 $y1 [expr {$x + 1.6}] [expr {$top + 1.6}]
            sky130::deep_nwell_draw
            set tx [expr {$x1 + 0.8}]
            rect mcon [expr {$tx - 0.085}] [expr {$y1 - 0.115}] [expr {$tx + 0.085}] [expr {$y1 + 0.055}]
            lappend ends [list $tx [expr {$y1 + 0.12}] $dnw below]
            set top [expr {$top + $margin}]
        }

        foreach end $ends {
            lassign $end ex ey net side
            if {$side eq "below"} {
                set ty [expr {$y + 0.8 + 0.6 * [lsearch $below $net]}]
            } else {
                set ty [expr {$top + 0.9 + 0.6 * [lsearch $above $net]}]
            }
            stub $ex $ey $ty
            lappend taps [list $net $ex $ty]
        }
        set y [expr {$top + 0.9 + 0.6 * [llength $above] + ($dnw eq "" ? 0.6 : 2.6)}]
    }

    # MIMs, if any, stacked upwards in the schematic's order on one bottom net
    # A top plate that is no port gets a trunk of its own, unlabelled.
    set mims {}
    set bottom ""
    set plates {}
    dict for {name device} $devices {
        if {[string match *cap_mim* [dict get $device model]]} {
            lassign [dict get $device nets] plate under
            if {$bottom ne "" && $under ne $bottom} {
                error "the MIMs of design/$cell.spice have their bottom plates on different nets"
            }
            set bottom $under
            lappend mims $name
            if {$plate ni $ports && $plate ni $plates} {lappend plates $plate}
        } elseif {$name ni $placed} {
            error "$name of design/$cell.spice is not placed"
        }
    }
    set trunks $ports
    if {$mims ne ""} {
        set trunks [concat [lsearch -all -inline -not $trunks $bottom] $plates [list $bottom]]
        set base 0.2
        foreach mim $mims {
            set height [expr {$base + [dict get $devices $mim l]}]
            set base [expr {$height + 2.0}]
        }
        set y [expr {max($y, $height + 0.2)}]
    }

    # tracks, one a net and channel
    set tracks [dict create]
    foreach tap $taps {
        lassign $tap net tx ty
        dict lappend tracks $net $ty $tx
    }

    # Ports leave on trunks at the right. A net that only joins channels does
    # so on a metal3 riser near the middle of its taps, moved right until it
    # clears every riser placed before it.
    set risers {}
    dict for {net spots} $tracks {
        set xs {}
        set ys {}
        foreach {ty tx} $spots {
            lappend xs $tx
            if {$ty ni $ys} {lappend ys $ty}
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $trunks} {
            set rx [expr {$widest + 1.5 + 1.2 * [lsearch $trunks $net]}]
        } elseif {[llength $ys] > 1} {
            set rx [lindex [lsort -real $xs] [expr {[llength $xs] / 2}]]
            for {set tries 0} {$tries < 500} {incr tries} {
                set clear 1
                foreach riser $risers {
                    lassign $riser ox oy1 oy2
                    if {abs($ox - $rx) < 1.0 && $oy1 < $y2 + 0.5 && $y1 < $oy2 + 0.5} {
                        set clear 0
                    }
                }
                if {$clear} break
                set rx [expr {$rx + 1.0}]
            }
            if {!$clear} {error "no room for the riser of $net"}
            lappend risers [list $rx $y1 $y2]
            rect metal3 [expr {$rx - 0.2}] $y1 [expr {$rx + 0.2}] $y2
        } else {
            set rx ""
        }
        foreach ty $ys {
            set row {}
            foreach {sy sx} $spots {
                if {$sy == $ty} {lappend row $sx}
            }
            if {$rx ne ""} {
                lappend row $rx
                rect metal2 [expr {$rx - 0.2}] [expr {$ty - 0.2}] [expr {$rx + 0.2}] [expr {$ty + 0.2}]
                rect via2 [expr {$rx - 0.14}] [expr {$ty - 0.14}] [expr {$rx + 0.14}] [expr {$ty + 0.14}]
            }
            rect metal2 [expr {[tcl::mathfunc::min {*}$row] - 0.3}] [expr {$ty - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$row] + 0.3}] [expr {$ty + 0.15}]
        }
    }

    # trunks over the whole height, kept for the assembly
    foreach net $trunks {
        set tx [expr {$widest + 1.5 + 1.2 * [lsearch $trunks $net]}]
        if {$net in $ports} {
            pin $net metal3 [expr {$tx - 0.2}] 0 [expr {$tx + 0.2}] $y
        } else {
            rect metal3 [expr {$tx - 0.2}] 0 [expr {$tx + 0.2}] $y
        }
        set ::trunk($cell,$net) $tx
    }
    set ::top($cell) $y
    set ::right($cell) [expr {$tx + 0.2}]

    # MIMs beyond the trunks, top plates back over them on metal4
    set base 0.2
    foreach mim $mims {
        set plate [lindex [dict get $devices $mim nets] 0]
        set mw [dict get $devices $mim w]
        set ml [dict get $devices $mim l]
        set mx [expr {$tx + 0.2 + $mw / 2.0 + 0.93}]
        set my [expr {$base + $ml / 2.0}]
        device $mim sky130_fd_pr__cap_mim_m3_1 $mx $my w $mw l $ml
        set ::right($cell) [expr {max($::right($cell), $mx + $mw / 2.0 + 0.93)}]
        set px [expr {$widest + 1.5 + 1.2 * [lsearch $trunks $plate]}]
        rect metal4 [expr {$px - 0.3}] [expr {$my - 0.5}] $mx [expr {$my + 0.5}]
        rect via3 [expr {$px - 0.16}] [expr {$my - 0.16}] [expr {$px + 0.16}] [expr {$my + 0.16}]
        rect metal3 [expr {$px - 0.25}] [expr {$my - 0.25}] [expr {$px + 0.25}] [expr {$my + 0.25}]
        set base [expr {$base + $ml + 2.0}]
    }
}

# kk_clamp
# Each device sits in its own generated p+ ring, and the two rings share
# their common side. Only xm2's outer side carries metal, because MID
# crosses the shared side below the devices.
proc kk_clamp {} {
    start kk_clamp
    set mos {w 4.0 l 0.26 nf 1 topc 1 botc 0 guard 1}
    device xm1 sky130_fd_pr__nfet_01v8 0 0 {*}$mos
    device xm2 sky130_fd_pr__nfet_01v8 1.69 0 {*}$mos viagr 100

    # diode connections, drain up to the gate contact
    foreach x {0 1.69} {
        rect metal1 [expr {$x - 0.39}] 1.845 [expr {$x - 0.16}] 2.235
        rect metal1 [expr {$x - 0.39}] 2.005 [expr {$x + 0.145}] 2.235
    }

    # MID from xm1's source to xm2's drain
    rect metal1 0.16 -2.5 0.39 -2.1
    rect metal1 1.30 -2.5 1.53 -2.1
    rect metal1 0.16 -2.5 1.53 -2.2

    # xm2's source to the shared ring, which is VSS
    rect metal1 1.85 -2.5 2.08 -2.1
    rect metal1 1.85 -2.5 2.62 -2.2

    pin store metal1 -0.39 2.005 -0.16 3.2
    pin vss metal1 2.45 -2.0 2.62 2.0
    finish kk_clamp
}

# kk_switch
# Fifteen 20 um fingers share their diffusions. Every source and drain column
# is doubled on metal2. Beyond the diffusion the drains merge into the PRI
# strap over the gate bar and the sources into their own strap, which reaches
# the VSS plate on metal3 through one via2 array. The switch sits in its generated p+ ring and
# in an n-well collector ring, because its drain goes below VSS at negative input.
proc kk_switch {} {
    start kk_switch
    device xmsw sky130_fd_pr__nfet_03v3_nvt 0 0 w 20 l 0.5 nf 15 \
        topc 1 botc 0 guard 1 viagr 100

    # R_feed above, its lower head on the PRI strap
    # Three rows of poly contacts a head: Magic lumps a single row into about
    # 9 ohm at any width, where the cuts alone are 1.3 ohm.
    set wf 40
    set lf 35
    set yf [expr {16.5 + $lf / 2.0}]
    device xrfeed sky130_fd_pr__res_generic_po 0 $yf w $wf l $lf guard 0 \
        end_contact_size 0.85

    # columns, drains even and sources odd
    for {set k 0} {$k < 16} {incr k} {
        set x [expr {-5.925 + 0.79 * $k}]
        rect metal1 [expr {$x - 0.2}] -10.155 [expr {$x + 0.2}] 9.845
        rect via1 [expr {$x - 0.13}] -9.9 [expr {$x + 0.13}] 9.6
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.2}] -10.155 [expr {$x + 0.2}] 10.15
        } else {
            rect metal2 [expr {$x - 0.2}] -10.45 [expr {$x + 0.2}] 9.845
        }
    }

    # gate bar across the top contacts, out to the left
    rect metal1 -10.2 10.005 5.76 10.235
    pin g metal1 -10.2 9.9 -9.6 10.34

    # PRI strap from the drain column ends, joined to R_feed's lower head
    pin pri metal2 -6.2 10.15 6.2 16.8
    rect metal2 [expr {0.2 - $wf / 2.0}] 14.4 [expr {$wf / 2.0 - 0.2}] 16.8
    rect via1 [expr {0.4 - $wf / 2.0}] 14.6 [expr {$wf / 2.0 - 0.4}] 16.2
    set head [expr {$yf + $lf / 2.0}]
    pin vin metal1 [expr {0.02 - $wf / 2.0}] [expr {$head + 0.055}] [expr {$wf / 2.0 - 0.02}] [expr {$head + 2.1}]

    # source strap from the source column ends, and the VSS plate
    rect metal2 -6.2 -16.8 6.2 -10.45
    rect via2 -6.0 -16.6 6.0 -14.0
    pin vss metal3 -9.6 -16.8 9.6 -12.1

    # collector ring on VSS, bridged to the p+ ring on the right
    collector -8.49 -12.705 8.49 12.705
    rect mcon -8.1 -12.79 8.1 -12.62
    rect metal1 -8.8 -12.87 8.8 -12.54
    rect mcon 8.405 -12.3 8.575 -1.0
    rect metal1 8.325 -12.87 8.655 -0.8
    rect metal1 6.5 -1.5 8.655 -0.8
    stack -8.49 -12.705
    stack 8.49 -12.705
    finish kk_switch
}

# kk_gatebias
# Both MIMs have their bottom plates on SEC, and G touches only C_c's top
# plate and p+ diffusion. The restore's three PMOS stand in a row of their
# own, because their n-wells are on X and the others' on VSS.
proc kk_gatebias {} {
    start kk_gatebias
    units kk_gatebias {
        {xmpg xmpb xmps xmd}
        {xmc xmr1 xmr2}
    }
    finish kk_gatebias
}

# kk_iref
# The mirror units of branches a, b and c form four rows that read the same
# both ways, so every branch has its centroid at the array's centre, and so
# does the 1:16 pair, with xn1 in the middle of three rows.
proc kk_iref {} {
    start kk_iref
    units kk_iref {
        {-xn4_1 xn4_1 xn3_1 xn4_2 -xn4_1}
        {-xn4_1 xn3_2 xn4_3 xn3_3 -xn4_1}
        {-xn4_1 xn4_4 xn3_4 xn4_5 -xn4_1}
        {-xn4_1 xn4_6 -xn4_1 xn4_7 -xn4_1}
        {-xn1 -xn1 xn2_1 xn2_2 xn2_3 xn2_4 xn2_5 -xn1 -xn1}
        {-xn1 xn2_6 xn2_7 xn2_8 xn1 xn2_9 xn2_10 xn2_11 -xn1}
        {-xn1 -xn1 xn2_12 xn2_13 xn2_14 xn2_15 xn2_16 -xn1 -xn1}
        {xsu1 xsun}
        {xsup}
        {-xpa_1 xpa_1 xpb_1 xpc_1 xpb_2 xpa_2 -xpa_1}
        {-xpa_1 xpb_3 xpa_3 xpc_2 xpa_4 xpb_4 -xpa_1}
        {-xpa_1 xpb_5 xpa_5 xpc_3 xpa_6 xpb_6 xsu3}
        {-xpa_1 xpa_7 xpb_7 xpc_4 xpb_8 xpa_8 -xpa_1}
    }
    finish kk_iref
}

# kk_monitor
# The sense devices sit at the bottom in their deep n-well, with their p-well
# on tap_c. The comparator pair reads the same both ways, the ladder's feeds
# sit between rows of the limit mirror, and the rungs are centred.
proc kk_monitor {} {
    start kk_monitor
    units kk_monitor {
        {dnw store xms_1 xms_2}
        {-xndet_1 xndet_2 xndet_1 -xndet_1}
        {xhy xni xni2 xnfb xne xnclamp xnoff xnoff2}
        {xpoff xpoff2 xpi2 xpi3 xpe1 xpe2 xpsw}
        {-xpd_1 xpd_1 xpcp_1 xpcp_2 xpd_2 -xpd_1}
        {-xplim_1 xplim_1 xplim_2 xplim_3 xpi1_1 xpi1_2 xplim_4 xplim_5 xplim_6 -xplim_1}
        {-xplim_1 xpla_1 xplb_1 xpld_1 xplc_1 xplc_2 xpld_2 xplb_2 xpla_2 -xplim_1}
        {-xplim_1 xplim_7 xplim_8 xplim_9 xpi1_3 xpi1_4 xplim_10 xplim_11 xplim_12 -xplim_1}
        {-xplim_1 xplx_1 xplx_2 xplx_3 xplx_4 xplx_5 xplx_6 xplx_7 xplx_8 -xplim_1}
        {-xm1a_1 xm1a_1 xm1a_2 xm1b xm1a_3 xm1a_4 -xm1a_1}
        {-xm1d xm2a xm1d xm1c xm2d xm2b -xm1d}
        {xm2c}
    }
    finish kk_monitor
}

# kk_doubler
# C_pump is an 8 x 2 array of 30 um MIM units on top. Their top plates join on
# a metal4 bar above the array and come down the left side as P, and their
# bottom plates join on the SEC bar below it. D1 sits in its p+ ring and an
# n-well collector ring, because its source on P goes below VSS every cycle.
# D2 sits in its own p-well, tied to P, over a deep n-well tapped to STORE.
# Its two outer diffusions are STORE and the shared one is P, so that STORE
# has the whole n+ area in the well on P.
proc kk_doubler {} {
    start kk_doubler
    device xcpump sky130_fd_pr__cap_mim_m3_1 16.53 40 w 30 l 30 nx 8 ny 2

    # plates: top strips up to the P bar, bottom strips down to the SEC bar
    for {set i 0} {$i < 8} {incr i} {
        set x [expr {-114.715 + 33.06 * $i}]
        rect metal4 $x 71.6 [expr {$x + 29.61}] 72.2
        set x [expr {-83.77 + 33.06 * $i}]
        rect metal4 $x 7.8 [expr {$x + 0.52}] 8.4
    }
    rect metal4 -118 72.2 148.06 74.2
    rect metal4 -118 3.6 -116.5 74.2
    pin sec metal4 -115 5.8 148.06 7.8

    # D1, VSS to P, ringed like the switch
    origin -105 -5.5
    device xd1 sky130_fd_pr__nfet_g5v0d10v5 0 0 w 10 l 0.5 nf 1 \
        topc 1 botc 0 guard 1 viagl 100
    rect metal1 -0.51 4.845 -0.28 5.235
    rect metal1 -1.18 5.005 0.23 5.235
    rect metal1 0.2 -5.155 0.6 4.845
    rect via1 0.27 -4.9 0.53 4.6
    rect metal2 0.2 -5.155 0.6 10.0
    collector -2.96 -7.705 2.96 7.705
    rect mcon -3.045 -7.3 -2.875 7.3
    rect metal1 -3.125 0 -0.95 0.5
    pin vss metal1 -3.125 -7.4 -2.795 7.4

    # D2, P to STORE, body ring on P, deep n-well ring on STORE
    # The shared diffusion and both gates go up to P, and the outer ones down to STORE.
    origin -90 -5.5
    device xd2 sky130_fd_pr__nfet_g5v0d10v5 0 0 w 10 l 0.5 nf 2 \
        topc 1 botc 0 guard 1 viagr 100
    rect metal1 -0.115 4.845 0.115 5.235
    rect metal1 -0.625 5.005 1.575 5.5
    rect via1 0.97 5.12 1.23 5.38
    rect metal2 0.85 5.005 1.35 10.0
    area -3.7 -8.0 3.7 8.0
    sky130::mvdeep_nwell_draw
    rect mcon -3.0 -8.115 3.0 -7.945
    rect metal1 -0.905 -8.195 -0.675 -5.155
    rect metal1 0.675 -8.195 0.905 -5.155
    pin store metal1 -3.1 -8.195 3.1 -7.865

    # P bus from both diodes to the plates
    origin 0 0
    pin p metal2 -118 3.5 -88.65 4.5
    stack -117.25 4.0 metal4
    finish kk_doubler
}

# komkick_core
# The leaves stand in one line on a VSS bus (metal3) and a STORE bus (metal4)
# below them: the gate bias and the switch at the left, then the doubler with
# D1 at its left end, and the STORE blocks beyond the doubler's far end, the
# monitor last. PRI, VIN and VSS are labelled on plates over the switch itself,
# so that no wiring adds to its r_on.
proc place {inst cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

proc komkick_core {} {
    start komkick_core
    place xgb kk_gatebias [expr {23.74 - $::trunk(kk_gatebias,g)}] 14
    place xsw kk_switch 76.2 30.8
    place xdbl kk_doubler 222.2 28.05
    place xcl kk_clamp 383.1 20
    set xref 393.1
    set xmon [expr {$xref + $::right(kk_iref) + 10}]
    place xref kk_iref $xref 14
    place xmon kk_monitor $xmon 14
    foreach cell {kk_iref kk_monitor} x [list $xref $xmon] {
        foreach net {store vss pbias nbias ready en} {
            if {[info exists ::trunk($cell,$net)]} {
                set at($cell,$net) [expr {$x + $::trunk($cell,$net)}]
            }
        }
    }
    set top [expr {14 + max($::top(kk_iref), $::top(kk_monitor))}]

    # buses
    pin vss metal3 0 0 [expr {$at(kk_monitor,vss) + 0.2}] 6
    pin store metal4 131 8 [expr {$at(kk_monitor,store) + 0.2}] 11

    # switch: VSS plate down to the bus, PRI and VIN plates
    rect metal3 66.6 5.0 85.8 14.2
    pin pri metal3 56.4 45.2 96.0 47.6
    rect metal3 70.0 40.95 82.4 47.6
    rect via2 56.6 45.4 95.8 47.4
    rect via2 70.2 41.15 82.2 45.4
    rect metal2 56.4 82.5 96.0 84.3
    rect via1 56.6 82.7 95.8 84.1
    pin vin metal3 56.4 82.5 96.0 90.0
    rect via2 56.6 82.7 95.8 84.1

    # G from the gate bias to the end of the gate bar, on metal4 over the
    # gate bias's other trunks
    rect metal3 23.49 40.67 23.99 41.17
    rect via3 23.58 40.76 23.9 41.08
    pin g metal4 23.44 40.5 66.7 41.3
    stack 66.3 40.92 metal4

    # SEC from C_c's plate to the doubler's SEC bar, clear of C_p above it
    rect metal3 33.5 33.0 34.5 35.35
    pin sec metal3 33.5 34.35 110.0 35.35
    rect via3 107.5 34.45 109.5 35.25

    # gate bias VSS
    rect metal3 24.74 5.0 25.14 14.1

    # doubler: P, STORE down from D2's ring, VSS down from D1's collector
    pin p metal2 104.2 31.55 133.55 32.55
    rect metal1 131.2 9.1 133.2 14.5
    stack 132.2 9.5 metal4
    rect metal1 113.84 2.6 114.64 15.5
    stack 114.24 3.0

    # clamp
    rect metal1 382.71 23.1 382.94 24.2
    stack 382.825 24.4 metal4
    rect metal4 382.425 8.5 383.225 24.8
    rect metal1 385.4 2.6 385.87 18.5
    stack 385.635 3.0

    # reference and monitor: STORE and VSS trunks down to the buses
    foreach cell {kk_iref kk_monitor} {
        set x $at($cell,store)
        rect metal3 [expr {$x - 0.2}] 8.8 [expr {$x + 0.2}] 14.1
        rect via3 [expr {$x - 0.16}] 9.34 [expr {$x + 0.16}] 9.66
        set x $at($cell,vss)
        rect metal3 [expr {$x - 0.2}] 5.0 [expr {$x + 0.2}] 14.1
    }

    # reference to monitor over the top on metal4
    foreach net {pbias nbias ready} y [list [expr {$top + 6}] [expr {$top + 9}] [expr {$top + 12}]] {
        set from $at(kk_iref,$net)
        set to $at(kk_monitor,$net)
        foreach x [list $from $to] cell {kk_iref kk_monitor} {
            rect metal3 [expr {$x - 0.2}] [expr {13.5 + $::top($cell)}] [expr {$x + 0.2}] [expr {$y + 0.4}]
            rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        }
        rect metal4 [expr {$from - 0.3}] [expr {$y - 0.4}] [expr {$to + 0.3}] [expr {$y + 0.4}]
    }
    set x $at(kk_monitor,en)
    pin en metal3 [expr {$x - 0.2}] [expr {13.5 + $::top(kk_monitor)}] [expr {$x + 0.2}] [expr {$top + 18}]
    finish komkick_core
}

# A Tcl error would leave Magic at its prompt with a zero exit, so stop here instead.
if {[catch {
    kk_clamp
    kk_switch
    kk_doubler
    kk_gatebias
    kk_iref
    kk_monitor
    komkick_core
} message]} {
    puts stderr "komkick.tcl: $message"
    exit 1
}
quit -noprompt
