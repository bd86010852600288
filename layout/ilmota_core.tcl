# ilmota_core layout, drawn with the kit's device generators at the schematic's sizes
#
# Devices sit in rows, each with a channel of metal3 tracks above it. Source/drain
# strips, gates and taps rise on metal2 to their net's track, and metal4 straps join a
# net's tracks in different channels. The slice is drawn once and placed four times.
# The nets the slices share run on as trunks through all four, and the shared devices
# sit above them, reached by straps in a corridor between slices 1 and 2.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ilmota_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path [file join $root build layout ilmota_core.gds]

# sizes from the schematic

proc read_netlist {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    set instances [dict create]
    foreach line [split $text \n] {
        if {![regexp {^[xX](\S+)\s+(.*)$} $line -> name rest]} continue
        set name [string tolower $name]
        set nets {}
        set model ""
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
                break
            }
            if {[string first = $word] >= 0} break
            lappend nets $word
        }
        if {$model eq ""} {
            dict set instances $name [lrange $nets 0 end-1]
            continue
        }
        set w 0
        set l 0
        set nf 1
        set mult 1
        regexp { W=([0-9.]+)} $rest -> w
        regexp { L=([0-9.]+)} $rest -> l
        regexp { nf=([0-9]+)} $rest -> nf
        regexp { mult=([0-9]+)} $rest -> mult
        # the schematics state one finger times the finger count
        dict set devices $name [dict create model $model nets $nets w [expr {$w * $mult}] l $l nf [expr {$nf * $mult}]]
    }
    return [list $devices $instances]
}

proc subckt_ports {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    regexp -line "^\\.subckt $cell (.*)$" $text -> ports
    return [regexp -all -inline {\S+} $ports]
}

lassign [read_netlist [file join $root build xschem ilmota_slice.spice]] slice_devices
lassign [read_netlist [file join $root spice ilmota_core.spice]] core_devices core_instances
set slice_ports [subckt_ports [file join $root build xschem ilmota_slice.spice] ilmota_slice]
set core_ports [subckt_ports [file join $root spice ilmota_core.spice] ilmota_core]

# geometry

set track_gap 0.3
set riser_width 0.28
set strap_width 0.4
set strap_pitch 1.0
set device_gap 0.4
set row_gap 0.6
set heights {vdd 0.8 vss 0.8 outp 0.6 outn 0.6}

# the planning pass places nothing; the drawing pass repeats it and paints
set drawing 0
set generated [dict create]
set measured [dict create]

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    if {!$::drawing} return
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc track_height {net} {
    if {[dict exists $::heights $net]} {return [dict get $::heights $net]}
    return 0.4
}

# vias centred on (x, y); metal1 and metal2 run vertically through via1
proc via1 {x y {height 0.26}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - $height / 2}] [expr {$x + 0.13}] [expr {$y + $height / 2}]
    rect m1 [expr {$x - 0.13}] [expr {$y - $height / 2 - 0.05}] [expr {$x + 0.13}] [expr {$y + $height / 2 + 0.05}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc generate {generator parameters} {
    set key [list $generator $parameters]
    if {[dict exists $::generated $key]} {return [dict get $::generated $key]}
    units internal
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${generator}_defaults]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$generator {*}[dict merge $defaults $parameters]]
    units microns
    load $::edit_cell
    dict set ::generated $key $cell
    return $cell
}

# bounding box of some layers inside a generated cell, in its own coordinates
proc layer_box {cell types {area {}}} {
    set key [list $cell $types $area]
    if {[dict exists $::measured $key]} {return [dict get $::measured $key]}
    load $cell
    select top cell
    if {$area eq {}} {set area [box values]}
    select clear
    box values {*}$area
    select area $types
    set result [select bbox]
    select clear
    load $::edit_cell
    dict set ::measured $key $result
    return $result
}

proc cell_box {cell} {
    set key [list $cell bbox]
    if {[dict exists $::measured $key]} {return [dict get $::measured $key]}
    load $cell
    select top cell
    set result [box values]
    select clear
    load $::edit_cell
    dict set ::measured $key $result
    return $result
}

# Places a generated cell with its bounding box's lower left at (x, y), mirrored left
# to right about its middle if asked; returns the offset of its origin and its
# bounding box
proc place_cell {cell x y {mirror 0}} {
    lassign [cell_box $cell] bx0 by0 bx1 by1
    set ox [grid [expr {$x - $bx0}]]
    set oy [grid [expr {$y - $by0}]]
    if {$::drawing} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent $ox $oy
        if {$mirror} sideways
        select clear
    }
    return [list $ox $oy [list [expr {$bx0 + $ox}] [expr {$by0 + $oy}] [expr {$bx1 + $ox}] [expr {$by1 + $oy}]]]
}

# Device arrays: a list of fingers, each a device name or "dummy", drawn by one
# generator call. A dummy shorts its strips and its gate to the strip beside it.

proc single {devices name} {
    return [lrepeat [dict get $devices $name nf] $name]
}

# one of several equal parts of a device's fingers
proc share {devices name part parts} {
    set count [dict get $devices $name nf]
    if {$count % $parts} {error "$name does not cut into $parts parts"}
    return [lrepeat [expr {$count / $parts}] $name]
}

# small devices side by side in one array, sharing the strips between them
proc group {devices args} {
    set fingers {}
    foreach name $args {lappend fingers {*}[single $devices $name]}
    return $fingers
}

# two matched devices interdigitated ABBA (common centroid for an even finger count).
# A long pair is cut into parts, one array each, and every other part swaps the two,
# so the parts' end fingers are balanced and each device keeps its finger count.
proc pair {devices a b {part 0} {parts 1}} {
    set count [dict get $devices $a nf]
    if {$count != [dict get $devices $b nf]} {error "$a and $b differ in finger count"}
    if {(2 * $count) % $parts || ($parts > 1 && $parts % 2)} {error "$a and $b do not cut into $parts parts"}
    set fingers {}
    for {set i 0} {$i < 2 * $count / $parts} {incr i} {
        lappend fingers [lindex [list $a $b $b $a] [expr {$i % 4}]]
    }
    if {$part % 2} {
        set fingers [lmap name $fingers {expr {$name eq $a ? $b : $a}}]
    }
    return $fingers
}

# the input pair in one row, A A B B B B A A, with dummies at both ends on the shared source
proc centroid {devices a b} {
    set count [dict get $devices $a nf]
    if {$count != [dict get $devices $b nf] || $count % 2} {error "$a and $b are no even pair"}
    set half [expr {$count / 2}]
    return [list dummy {*}[lrepeat $half $a] {*}[lrepeat $count $b] {*}[lrepeat $half $a] dummy]
}

# nets of the strips between fingers; shared strips must agree, and a dummy shorts
# its two strips
proc strip_nets {devices fingers} {
    set first [lsearch -not -exact $fingers dummy]
    lassign [dict get $devices [lindex $fingers $first] nets] drain gate source
    foreach start [list $drain $source] {
        set strips [lrepeat [expr {[llength $fingers] + 1}] {}]
        lset strips $first $start
        set ok 1
        for {set i $first} {$i < [llength $fingers]} {incr i} {
            set name [lindex $fingers $i]
            set left [lindex $strips $i]
            if {$name eq "dummy"} {
                lset strips [expr {$i + 1}] $left
                continue
            }
            lassign [dict get $devices $name nets] drain gate source
            if {$left eq $drain} {
                lset strips [expr {$i + 1}] $source
            } elseif {$left eq $source} {
                lset strips [expr {$i + 1}] $drain
            } else {
                set ok 0
                break
            }
        }
        if {!$ok} continue
        for {set i [expr {$first - 1}]} {$i >= 0} {incr i -1} {
            lset strips $i [lindex $strips [expr {$i + 1}]]
        }
        return $strips
    }
    error "fingers $fingers cannot share their strips"
}

# A terminal is {net x y kind top}: a metal1 strip over a contact from y to top, a
# metal1 pad at a gate, the li of a guard ring (tap), a metal2 point (m2), or a point
# on a capacitor's metal4 that is reached from the channel below (stub).

# One array of fingers with its lower left at (x, y); each device's fingers are
# W/nf wide. Mirrored, its gate rises on the west side and its tap on
# the east. Returns {bbox terminals}.
proc place_array {devices fingers mirror x y} {
    set first [lsearch -not -exact $fingers dummy]
    set reference [dict get $devices [lindex $fingers $first]]
    set model [dict get $reference model]
    set length [dict get $reference l]
    set width [expr {round(200.0 * [dict get $reference w] / [dict get $reference nf]) / 200.0}]
    foreach name $fingers {
        if {$name eq "dummy"} continue
        dict incr ::finger_count $name
        set device [dict get $devices $name]
        if {[dict get $device model] ne $model || [dict get $device l] != $length
                || abs([dict get $device w] / [dict get $device nf] - $width) > 0.006} {
            error "$name does not match the other fingers of its array"
        }
    }
    set count [llength $fingers]
    set cell [generate $model [dict create w $width l $length nf $count topc 1 botc 0]]
    set pmos [string match p* $model]
    lassign [layer_box $cell [expr {$pmos ? "pdiff" : "ndiff"}]] dx0 dy0 dx1 dy1
    lassign [layer_box $cell [expr {$pmos ? "nsd" : "psd"}]] rx0 ry0 rx1 ry1
    lassign [place_cell $cell $x $y] ox oy bbox

    set dx0 [expr {$dx0 + $ox}]
    set dx1 [expr {$dx1 + $ox}]
    set dy0 [expr {$dy0 + $oy}]
    set dy1 [expr {$dy1 + $oy}]
    set ring_west [expr {$rx0 + 0.085 + $ox}]
    set ring_east [expr {$rx1 - 0.085 + $ox}]
    set ring_north [expr {$ry1 - 0.085 + $oy}]
    set body [expr {$pmos ? "vdd" : "vss"}]
    set strip0 [expr {$dx0 + 0.145}]
    set pitch [expr {($dx1 - 0.145 - $strip0) / $count}]
    set pad_y [expr {$dy1 + ($pmos ? 0.32 : 0.275)}]

    set terminals {}
    set strips [strip_nets $devices $fingers]
    for {set i 0} {$i <= $count} {incr i} {
        lappend terminals [list [lindex $strips $i] [expr {$strip0 + $i * $pitch}] $dy0 strip $dy1]
    }

    # gates: one metal1 bar for each run of fingers on one net
    set gates {}
    foreach name $fingers strip [lrange $strips 0 end-1] {
        if {$name eq "dummy"} {
            lappend gates $strip
        } else {
            lappend gates [lindex [dict get $devices $name nets] 1]
        }
    }
    set runs {}
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || [lindex $gates $i] ne [lindex $gates $start]} {
            lappend runs [list $start [expr {$i - 1}]]
            set start $i
        }
    }
    if {$mirror} {lassign [list $ring_west $ring_east] ring_east ring_west}
    if {[llength $runs] == 1 && $pitch >= 1.05 && $count > 1} {
        # one gate net on long fingers: it rises between the middle strips
        rect m1 [expr {$strip0 + 0.5 * $pitch}] [expr {$pad_y - 0.115}] \
            [expr {$strip0 + ($count - 0.5) * $pitch}] [expr {$pad_y + 0.115}]
        set middle [expr {$strip0 + ($count / 2 - ($mirror && $count % 2 == 0 ? 1 : 0) + 0.5) * $pitch}]
        lappend terminals [list [lindex $gates 0] $middle $pad_y pad]
    } elseif {[llength $runs] == 1} {
        # one gate net: the bar runs on to the ring's east side, clear of the strips
        if {$length < 0.26 && $count > 1} {
            # short fingers take their poly contacts top and bottom in turn: a poly
            # strip joins the gates above the diffusion, and the bottom contacts get
            # a bar of their own, or their metal1 is under the minimum area
            rect poly [expr {$strip0 + 0.5 * $pitch - 0.1}] [expr {$dy1 + 0.1}] \
                [expr {$strip0 + ($count - 0.5) * $pitch + 0.1}] [expr {$pad_y + 0.165}]
            set bottom_y [expr {$dy0 - ($pad_y - $dy1)}]
            rect m1 [expr {$strip0 + 0.5 * $pitch - 0.145}] [expr {$bottom_y - 0.115}] \
                [expr {$strip0 + ($count - 0.5) * $pitch + 0.145}] [expr {$bottom_y + 0.115}]
        }
        rect m1 [expr {min($strip0 + 0.5 * $pitch, $ring_east)}] [expr {$pad_y - 0.115}] \
            [expr {max($strip0 + ($count - 0.5) * $pitch, $ring_east)}] [expr {$pad_y + 0.115}]
        lappend terminals [list [lindex $gates 0] $ring_east $pad_y pad]
    } else {
        if {$pitch < 1.05} {error "fingers of $fingers are too short for a gate riser each"}
        foreach run $runs {
            lassign $run from to
            set left [expr {$strip0 + ($from + 0.5) * $pitch}]
            set right [expr {$strip0 + ($to + 0.5) * $pitch}]
            rect m1 $left [expr {$pad_y - 0.115}] $right [expr {$pad_y + 0.115}]
            set middle [expr {$strip0 + (($from + $to) / 2 + 0.5) * $pitch}]
            lappend terminals [list [lindex $gates $from] $middle $pad_y pad]
        }
    }
    lappend terminals [list $body $ring_west $ring_north tap]
    return [list $bbox $terminals]
}

# Snake resistors: the generator's length is that of one segment, and the bends add
# their own, so the segment is set from one extraction of a trial cell
proc segment_length {name width length segments} {
    set key [list segment $name $width $length $segments]
    if {[dict exists $::measured $key]} {return [dict get $::measured $key]}
    set directory [file join $::root build layout calibrate]
    file mkdir $directory
    set here [pwd]
    cd $directory
    set trial [expr {$length / $segments}]
    set cell [generate $name [dict create w $width l $trial snake 1 nx $segments]]
    load $cell
    extract all
    ext2spice lvs
    ext2spice
    set handle [open $cell.spice]
    set text [read $handle]
    close $handle
    cd $here
    load $::edit_cell
    if {![regexp {l=([0-9.]+)} $text -> drawn]} {error "no length extracted from $cell"}
    dict set ::measured $key [grid [expr {$trial + ($length - $drawn) / $segments}]]
    return [dict get $::measured $key]
}

# res_high_po with its lower left at (x, y). A long one is drawn as a snake of an even
# number of segments, so both ends are at its foot; a short one is straight, and its
# bottom end rises on metal2 beside the ring. Mirrored, the ends change sides.
proc place_resistor {devices name mirror x y} {
    set device [dict get $devices $name]
    set width [dict get $device w]
    set length [dict get $device l]
    set generator [dict get $device model]_[string map {. p} [format %.2f $width]]
    lassign [dict get $device nets] first second body
    set segments [expr {2 * round($length / 20.0)}]
    set terminals {}
    if {$segments >= 2} {
        set segment [segment_length $generator $width $length $segments]
        set cell [generate $generator [dict create w $width l $segment snake 1 nx $segments]]
        lassign [layer_box $cell psd] rx0 ry0 rx1 ry1
        # the ends' li pads, inside the ring at the foot of the outer segments
        lassign [layer_box $cell xpolycontact [list [expr {$rx0 + 0.5}] [expr {$ry0 + 0.5}] [expr {$rx1 - 0.5}] [expr {$ry1 - 0.5}]]] \
            px0 py0 px1 py1
        lassign [place_cell $cell $x $y] ox oy bbox
        set foot [expr {($py0 + $py1) / 2 + $oy}]
        set ends [list $first $second]
        if {$mirror} {set ends [lreverse $ends]}
        foreach net $ends end [list [expr {$px0 + 0.175}] [expr {$px1 - 0.175}]] {
            set end [expr {$end + $ox}]
            rect mcon [expr {$end - 0.085}] [expr {$foot - 0.085}] [expr {$end + 0.085}] [expr {$foot + 0.085}]
            lappend terminals [list $net $end $foot tap]
        }
    } else {
        set cell [generate $generator [dict create w $width l $length]]
        lassign [layer_box $cell psd] rx0 ry0 rx1 ry1
        set top_pad [layer_box $cell m1 [list $rx0 0 $rx1 $ry1]]
        set bottom_pad [layer_box $cell m1 [list $rx0 $ry0 $rx1 0]]
        lassign [place_cell $cell $x $y] ox oy bbox
        set ring_east [expr {$rx1 - 0.085 + $ox}]
        set ring_west [expr {$rx0 + 0.085 + $ox}]
        if {$mirror} {lassign [list $ring_west $ring_east] ring_east ring_west}
        lassign $top_pad px0 py0 px1 py1
        lappend terminals [list $first [expr {$ox + ($px0 + $px1) / 2}] [expr {$oy + $py0}] strip [expr {$oy + $py1}]]
        lassign $bottom_pad px0 py0 px1 py1
        set centre [expr {$ox + ($px0 + $px1) / 2}]
        set py0 [expr {$oy + $py0}]
        set py1 [expr {$oy + $py1}]
        via1 $centre [expr {($py0 + $py1) / 2}] [expr {$py1 - $py0 - 0.1}]
        rect m2 [expr {$centre - 0.14}] $py0 [expr {$centre + 0.14}] $py1
        rect m2 [expr {min($centre, $ring_east) - 0.14}] $py0 [expr {max($centre, $ring_east) + 0.14}] [expr {$py0 + 0.4}]
        lappend terminals [list $second $ring_east $py0 m2]
        lappend terminals [list $body $ring_west [expr {$ry1 - 0.085 + $oy}] tap]
        return [list $bbox $terminals]
    }
    lappend terminals [list $body [expr {$rx0 + 0.085 + $ox}] [expr {$ry1 - 0.085 + $oy}] tap]
    return [list $bbox $terminals]
}

# MIM capacitor with its lower left at (x, y); the top plate and the bottom plate's
# metal4 side strip are reached from the channel below. The bounding box has room
# around the bottom plate, which must keep 1.34 um from other metal3.
proc place_capacitor {devices name mirror x y} {
    set device [dict get $devices $name]
    set cell [generate [dict get $device model] [dict create w [dict get $device w] l [dict get $device l]]]
    set bottom [layer_box $cell m3]
    set top [layer_box $cell mimcap]
    lassign [place_cell $cell [expr {$x + 0.8}] [expr {$y + 0.8}] $mirror] ox oy bbox
    lassign $bbox bx0 by0 bx1 by1
    set top_x [expr {[lindex $top 0] + 1.0 + $ox}]
    set bottom_x [expr {[lindex $bottom 2] - 0.26 + $ox}]
    if {$mirror} {
        set top_x [expr {$bx0 + $bx1 - $top_x}]
        set bottom_x [expr {$bx0 + $bx1 - $bottom_x}]
    }
    set bbox [list [expr {$bx0 - 0.8}] [expr {$by0 - 0.8}] [expr {$bx1 + 0.8}] [expr {$by1 + 0.8}]]
    lassign [dict get $device nets] top_net bottom_net
    set terminals [list \
        [list $top_net $top_x [expr {[lindex $top 1] + 1.0 + $oy}] stub] \
        [list $bottom_net $bottom_x [expr {[lindex $bottom 1] + 1.0 + $oy}] stub]]
    return [list $bbox $terminals]
}

# empty room in a row, to keep it symmetric
proc place_space {devices width x y} {
    return [list [list $x $y [expr {$x + $width}] $y] {}]
}

# A row of items left to right from (x0, y0), tops aligned, so that every riser to
# the channel above is short, or bottoms aligned in a row of capacitors, which are
# reached from below; {bbox terminals}. A row of PMOS lies in one n-well; in a
# mixed row (well "mixed") each run of PMOS arrays has its own, kept 1.5 um from the
# other devices.
proc place_row {devices items x0 y0 well} {
    set drawing $::drawing
    set counted $::finger_count
    set ::drawing 0
    set heights {}
    foreach item $items {
        lassign [place_[lindex $item 0] $devices {*}[lrange $item 1 end] 0 0] bbox
        lappend heights [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    }
    set ::drawing $drawing
    set ::finger_count $counted
    set height [tcl::mathfunc::max {*}$heights]
    set x $x0
    set terminals {}
    set top $y0
    set wells {}
    set previous 0
    foreach item $items item_height $heights {
        set pmos [expr {[lindex $item 0] eq "array"
            && [string match p* [dict get $devices [lindex [lsearch -inline -not -exact [lindex $item 1] dummy] 0] model]]}]
        if {$well eq "mixed" && $x > $x0 && $pmos != $previous} {set x [expr {$x + 1.5 - $::device_gap}]}
        set y [expr {[lsearch -index 0 $items capacitor] >= 0 ? $y0 : $y0 + $height - $item_height}]
        lassign [place_[lindex $item 0] $devices {*}[lrange $item 1 end] $x [grid $y]] bbox found
        lappend terminals {*}$found
        if {$pmos && $previous && [llength $wells]} {
            lset wells end 1 [expr {min([lindex $wells end 1], [lindex $bbox 1])}]
            lset wells end 2 [lindex $bbox 2]
            lset wells end 3 [expr {max([lindex $wells end 3], [lindex $bbox 3])}]
        } elseif {$pmos} {
            lappend wells $bbox
        }
        set previous $pmos
        set x [expr {[lindex $bbox 2] + $::device_gap}]
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    set right [expr {$x - $::device_gap}]
    if {$well eq "mixed"} {
        foreach box $wells {rect nwell {*}$box}
    } elseif {$well} {
        rect nwell $x0 [expr {$top - $height}] $right $top
    }
    return [list [list $x0 $y0 $right $top] $terminals]
}

proc array {fingers} {
    return [list array $fingers 0]
}

# the b side's copy of a device, mirrored
proc mirrored {fingers} {
    return [list array $fingers 1]
}

# A row: {items well order}; order lists the nets of the channel above it from the
# bottom up (a net may come more than once, as a shield)
proc row {items well {order {}}} {
    return [list $items $well $order]
}

# Span of a net in each channel: {x0 x1}; a net reaching x is widened to it
proc widen {spans_name channel net x} {
    upvar $spans_name spans
    set key [list $channel $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] x0 x1
        dict set spans $key [list [expr {min($x0, $x - 0.3)}] [expr {max($x1, $x + 0.3)}]]
    } else {
        dict set spans $key [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
}

# the other side's net of a differential pair (o1p and o1n, fa and fb), or nothing
proc partner {net} {
    if {[string match vb* $net]} {return ""}
    if {[regexp {^(.+)p(_l)?$} $net -> stem tail]} {return ${stem}n$tail}
    if {[regexp {^(.+)n(_l)?$} $net -> stem tail]} {return ${stem}p$tail}
    if {[regexp {^(.+)a$} $net -> stem]} {return ${stem}b}
    if {[regexp {^(.+)b$} $net -> stem]} {return ${stem}a}
    return ""
}

# Tracks of one channel from the bottom up: the ordered nets first, then the rails,
# then nets whose strap comes from below, nets of this channel alone, nets met by a
# strap passing through, and last nets whose strap leaves upwards. Each net then
# crosses the fewest tracks on its way. Within a group, nets with more terminals go
# lower, and nets share a level where their spans leave room; trunks and rails run
# over the whole width. Returns a dict net -> list of {y x0 x1}, and the channel's top.
proc pack_channel {channel spans order rails trunks counts channels_of left right y0} {
    set groups [lrepeat 5 {}]
    dict for {key span} $spans {
        lassign $key index net
        if {$index != $channel || [lsearch -exact $order $net] >= 0} continue
        set used [dict get $channels_of $net]
        set below [expr {[tcl::mathfunc::min {*}$used] < $channel}]
        set above [expr {[tcl::mathfunc::max {*}$used] > $channel}]
        if {[lsearch -exact $rails $net] >= 0} {
            set group 0
        } elseif {$below} {
            set group [expr {$above ? 3 : 1}]
        } else {
            set group [expr {$above ? 4 : 2}]
        }
        lset groups $group [concat [lindex $groups $group] [list $net]]
    }
    set levels {}
    foreach net $order {
        lappend levels [list [track_height $net] [list [list $net $left $right]] 0]
    }
    set done {}
    foreach group $groups {
        set first [llength $levels]
        set nets [lsort -command [list apply {{counts a b} {
            expr {[dict get $counts $b] - [dict get $counts $a]}
        }} $counts] $group]
        set crossed {}
        foreach net $nets {
            set partner [partner $net]
            if {$partner eq "" || [lsearch -exact $nets $partner] < 0 || [lsearch -exact $crossed $partner] >= 0
                    || [lsearch -exact $rails $net] >= 0 || [lsearch -exact $trunks $net] >= 0} continue
            lassign [dict get $spans [list $channel $net]] x0 x1
            lassign [dict get $spans [list $channel $partner]] p0 p1
            if {$p0 <= $x1 + 0.6 && $p1 >= $x0 - 0.6} {lappend crossed $net}
        }
        foreach net $nets {
            if {[lsearch -exact $done $net] >= 0} continue
            set full [expr {[lsearch -exact $rails $net] >= 0 || [lsearch -exact $trunks $net] >= 0}]
            # the two trunks of a pair run side by side between two tracks of the rail,
            # so that both see the same neighbours
            set partner [partner $net]
            if {$partner ne "" && [lsearch -exact $trunks $net] >= 0 && [lsearch -exact $trunks $partner] >= 0
                    && [lsearch -exact $nets $partner] >= 0 && [lsearch -exact $done $partner] < 0} {
                set rail [lindex [lmap name $rails {expr {[dict exists $spans [list $channel $name]] ? $name : [continue]}}] 0]
                foreach name [list $rail $net $partner $rail] {
                    if {$name eq $rail && [llength $levels] && [lindex $levels end 1 0 0] eq $rail} continue
                    lappend levels [list [track_height $name] [list [list $name $left $right]] 1]
                }
                lappend done $partner
                continue
            }
            if {$full} {
                lassign [list $left $right] x0 x1
            } else {
                lassign [dict get $spans [list $channel $net]] x0 x1
            }
            # pairs whose sides cannot share a level nest, p sides going up and n sides
            # coming down, so that each side has the same kind of neighbours
            if {!$full && [lsearch -exact $crossed $net] >= 0} {
                foreach name [concat $crossed [lreverse [lmap name $crossed {partner $name}]]] {
                    lassign [dict get $spans [list $channel $name]] n0 n1
                    lappend levels [list [track_height $name] [list [list $name $n0 $n1]] 1]
                    lappend done $name
                }
                continue
            }
            # the two sides of a pair take one level where they can
            set items [list [list $net $x0 $x1]]
            set partner [partner $net]
            if {!$full && [lsearch -exact $nets $partner] >= 0 && [lsearch -exact $done $partner] < 0} {
                lassign [dict get $spans [list $channel $partner]] p0 p1
                if {$p0 > $x1 + 0.6 || $p1 < $x0 - 0.6} {
                    lappend items [list $partner $p0 $p1]
                    lappend done $partner
                }
            }
            set placed 0
            for {set i $first} {$i < [llength $levels] && !$full} {incr i} {
                lassign [lindex $levels $i] height members solid
                if {$solid} continue
                set clear 1
                foreach member $members {
                    lassign $member other m0 m1
                    foreach item $items {
                        lassign $item name i0 i1
                        if {$i0 < $m1 + 0.6 && $i1 > $m0 - 0.6} {set clear 0}
                    }
                }
                if {$clear} {
                    lappend members {*}$items
                    lset levels $i [list [expr {max($height, [track_height $net])}] $members 0]
                    set placed 1
                    break
                }
            }
            if {!$placed} {lappend levels [list [track_height $net] $items $full]}
        }
    }
    set tracks [dict create]
    set y [expr {$y0 + $::track_gap}]
    foreach level $levels {
        lassign $level height members
        foreach member $members {
            lassign $member net x0 x1
            dict lappend tracks $net [list [expr {$y + $height / 2}] $x0 $x1]
        }
        set y [expr {$y + $height + $::track_gap}]
    }
    if {![llength $levels]} {set y $y0}
    return [list $tracks $y]
}

# Straps: a metal4 strap for every net on more than one channel, in slots strap_pitch
# apart. Fixed straps {net x} come first; then each net takes the free slot that widens
# its tracks least, nearest the middle of its spans, nets in order first, and the other
# side of a pair takes the mirrored place where it is free. Returns a list of
# {net x low high}, low and high its first and last channel, and widens spans.
proc place_straps {spans_name channels_of slots fixed order blocked width} {
    upvar $spans_name spans
    set straps {}
    foreach {net x} $fixed {
        set used [dict get $channels_of $net]
        set low [tcl::mathfunc::min {*}$used]
        set high [tcl::mathfunc::max {*}$used]
        foreach block $blocked {
            lassign $block bx blow bhigh
            if {abs($x - $bx) < $::strap_pitch - 0.01 && $low <= $bhigh && $high >= $blow} {
                error "the strap of $net at $x meets a capacitor's stub"
            }
        }
        lappend straps [list $net $x $low $high]
        foreach channel $used {widen spans $channel $net $x}
    }
    set nets $order
    lappend nets {*}[lsort [dict keys $channels_of]]
    set done [dict keys [dict create {*}$fixed]]
    set clear {{x low high straps blocked} {
        foreach strap [concat $straps [lmap block $blocked {list stub {*}$block}]] {
            lassign $strap other ox olow ohigh
            if {abs($x - $ox) < $::strap_pitch - 0.01 && $low <= $ohigh && $high >= $olow} {return 0}
        }
        return 1
    }}
    foreach net $nets {
        if {[lsearch -exact $done $net] >= 0 || ![dict exists $channels_of $net]} continue
        lappend done $net
        set used [dict get $channels_of $net]
        if {[llength $used] < 2} continue
        set low [tcl::mathfunc::min {*}$used]
        set high [tcl::mathfunc::max {*}$used]
        set middles {}
        foreach channel $used {
            lassign [dict get $spans [list $channel $net]] x0 x1
            lappend middles [expr {($x0 + $x1) / 2}]
        }
        set wish [expr {[tcl::mathop::+ {*}$middles] / [llength $middles]}]
        set best {}
        foreach x $slots {
            if {![apply $clear $x $low $high $straps $blocked]} continue
            set cost 0
            foreach channel $used {
                lassign [dict get $spans [list $channel $net]] x0 x1
                set cost [expr {$cost + max(0, $x0 + 0.3 - $x, $x - $x1 + 0.3)}]
            }
            set score [list $cost [expr {abs($x - $wish)}]]
            if {$best eq {} || [lindex $score 0] < [lindex $best 0] - 0.01
                    || (abs([lindex $score 0] - [lindex $best 0]) <= 0.01 && [lindex $score 1] < [lindex $best 1])} {
                set best [list {*}$score $x]
            }
        }
        if {$best eq {}} {error "no strap slot left for $net"}
        set x [lindex $best 2]
        lappend straps [list $net $x $low $high]
        foreach channel $used {widen spans $channel $net $x}

        set partner [partner $net]
        if {$partner eq "" || [lsearch -exact $done $partner] >= 0 || ![dict exists $channels_of $partner]} continue
        set used [dict get $channels_of $partner]
        if {[llength $used] < 2} continue
        set low [tcl::mathfunc::min {*}$used]
        set high [tcl::mathfunc::max {*}$used]
        set x [grid [expr {$width - $x}]]
        set middles {}
        foreach channel $used {
            lassign [dict get $spans [list $channel $partner]] x0 x1
            lappend middles [expr {($x0 + $x1) / 2}]
        }
        set wish [expr {[tcl::mathop::+ {*}$middles] / [llength $middles]}]
        if {abs($x - $wish) > 4.0 || ![apply $clear $x $low $high $straps $blocked]} continue
        lappend done $partner
        lappend straps [list $partner $x $low $high]
        foreach channel $used {widen spans $channel $partner $x}
    }
    return $straps
}

# A block of rows, each centred on the block's width, with a channel above each.
# rails: nets whose tracks run over the whole width in every channel; trunks: dict
# net -> the channel where its track does so; fixed: straps {net x ...} placed first.
# Draws into the edit cell with its lower left at (0, 0); returns a dict with width,
# top, channels (a list of dicts net -> tracks {y x0 x1}) and straps.
proc draw_block {devices rows rails trunks fixed {width 0}} {
    # widths first
    set ::drawing 0
    set ::finger_count [dict create]
    set widths {}
    foreach row $rows {
        lassign $row items well
        lassign [place_row $devices $items 0 0 $well] bbox
        lappend widths [lindex $bbox 2]
    }
    set width [expr {max($width, [tcl::mathfunc::max {*}$widths])}]
    set offsets [lmap row_width $widths {grid [expr {($width - $row_width) / 2}]}]

    # each device must have all its fingers, however its arrays cut it
    dict for {name device} $devices {
        if {[string match *fet* [dict get $device model]] && ![dict exists $::finger_count $name]} {
            error "$name is in no row"
        }
    }
    dict for {name count} $::finger_count {
        if {$count != [dict get $devices $name nf]} {
            error "$name is drawn with $count fingers, not [dict get $devices $name nf]"
        }
    }

    # spans and channels of every net, from the rows placed at y = 0
    set spans [dict create]
    set counts {}
    set blocked {}
    set channels_of [dict create]
    set heights {}
    foreach row $rows offset $offsets index [lsearch -all [lrepeat [llength $rows] x] x] {
        lassign $row items well
        lassign [place_row $devices $items $offset 0 $well] bbox terminals
        lappend heights [lindex $bbox 3]
        set count [dict create]
        foreach terminal $terminals {
            lassign $terminal net x
            set channel [expr {[lindex $terminal 3] eq "stub" ? $index - 1 : $index}]
            if {[lindex $terminal 3] eq "stub"} {lappend blocked [list $x $channel $channel]}
            widen spans $channel $net $x
            dict incr count $net
            if {[lsearch -exact [dict get [dict merge [dict create $net {}] $channels_of] $net] $channel] < 0} {
                dict lappend channels_of $net $channel
            }
        }
        lappend counts $count
    }
    set slots {}
    for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + $::strap_pitch}]} {
        set clear 1
        foreach {other ox} $fixed {
            if {abs($x - $ox) < $::strap_pitch - 0.01} {set clear 0}
        }
        if {$clear} {lappend slots [grid $x]}
    }
    set straps [place_straps spans $channels_of $slots $fixed \
        {cmc eb ea o1p_l o1n_l sa sb etail xe6 o1p o1n outp outn fa fb tail} $blocked $width]

    # channels and rows bottom up
    set y 0
    set row_ys {}
    set channels {}
    foreach row $rows height $heights index [lsearch -all [lrepeat [llength $rows] x] x] {
        lassign $row items well order
        lappend row_ys $y
        set channel_trunks {}
        dict for {net channel} $trunks {
            if {$channel == $index} {lappend channel_trunks $net}
        }
        set count [dict create]
        if {$index < [llength $counts]} {set count [lindex $counts $index]}
        foreach key [dict keys $spans [list $index *]] {
            if {![dict exists $count [lindex $key 1]]} {dict set count [lindex $key 1] 0}
        }
        lassign [pack_channel $index $spans $order $rails $channel_trunks $count $channels_of 0 $width \
            [expr {$y + $height}]] tracks top
        lappend channels $tracks
        set y [expr {$top + $::row_gap}]
    }
    set block_top $y

    # drawing pass
    set ::drawing 1
    foreach row $rows offset $offsets row_y $row_ys tracks $channels index [lsearch -all [lrepeat [llength $rows] x] x] {
        lassign $row items well
        lassign [place_row $devices $items $offset $row_y $well] bbox terminals
        foreach terminal $terminals {
            lassign $terminal net x ty kind extent
            set channel [expr {$kind eq "stub" ? $index - 1 : $index}]
            set track_y [lindex [lsort -real -index 0 [dict get [lindex $channels $channel] $net]] 0 0]
            rise $terminal $track_y
        }
    }
    foreach tracks $channels {
        dict for {net list} $tracks {
            foreach track $list {
                lassign $track y x0 x1
                set half [expr {[track_height $net] / 2}]
                rect m3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            }
        }
    }
    set half [expr {$::strap_width / 2}]
    foreach strap $straps {
        lassign $strap net x low high
        set ys {}
        for {set channel $low} {$channel <= $high} {incr channel} {
            if {![dict exists [lindex $channels $channel] $net]} continue
            foreach track [dict get [lindex $channels $channel] $net] {
                lassign $track track_y x0 x1
                if {$x >= $x0 && $x <= $x1} {
                    lappend ys $track_y
                    via3 $x $track_y
                }
            }
        }
        rect m4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    return [dict create width $width top $block_top channels $channels straps $straps]
}

# a riser from a terminal to its track
proc rise {terminal track_y} {
    lassign $terminal net x ty kind extent
    set half [expr {$::riser_width / 2}]
    switch $kind {
        strip {
            via1 $x [expr {($ty + $extent) / 2}] [expr {$extent - $ty - 0.1}]
            set start $ty
        }
        pad {
            rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
            rect m1 [expr {$x - 0.18}] [expr {$ty - 0.13}] [expr {$x + 0.18}] [expr {$ty + 0.13}]
            set start [expr {$ty - 0.18}]
        }
        tap {
            rect mcon [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}]
            via1 $x $ty
            set start [expr {$ty - 0.18}]
        }
        m2 {
            set start $ty
        }
        stub {
            set half [expr {$::strap_width / 2}]
            rect m4 [expr {$x - $half}] [expr {$track_y - 0.3}] [expr {$x + $half}] $ty
            via3 $x $track_y
            return
        }
    }
    rect m2 [expr {$x - $half}] $start [expr {$x + $half}] [expr {$track_y + 0.19}]
    via2 $x $track_y
}

# slice rows, bottom up: the input pair, its tail, the fold sources, the output
# sources, the PMOS cascodes with the error pair's loads, the second stage with the
# error pair and the CM control devices, the sinks with the NMOS cascodes, the error
# tail with the NMOS switches and pulls, the PMOS switches. The CM loop's devices
# sit in two adjacent rows, so its nodes (ea, eb, cmc) stay short, and a b-side device
# mirrors its a-side twin. Above them the SC mode's gating logic, its switches and its
# capacitors. The SC loop's nodes are kept from the phase lines, each of whose edges would
# otherwise move the output common mode by about 20 mV per fF of coupling (the note "SC
# mode's refresh ripple on the drawn core"): the control node cms runs between rail tracks
# in the channels it uses and on a strap between a vdd and a vss strap at the slice's edge,
# with me5s beside me5 so cmc stays short; vbe runs between rail tracks too, and the CT
# error tail's switches (sp21, sp22, sq25) sit with the other enable switches, so vbt stays
# out of the logic rows' channels.

set d $slice_devices
set nmos_switches {}
set pmos_switches {}
foreach name {sp1 sp3 sp5 sp7 sp9 sp11} {lappend nmos_switches [array [single $d $name]]}
foreach name {sp2 sp4 sp6 sp8 sp10 sp12} {lappend pmos_switches [array [single $d $name]]}
set slice_rows [list \
    [row [list [array [centroid $d m1a m1b]]] 0 {vss inp vss inn vss}] \
    [row [list [array [single $d m0]]] 0] \
    [row [list [array [single $d sq11]] [array [pair $d m3a m3b 0 4]]] 1] \
    [row [list [array [pair $d m3a m3b 1 4]]] 1] \
    [row [list [array [pair $d m3a m3b 2 4]]] 1] \
    [row [list [array [pair $d m3a m3b 3 4]]] 1] \
    [row [list [array [share $d m9a 0 2]] [mirrored [share $d m9b 0 2]]] 1] \
    [row [list [array [share $d m9a 1 2]] [mirrored [share $d m9b 1 2]]] 1] \
    [row [list [array [single $d m4a]] [array [single $d sq13]] [array [single $d sp18]] \
        [array [pair $d me3 me4]] [mirrored [single $d me5]] [mirrored [single $d me5s]] [array [group $d sq15 sq16]] \
        [mirrored [single $d sp20]] [mirrored [single $d sq14]] [mirrored [single $d m4b]]] 1 {vdd cms vdd}] \
    [row [list [array [single $d m8a]] [array [single $d sq6]] [array [single $d sp17]] [array [pair $d me1 me2]] \
        [array [pair $d m7a m7b]] [array [single $d me6]] [array [single $d me6c]] [array [single $d sq5]] \
        [array [single $d sq19]] [mirrored [single $d sp19]] [mirrored [single $d sq7]] [mirrored [single $d m8b]]] 0] \
    [row [list [array [share $d m5a 0 2]] [array [pair $d m6a m6b 0 2]] [mirrored [share $d m5b 0 2]]] 0] \
    [row [list [array [share $d m5a 1 2]] [array [pair $d m6a m6b 1 2]] [mirrored [share $d m5b 1 2]]] 0] \
    [row [list [array [single $d me0]] [array [group $d sq17 sq18]] [array [group $d sq1 sq2]] [array [single $d sq3]] \
        {*}$nmos_switches [array [single $d sp21]] [array [single $d sq25]]] 0] \
    [row [list {*}$pmos_switches [array [group $d sq8 sq9]] [array [single $d sq10]] [array [single $d sq12]] \
        [array [single $d sp22]]] 1] \
    [row [list {*}[lmap name {g1n g2n g4 g3n g5n g6n g7n h1n h2n h4 h3n} {array [single $d $name]}]] 0] \
    [row [list {*}[lmap name {h5n h6n h8 h7n h9n h10n h12 h11n g8} {array [single $d $name]}]] 0] \
    [row [list {*}[lmap name {g1p g2p g3p g6p g5p g7p h1p h2p h3p} {array [single $d $name]}]] 1] \
    [row [list {*}[lmap name {h5p h6p h7p h9p h10p h11p} {array [single $d $name]}]] 1] \
    [row [list [array [group $d sq21 sq22]] [array [single $d sw4]] [array [single $d sw6]] [array [single $d sd2]] [array [single $d sw3]] [array [single $d sw2]] \
        [array [single $d sw1]] [array [single $d sd1]] [array [single $d sw8]] [array [single $d sw9]] \
        [array [single $d sw10]] [array [single $d sw12]] [array [group $d sq23 sq24]]] 0 {vss cms vss vbe vss}] \
    [row [list [array [single $d sw5]] [array [single $d sw7]] [array [single $d sq20]] \
        [mirrored [single $d sw13]] [mirrored [single $d sw11]]] 1] \
    [row [list [list capacitor crp 0] [list capacitor csp 0] [list capacitor csn 1] [list capacitor crn 1]] 0]]

# The nets the slices share run as trunks, each in the channel where it has the most
# terminals. The core's strap for the enable of slice 0 uses a slot in the middle of
# the slice; vdd and vss have straps at both edges.
set trunk_nets {}
foreach port $slice_ports {
    if {$port ni {vdd vss en enb cms}} {lappend trunk_nets $port}
}

cellname create ilmota_slice
set edit_cell ilmota_slice
load ilmota_slice
units microns

# a first plan finds the width and where each shared net has most terminals
set drawing 0
set finger_count [dict create]
set best [dict create]
foreach row $slice_rows index [lsearch -all [lrepeat [llength $slice_rows] x] x] {
    lassign [place_row $slice_devices [lindex $row 0] 0 0 0] bbox terminals
    set count [dict create]
    foreach terminal $terminals {dict incr count [lindex $terminal 0]}
    dict for {net number} $count {
        if {$net ni $trunk_nets} continue
        if {![dict exists $best $net] || $number > [lindex [dict get $best $net] 1]} {
            dict set best $net [list $index $number]
        }
    }
    lappend row_widths [lindex $bbox 2]
}
set slice_width [grid [expr {[tcl::mathfunc::max {*}$row_widths] + 1.0}]]
set slice_trunks [dict create]
dict for {net found} $best {dict set slice_trunks $net [lindex $found 0]}
# o1p and o1n run over the NMOS cascodes, which leaves the channel of the error
# pair's loads to the CM loop's nodes
set cascodes [lsearch [lmap row $slice_rows {string match *m5a* $row}] 1]
dict set slice_trunks o1p $cascodes
dict set slice_trunks o1n $cascodes
set enable_slot [grid [expr {$slice_width / 2}]]
set slice [draw_block $slice_devices $slice_rows {vss vdd} $slice_trunks \
    [list vss 0.5 vdd 1.5 cms 2.5 vss 3.5 vdd [expr {$slice_width - 1.5}] vss [expr {$slice_width - 0.5}] \
        enb $enable_slot] \
    $slice_width]
set slice_top [dict get $slice top]

# core: four slices side by side with a corridor between slices 1 and 2 for the
# straps up to the shared devices, and straps for vdd and vss at both ends

cellname create ilmota_core
set edit_cell ilmota_core
load ilmota_core
units microns
set slice_gap 1.0
set corridor_nets {vbe vbt sc vdd o1p outp outn o1n vss}
set corridor [expr {([llength $corridor_nets] + 1) * $strap_pitch + 1.0}]
set end_room 2.0
set slice_pitch [expr {$slice_width + $slice_gap}]
set slice_x [list $end_room [expr {$end_room + $slice_pitch}] \
    [expr {$end_room + 2 * $slice_pitch - $slice_gap + $corridor}] \
    [expr {$end_room + 3 * $slice_pitch - $slice_gap + $corridor}]]
set core_right [expr {[lindex $slice_x 3] + $slice_width + $end_room}]
set middle [expr {$core_right / 2}]
set corridor_x {}
foreach net $corridor_nets index [lsearch -all $corridor_nets *] {
    lappend corridor_x $net [grid [expr {$middle + ($index - ([llength $corridor_nets] - 1) / 2.0) * $strap_pitch}]]
}
foreach index {0 1 2 3} x0 $slice_x {
    box values 0 0 0 0
    getcell ilmota_slice child 0 0 parent $x0 0
    select clear
}

# trunks over the whole core; for every shared net, the y of its trunk and of its
# other tracks
set channels [dict get $slice channels]
set trunk_y [dict create]
foreach tracks $channels index [lsearch -all [lrepeat [llength $channels] x] x] {
    dict for {net list} $tracks {
        set trunk [expr {$net in {vdd vss} || ([dict exists $slice_trunks $net] && [dict get $slice_trunks $net] == $index)}]
        if {!$trunk} continue
        foreach track $list {
            lassign $track y x0 x1
            if {$x1 - $x0 < $slice_width - 0.1} continue
            set half [expr {[track_height $net] / 2}]
            rect m3 0.3 [expr {$y - $half}] [expr {$core_right - 0.3}] [expr {$y + $half}]
            dict lappend trunk_y $net $y
        }
    }
}

# shared devices above the slices: one row with Rz and the sense resistors at its
# ends and the pulls, equalisers and reset inverter between them, then the
# capacitors, the b side mirrored about the corridor
set c $core_devices
set decap_box [cell_box [generate cap_mim_m3_1 [dict create w [dict get $c cdt w] l [dict get $c cdt l]]]]
set shared_rows [list \
    [row [list [list resistor rza 0] [list resistor rsa 0] [array [single $c csw1]] [array [single $c csp1]] [array [single $c d3]] \
        [array [single $c d1]] [array [single $c e1n]] [array [single $c e2n]] [array [single $c csq]] \
        [array [single $c ctn]] [array [single $c rstn]] [array [single $c ctp]] [array [single $c rstp]] \
        [mirrored [single $c e2p]] [mirrored [single $c e1p]] [mirrored [single $c d2]] [mirrored [single $c d4]] \
        [mirrored [single $c csp2]] [mirrored [single $c csw2]] [list resistor rsb 1] [list resistor rzb 1]] mixed] \
    [row [list [list capacitor cde 0] [list capacitor cca 0] \
        [list capacitor csa 0] [list space $corridor] [list capacitor csb 1] [list capacitor ccb 1] [list capacitor cdt 0]] 0]]
set shared_y [grid [expr {$slice_top + 1.0}]]
set fixed {}
foreach {net x} $corridor_x {
    if {$net ni {vss vdd}} {lappend fixed $net $x}
}
lappend fixed enb0 [expr {[lindex $slice_x 0] + $enable_slot}] vss [dict get $corridor_x vss] vdd [dict get $corridor_x vdd]
cellname create ilmota_shared
set edit_cell ilmota_shared
load ilmota_shared
units microns
set shared [draw_block $core_devices $shared_rows {} {} $fixed $core_right]
set edit_cell ilmota_core
load ilmota_core
box values 0 0 0 0
getcell ilmota_shared child 0 0 parent 0 $shared_y
select clear

# straps from the trunks up to the shared devices' first track
set half [expr {$strap_width / 2}]
set shared_channels [dict get $shared channels]
foreach {net x} $fixed {
    set from {}
    if {$net eq "enb0"} {
        foreach tracks $channels {
            if {![dict exists $tracks enb]} continue
            foreach track [dict get $tracks enb] {lappend from [lindex $track 0]}
        }
    } else {
        set from [dict get $trunk_y $net]
    }
    if {![llength $from]} {error "$net has no track in the slices"}
    set to {}
    foreach tracks $shared_channels {
        if {![dict exists $tracks $net]} continue
        foreach track [dict get $tracks $net] {lappend to [expr {$shared_y + [lindex $track 0]}]}
    }
    if {![llength $to]} {error "$net has no track among the shared devices"}
    if {$net eq "enb0"} {set from [tcl::mathfunc::max {*}$from]}
    foreach y $from {via3 $x $y}
    set low [tcl::mathfunc::min {*}$from]
    rect m4 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {[tcl::mathfunc::min {*}$to] + 0.3}]
}

# vdd and vss at both ends
foreach net {vss vdd} x [list 0.6 1.6] {
    foreach side [list $x [expr {$core_right - $x}]] {
        set ys [dict get $trunk_y $net]
        foreach y $ys {via3 $side $y}
        rect m4 [expr {$side - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$side + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}

# ports: shared nets on their trunk's west end, the enables on their slice's track,
# rst and sense on the shared devices' tracks
proc label_port {net x y height} {
    box values [grid [expr {$x - 0.15}]] [grid [expr {$y - $height / 2}]] [grid [expr {$x + 0.15}]] [grid [expr {$y + $height / 2}]]
    paint m3
    label $net c m3
    port make
}
set slice_net [dict create]
foreach port $slice_ports net [dict get $core_instances s0] {dict set slice_net $net $port}
foreach net $core_ports {
    if {[regexp {^(en|enb)([0-3])$} $net -> port index]} {
        set track [lindex [lsort -real -index 0 [concat {*}[lmap tracks $channels {
            expr {[dict exists $tracks $port] ? [dict get $tracks $port] : [continue]}
        }]]] 0]
        lassign $track y x0 x1
        label_port $net [expr {[lindex $slice_x $index] + $x0 + 0.3}] $y [track_height $port]
    } elseif {[dict exists $slice_net $net]} {
        set y [lindex [dict get $trunk_y [dict get $slice_net $net]] 0]
        label_port $net 0.6 $y [track_height $net]
    } else {
        set found 0
        foreach tracks $shared_channels {
            if {![dict exists $tracks $net]} continue
            lassign [lindex [dict get $tracks $net] 0] y x0 x1
            label_port $net [expr {$x0 + 0.3}] [expr {$shared_y + $y}] [track_height $net]
            set found 1
            break
        }
        if {!$found} {error "port $net reaches no device"}
    }
}

file mkdir [file dirname $gds_path]
gds write $gds_path
set core_top [expr {$shared_y + [dict get $shared top]}]
puts [format "ilmota_core: slice %.1f x %.1f um, core %.1f x %.1f um" $slice_width $slice_top $core_right $core_top]
quit -noprompt
