package require json

namespace eval lay {
    variable unit 0.005
    variable workdir ""
    variable top ""
    variable devices [dict create]
    variable pins [dict create]
    variable channels [dict create]
    variable routed [dict create]
    variable aliases [dict create]
    variable shapes [dict create]
    variable generated [dict create]
    variable added [dict create]
    variable attempts 0

    variable spacing [dict create metal2 0.14 metal3 0.3 metal4 0.3]
    variable track_pitch 0.7
    variable track_width 0.4
    variable spine_width 0.4
    variable stub_width [dict create metal2 0.26 metal4 0.4]
    variable device_gap 0.6
    variable mim_gap 1.2
    variable mim_keepout 1.0
    variable rings [dict create]
    variable ring_gap 1.8
    variable clear [list]
    variable quiet_wires [list]
    variable spaced_gates [list]
}

# Session

# A cell left by an earlier attempt is deleted; generated devices are kept.
proc lay::begin {cell dir} {
    variable workdir
    variable top
    foreach name {devices pins channels routed aliases shapes rings} {
        variable $name [dict create]
    }
    variable clear [list]
    variable quiet_wires [list]
    file mkdir $dir
    set workdir [file normalize $dir]
    set top $cell
    if {[cellname list exists $cell] ne "0"} {
        if {[cellname list exists lay_blank] eq "0"} {cellname create lay_blank}
        load lay_blank
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    box values 0i 0i 0i 0i
}

# Runs a layout script's body. A channel that runs out of tracks gets one
# more and the body runs again, so channels stay as low as the routing
# allows. Magic reports an error in a script file without its message and
# still exits with 0, so print the trace and exit with 1.
proc lay::run {body} {
    variable added
    variable attempts
    while {[catch {uplevel #0 $body} message]} {
        if {[incr attempts] <= 60 && [regexp {^lay: channel (\S+) has no free track} $message -> channel]} {
            dict incr added $channel
            puts stderr "$message; drawing again with one more track in $channel"
            continue
        }
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

proc lay::read_json {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [::json::json2dict $text]
}

proc lay::write {gds} {
    variable top
    variable workdir
    variable rings
    variable aliases
    foreach ring [dict keys $rings] {
        if {![dict exists $aliases $ring.tap]} {error "lay: ring $ring is tied to no net"}
    }
    load $top
    select top cell
    set here [pwd]
    cd $workdir
    save $top
    cd $here
    file mkdir [file dirname $gds]
    gds write $gds
}

# Geometry helpers

proc lay::i {value} {
    variable unit
    return [expr {int(round($value / $unit))}]i
}

proc lay::snap {value} {
    variable unit
    return [expr {round($value / $unit) * $unit}]
}

proc lay::on_grid {value} {
    variable unit
    return [expr {abs($value / $unit - round($value / $unit)) < 1e-6}]
}

# A finger width off the grid is rounded down, as scripts/fill_netlist.py
# does for the schematic, so that LVS compares equal widths.
proc lay::finger_width {sizes} {
    variable unit
    set nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
    set each [expr {double([dict get $sizes W]) / $nf}]
    if {[on_grid $each]} {return [snap $each]}
    return [expr {floor($each / $unit) * $unit}]
}

# Lengths must lie on the grid; finger widths off it are reported
proc lay::check_sizes {records} {
    dict for {name sizes} $records {
        if {![on_grid [dict get $sizes L]]} {
            error "lay: $name length [dict get $sizes L] um is off the 5 nm grid"
        }
        set nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
        set each [expr {double([dict get $sizes W]) / $nf}]
        set drawn [finger_width $sizes]
        if {$drawn <= 0} {error "lay: $name finger width $each um is below the 5 nm grid"}
        if {![on_grid $each]} {
            puts stderr [format "lay: %s finger width %.6g um is off the 5 nm grid, drawn as %.3f um" \
                             $name $each $drawn]
        }
    }
}

proc lay::paint {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    magic::paint $layer
}

proc lay::union_box {a b} {
    if {$a eq ""} {return $b}
    if {$b eq ""} {return $a}
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] \
                [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}

proc lay::touches {a b {gap 0}} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 + $gap - 1e-6 && $bx0 <= $ax1 + $gap - 1e-6 &&
                  $ay0 <= $by1 + $gap - 1e-6 && $by0 <= $ay1 + $gap - 1e-6}]
}

proc lay::inside {inner outer} {
    lassign $inner ax0 ay0 ax1 ay1
    lassign $outer bx0 by0 bx1 by1
    return [expr {$ax0 >= $bx0 && $ay0 >= $by0 && $ax1 <= $bx1 && $ay1 <= $by1}]
}

proc lay::center {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# Merge touching rectangles
proc lay::merge {rects} {
    set groups [list]
    foreach rect $rects {
        set joined $rect
        set rest [list]
        foreach group $groups {
            if {[touches $group $joined 0.001]} {
                set joined [union_box $group $joined]
            } else {
                lappend rest $group
            }
        }
        set groups [lappend rest $joined]
    }
    if {[llength $groups] == [llength $rects]} {return $groups}
    return [merge $groups]
}

# Orientation 0, 90 (turned) or h (mirrored left to right)
proc lay::move_box {box orient dx dy} {
    lassign $box x0 y0 x1 y1
    if {$orient eq "90"} {
        set box [list $y0 [expr {-$x1}] $y1 [expr {-$x0}]]
    } elseif {$orient eq "h"} {
        set box [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Generated cells

proc lay::generate {device parameters} {
    variable workdir
    variable generated
    set key [list $device $parameters]
    if {[dict exists $generated $key]} {return [dict get $generated $key]}
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    if {[catch {set parameters [sky130::${device}_check $parameters]} message]} {
        puts stderr "lay: $device check: $message"
    }
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    # Saving under a path renames the cell after the path, so save from the
    # work folder instead.
    set here [pwd]
    cd $workdir
    load $cell
    save $cell
    load $lay::top
    cd $here
    dict set generated $key $cell
    return $cell
}

# Magic writes a cell whose shapes all lie on the lambda grid in lambda
# (0.01 um) and leaves out its magscale line, so the scale is read per file.
proc lay::geometry {cell} {
    variable workdir
    variable unit
    set handle [open $workdir/$cell.mag]
    set layer ""
    set result [dict create]
    set scale [expr {2 * $unit}]
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $unit * $numerator / double($denominator)}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            if {$layer in {properties labels end}} {break}
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend result $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                                            [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    close $handle
    return $result
}

proc lay::rects {geometry layers} {
    set result [list]
    foreach layer $layers {
        if {[dict exists $geometry $layer]} {
            lappend result {*}[dict get $geometry $layer]
        }
    }
    return $result
}

proc lay::extent {geometry} {
    set box ""
    dict for {layer rects} $geometry {
        foreach rect $rects {set box [union_box $box $rect]}
    }
    return $box
}

proc lay::place {cell name orient x y} {
    load $lay::top
    box values [i $x] [i $y] [i $x] [i $y]
    set instance [getcell $cell {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0 parent [i $x] [i $y]]
    select clear
    select cell $instance
    identify $name
    select clear
    return $name
}

# Shapes on metal2 to metal4 are claimed by a net, and a shape too close to
# another net's shape stops the script, so a finished run is free of spacing
# errors on the routing layers.
proc lay::net_of {name} {
    variable aliases
    while {[dict exists $aliases $name]} {set name [dict get $aliases $name]}
    return $name
}

# First clashing shape
proc lay::clash {layer net box {extra 0} {pool ""}} {
    variable shapes
    variable spacing
    if {$pool eq ""} {set pool $shapes}
    if {![dict exists $pool $layer]} {return {}}
    set rule [dict get $spacing $layer]
    set owner [net_of $net]
    lassign $box x0 y0 x1 y1
    foreach shape [dict get $pool $layer] {
        lassign $shape other_net other_box other_extra
        lassign $other_box ox0 oy0 ox1 oy1
        set gap [expr {($extra > 0 && $other_extra > 0 ? $rule : $rule + max($extra, $other_extra)) - 1e-6}]
        if {$ox0 > $x1 + $gap || $x0 > $ox1 + $gap || $oy0 > $y1 + $gap || $y0 > $oy1 + $gap} continue
        if {[net_of $other_net] eq $owner} continue
        return $shape
    }
    return {}
}

# A shape of the same net that neither touches the box nor keeps the
# spacing from it, which no net check sees but DRC does
proc lay::notch {layer net box {pool ""}} {
    variable shapes
    variable spacing
    if {$pool eq ""} {set pool $shapes}
    if {![dict exists $pool $layer]} {return {}}
    set rule [expr {[dict get $spacing $layer] - 1e-6}]
    set owner [net_of $net]
    foreach shape [dict get $pool $layer] {
        lassign $shape other_net other_box
        if {[net_of $other_net] ne $owner} continue
        if {[touches $box $other_box 0.001] || ![touches $box $other_box $rule]} continue
        return $shape
    }
    return {}
}

proc lay::claim {layer net box {extra 0}} {
    variable shapes
    set shape [clash $layer $net $box $extra]
    if {[llength $shape] > 0} {
        error [format "lay: %s of %s at (%.3f %.3f %.3f %.3f) is too close to %s" \
                   $layer $net {*}$box [lindex $shape 0]]
    }
    dict lappend shapes $layer [list $net $box $extra]
}

proc lay::add_pin {name pin point} {
    variable pins
    dict lappend pins $name.$pin $point
}

# Vias
# Centres are snapped to the grid first: a cut rounded to 0.255 um writes no
# square to GDS, and the net is open.

proc lay::via1 {x y {along vertical}} {
    set x [snap $x]
    set y [snap $y]
    paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$along eq "vertical"} {
        paint metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        paint metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    paint metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    return [list [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]]
}

proc lay::via2 {x y} {
    set x [snap $x]
    set y [snap $y]
    paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    return [list [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]]
}

proc lay::via3 {x y} {
    set x [snap $x]
    set y [snap $y]
    paint via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    paint metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return [list [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
}

# Crossings of shielded wires
# A shielded net's tracks run across (horizontal) and its stubs and spine
# along (vertical). A wire of another net that crosses one of them couples
# to it, so routes are chosen to cross as few as they can.
proc lay::crossings {net wires} {
    variable quiet_wires
    set count 0
    set owner [net_of $net]
    foreach entry $quiet_wires {
        lassign $entry other direction other_box
        if {[net_of $other] eq $owner} continue
        foreach wire $wires {
            lassign $wire wire_direction box
            if {$wire_direction ne $direction && [touches $box $other_box]} {incr count}
        }
    }
    return $count
}

# Channels

# Channel with its upper edge returned
proc lay::channel {name y0 tracks} {
    variable channels
    variable added
    variable track_pitch
    if {[dict exists $added $name]} {incr tracks [dict get $added $name]}
    set y1 [expr {$y0 + $tracks * $track_pitch}]
    dict set channels $name [dict create y0 $y0 y1 $y1]
    return $y1
}

# Nearest channel on a pin's side
proc lay::channel_for {y face} {
    variable channels
    set best ""
    dict for {name record} $channels {
        set y0 [dict get $record y0]
        set y1 [dict get $record y1]
        if {$face eq "up" && $y0 > $y} {
            if {$best eq "" || $y0 < $distance} {set best $name; set distance $y0}
        } elseif {$face eq "down" && $y1 < $y} {
            if {$best eq "" || $y1 > $distance} {set best $name; set distance $y1}
        }
    }
    if {$best eq ""} {error "lay: no channel $face of y = $y"}
    return $best
}

# MOS devices

# Sizes are given as in the schematic, {W L nf m} with W the total width of
# the fingers; the generator wants the width of one finger. Copies for m > 1
# are placed side by side, each a device of its own.
proc lay::mos_shape {type sizes face {gate_offset 0.48}} {
    set nf [expr {[dict exists $sizes nf] ? [dict get $sizes nf] : 1}]
    set w [finger_width $sizes]
    set l [dict get $sizes L]

    # The generator alternates gate contacts top and bottom below this length.
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set top_contact [expr {$alternate || $face eq "up"}]
    set bottom_contact [expr {$alternate || $face eq "down"}]
    set cell [generate sky130_fd_pr__$type [list w $w l $l nf $nf m 1 guard 0 \
                                              topc $top_contact botc $bottom_contact]]
    set geometry [geometry $cell]

    # Strips and gate pads
    set metal [merge [rects $geometry {metal1 viali}]]
    set diffusion_contacts [rects $geometry {ndiffc pdiffc}]
    set poly_contacts [rects $geometry {polycont}]
    set strips [list]
    set pads [list]
    foreach group $metal {
        foreach contact $diffusion_contacts {
            if {[touches $group $contact 0.001]} {lappend strips $group; break}
        }
        foreach contact $poly_contacts {
            if {[touches $group $contact 0.001]} {lappend pads $group; break}
        }
    }
    set strips [lsort -real -index 0 $strips]
    set strip_top [lindex [lindex $strips 0] 3]
    set near [list]
    set far [list]
    foreach pad $pads {
        set above [expr {[lindex $pad 1] > $strip_top - 1e-6}]
        if {$above == ($face eq "up")} {lappend near $pad} else {lappend far $pad}
    }

    # Gate bars and strap
    set access_x [expr {[lindex [center [lindex $strips end]] 0] + $gate_offset}]
    set additions [list]
    set bars [list]
    foreach group [list $near $far] {
        if {[llength $group] == 0} continue
        set bar ""
        foreach pad $group {set bar [union_box $bar $pad]}
        lassign $bar bx0 by0 bx1 by1
        lappend bars [list $bx0 $by0 [expr {$access_x + 0.13}] $by1]
    }
    foreach bar $bars {lappend additions [list metal1 $bar]}
    if {[llength $bars] == 2} {
        set low [expr {min([lindex $bars 0 1], [lindex $bars 1 1])}]
        set high [expr {max([lindex $bars 0 3], [lindex $bars 1 3])}]
        lappend additions [list metal1 [list [expr {$access_x - 0.13}] $low [expr {$access_x + 0.13}] $high]]
    }
    set gate_y [lindex [center [lindex $bars 0]] 1]
    set vias [list [list g $access_x $gate_y]]

    # Strip vias at the end that faces the channel
    set index 0
    foreach strip $strips {
        lassign $strip sx0 sy0 sx1 sy1
        set sx [expr {($sx0 + $sx1) / 2.0}]
        set sy [expr {$face eq "up" ? $sy1 - 0.18 : $sy0 + 0.18}]
        lappend vias [list [expr {$index % 2 ? "d" : "s"}] $sx $sy]
        incr index
    }

    # Footprint
    set footprint [extent $geometry]
    foreach addition $additions {set footprint [union_box $footprint [lindex $addition 1]]}
    foreach via $vias {
        lassign $via pin vx vy
        set footprint [union_box $footprint [list [expr {$vx - 0.18}] [expr {$vy - 0.18}] \
                                                 [expr {$vx + 0.18}] [expr {$vy + 0.18}]]]
    }
    return [dict create cell $cell additions $additions vias $vias footprint $footprint]
}

proc lay::mos_height {type sizes face} {
    lassign [dict get [mos_shape $type $sizes $face] footprint] fx0 fy0 fx1 fy1
    return [expr {$fy1 - $fy0}]
}

proc lay::mos {name type sizes x y face} {
    variable devices
    variable device_gap
    set m [expr {[dict exists $sizes m] ? [dict get $sizes m] : 1}]
    # The gate stub of a listed device keeps 0.74 um from the last strip's
    # stub instead of 0.22 um, for switches whose gate must not couple to
    # the node they drive.
    variable spaced_gates
    set shape [mos_shape $type $sizes $face [expr {$name in $spaced_gates ? 1.0 : 0.48}]]
    dict with shape {}
    lassign $footprint fx0 fy0 fx1 fy1
    set pitch [expr {$fx1 - $fx0 + $device_gap}]

    # Copies
    for {set copy 0} {$copy < $m} {incr copy} {
        set dx [snap [expr {$x + $copy * $pitch - $fx0}]]
        set dy [snap [expr {$y - $fy0}]]
        set instance [expr {$m > 1 ? "${name}_$copy" : $name}]
        place $cell $instance 0 $dx $dy
        foreach addition $additions {
            lassign $addition layer box
            paint $layer {*}[move_box $box 0 $dx $dy]
        }
        foreach via $vias {
            lassign $via pin vx vy
            set vx [expr {$vx + $dx}]
            set vy [expr {$vy + $dy}]
            claim metal2 $name.$pin [via1 $vx $vy]
            add_pin $name $pin [list $vx $vy metal2 $face]
        }
    }
    set box [list $x $y [expr {$x + $m * $pitch - $device_gap}] [expr {$y + $fy1 - $fy0}]]
    dict set devices $name [dict create kind mos type $type cell $cell box $box \
        well [expr {[string match pfet* $type] ? "nwell" : "psub"}]]
    return $box
}

proc lay::top_of {names} {
    variable devices
    return [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $devices $name box] 3}]]
}

proc lay::bottom_of {names} {
    variable devices
    return [tcl::mathfunc::min {*}[lmap name $names {lindex [dict get $devices $name box] 1}]]
}

# Poly resistor

# The resistor is turned on its side so that both end contacts can drop to
# one channel. Its body sits on the substrate, so it must lie inside a
# substrate tap ring.
proc lay::resistor {name type sizes x y face} {
    variable devices
    set parameters [list l [dict get $sizes L] guard 0]
    if {[dict exists $sizes W]} {
        set width [dict get $sizes W]
        lappend parameters w $width

        # The kit's generators name the precision resistors after their width.
        if {$type in {res_high_po res_xhigh_po}} {
            append type _[string map {. p} [format %.2f $width]]
        }
    }
    set cell [generate sky130_fd_pr__$type $parameters]
    set geometry [geometry $cell]
    set footprint [move_box [extent $geometry] 90 0 0]
    lassign $footprint fx0 fy0 fx1 fy1
    set dx [snap [expr {$x - $fx0}]]
    set dy [snap [expr {$y - $fy0}]]
    place $cell $name 90 $dx $dy
    set ends [lsort -real -index 0 [lmap group [merge [rects $geometry {metal1 viali}]] {
        move_box $group 90 $dx $dy
    }]]
    foreach end $ends pin {r0 r1} {
        lassign [center $end] ex ey
        claim metal2 $name.$pin [via1 $ex $ey horizontal]
        add_pin $name $pin [list $ex $ey metal2 $face]
    }
    set box [list $x $y [expr {$x + $fx1 - $fx0}] [expr {$y + $fy1 - $fy0}]]
    dict set devices $name [dict create kind resistor type $type cell $cell box $box well psub]
    return $box
}

# MIM capacitors

proc lay::mim_cell {sizes} {
    return [generate sky130_fd_pr__cap_mim_m3_1 [list w [dict get $sizes W] l [dict get $sizes L]]]
}

# One MIM unit at (dx, dy). The bottom plate's contact strip is on the
# right, or on the left when the unit is mirrored (orient h). The top plate
# is reached at its centre, or near its left or right end (pin).
proc lay::mim_unit {name cell dx dy face net_top net_bottom {dummy 0} {orient 0} {pin center}} {
    variable mim_keepout
    set geometry [geometry $cell]
    set plates [lmap group [merge [rects $geometry {metal4 via3 mimcapcontact}]] {move_box $group $orient $dx $dy}]
    set plates [lsort -real -index 0 $plates]
    lassign $plates top strip
    if {$orient eq "h"} {lassign $plates strip top}
    set bottom [move_box [lindex [merge [rects $geometry {metal3 via3}]] 0] $orient $dx $dy]
    place $cell $name $orient $dx $dy

    claim metal3 $net_bottom $bottom $mim_keepout
    if {$dummy} {
        set left [expr {min([lindex $top 2], [lindex $strip 2])}]
        set right [expr {max([lindex $top 0], [lindex $strip 0])}]
        set bridge [list [expr {$left - 0.2}] [lindex $top 1] [expr {$right + 0.2}] [lindex $top 3]]
        paint metal4 {*}$bridge
        set net_top $net_bottom
        claim metal4 $net_bottom [union_box $top $strip]
    } else {
        claim metal4 $net_top $top $mim_keepout
        claim metal4 $net_bottom $strip
    }
    set points [list]
    lassign $face top_face bottom_face
    if {$bottom_face eq ""} {set bottom_face $top_face}
    foreach plate [list $top $strip] side [list $top_face $bottom_face] end [list $pin center] {
        lassign $plate px0 py0 px1 py1
        set px [dict get [dict create center [expr {($px0 + $px1) / 2.0}] \
                              left [expr {$px0 + 0.5}] right [expr {$px1 - 0.5}]] $end]
        set py [expr {$side eq "up" ? $py1 - 0.2 : $py0 + 0.2}]
        lappend points [list [snap $px] [snap $py] metal4 $side]
    }
    return $points
}

proc lay::mim_size {sizes} {
    lassign [extent [geometry [mim_cell $sizes]]] fx0 fy0 fx1 fy1
    return [list [expr {$fx1 - $fx0}] [expr {$fy1 - $fy0}]]
}

# Single MIM capacitor. A face of two sides, such as {up down}, drops the
# top plate to the channel above and the bottom plate to the one below.
proc lay::mim {name sizes x y face {orient 0} {pin center}} {
    variable pins
    variable aliases
    set box [mim_array $name $sizes [list [list C]] $x $y [list $face] $orient $pin]
    foreach plate {top bottom} {
        dict set pins $name.$plate [dict get $pins $name.C.$plate]
        dict unset pins $name.C.$plate
        dict set aliases $name.C.$plate $name.$plate
    }
    return $box
}

# Rows are listed bottom first, each a list of unit labels; the label D is a
# dummy, whose plates are shorted and reached at NAME.D. Other units are
# reached at NAME.LABEL.top and NAME.LABEL.bottom. Each row drops its pins
# to a channel on its own side, so an array has at most two rows, usually
# facing down and up.
proc lay::mim_array {name sizes rows x y faces {orient 0} {pin center}} {
    variable devices
    variable mim_gap
    if {[llength $rows] > 2} {error "lay: $name has more than two rows"}
    set cell [mim_cell $sizes]
    set footprint [move_box [extent [geometry $cell]] $orient 0 0]
    lassign $footprint fx0 fy0 fx1 fy1
    set pitch_x [expr {$fx1 - $fx0 + $mim_gap}]
    set pitch_y [expr {$fy1 - $fy0 + $mim_gap}]
    set box ""
    set row_index 0
    foreach row $rows face $faces {
        set column 0
        foreach label $row {
            set dx [snap [expr {$x + $column * $pitch_x - $fx0}]]
            set dy [snap [expr {$y + $row_index * $pitch_y - $fy0}]]
            set unit ${name}_${row_index}_$column
            if {$label eq "D"} {
                set points [mim_unit $unit $cell $dx $dy $face $name.D $name.D 1 $orient $pin]
                add_pin $name D [lindex $points 1]
            } else {
                set points [mim_unit $unit $cell $dx $dy $face $name.$label.top $name.$label.bottom 0 $orient $pin]
                add_pin $name $label.top [lindex $points 0]
                add_pin $name $label.bottom [lindex $points 1]
            }
            set box [union_box $box [move_box $footprint 0 $dx $dy]]
            incr column
        }
        incr row_index
    }
    dict set devices $name [dict create kind mim cell $cell box $box]
    return $box
}

# Tap rings

# The box is the centre line of the ring. Devices placed before the ring and
# wholly inside it take the ring as their bulk, so NAME.b of such a device
# resolves to the ring's tap, a via on the side that faces the channel.
proc lay::ring {name kind x0 y0 x1 y1 face} {
    variable devices
    variable rings
    variable ring_gap
    foreach {other box} $rings {
        if {[touches $box [list $x0 $y0 $x1 $y1] $ring_gap]} {
            error "lay: ring $name comes within $ring_gap um of ring $other"
        }
    }
    dict set rings $name [list $x0 $y0 $x1 $y1]
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    if {$kind eq "nwell"} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    set ty [expr {$face eq "up" ? $y1 : $y0}]
    set tx [expr {$x0 + 0.5}]
    paint mcon [expr {$tx - 0.085}] [expr {$ty - 0.085}] [expr {$tx + 0.085}] [expr {$ty + 0.085}]
    paint metal1 [expr {$tx - 0.18}] [expr {$ty - 0.18}] [expr {$tx + 0.18}] [expr {$ty + 0.18}]
    claim metal2 $name.tap [via1 $tx $ty]
    add_pin $name tap [list $tx $ty metal2 $face]
    set inner [list $x0 $y0 $x1 $y1]
    dict for {device record} $devices {
        if {[inside [dict get $record box] $inner]} {
            dict set devices $device ring $name
        }
    }
}

proc lay::ptap_ring {name x0 y0 x1 y1 face} {
    ring $name psub $x0 $y0 $x1 $y1 $face
}

proc lay::ntap_ring {name x0 y0 x1 y1 face} {
    ring $name nwell $x0 $y0 $x1 $y1 $face
}

# Routing

proc lay::resolve {reference} {
    variable pins
    variable devices
    if {[dict exists $pins $reference]} {return [dict get $pins $reference]}
    if {[regexp {^(.+)\.b$} $reference -> device] && [dict exists $devices $device]} {
        if {![dict exists $devices $device ring]} {error "lay: $device lies in no tap ring"}
        return [dict get $pins [dict get $devices $device ring].tap]
    }
    error "lay: no pin $reference"
}

# Shapes near a y span
proc lay::pool {low high} {
    variable shapes
    set result [dict create]
    dict for {layer list} $shapes {
        dict set result $layer [list]
        foreach shape $list {
            lassign [lindex $shape 1] x0 y0 x1 y1
            if {$y1 < $low - 2.0 || $y0 > $high + 2.0} continue
            dict lappend result $layer $shape
        }
    }
    return $result
}

# Shapes of one track
proc lay::track_shapes {points spine ty} {
    variable stub_width
    variable track_width
    set result [list]
    set xs [list]
    foreach point $points {
        lassign $point px py layer face
        set half [expr {[dict get $stub_width $layer] / 2.0}]
        set reach [expr {$ty > $py ? 0.2 : -0.2}]
        set stub [list [expr {$px - $half}] [expr {min($py, $ty + $reach)}] \
                      [expr {$px + $half}] [expr {max($py, $ty + $reach)}]]
        lappend result [list $layer $stub]
        if {$layer eq "metal2"} {
            lappend result [list metal2 [list [expr {$px - 0.14}] [expr {$ty - 0.19}] \
                                            [expr {$px + 0.14}] [expr {$ty + 0.19}]]]
        } else {
            lappend result [list metal4 [list [expr {$px - 0.2}] [expr {$ty - 0.2}] \
                                            [expr {$px + 0.2}] [expr {$ty + 0.2}]]]
        }
        lappend xs $px
    }
    if {$spine ne ""} {
        lappend result [list metal4 [list [expr {$spine - 0.2}] [expr {$ty - 0.2}] \
                                        [expr {$spine + 0.2}] [expr {$ty + 0.2}]]]
        lappend xs $spine
    }

    # A track with a single via is stretched to meet the metal3 area rule.
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $low + 1.0)}]
    set half [expr {$track_width / 2.0}]
    lappend result [list metal3 [list $low [expr {$ty - $half}] $high [expr {$ty + $half}]]]
    return $result
}

# Nearest free track among those that cross the fewest shielded wires. The
# spine leaves the channel at its lower edge, its upper edge or both (exits).
proc lay::track {channel net points spine {exits {}}} {
    variable channels
    variable track_pitch
    set y0 [dict get $channels $channel y0]
    set y1 [dict get $channels $channel y1]
    set candidates [list]
    for {set y [expr {$y0 + $track_pitch / 2.0}]} {$y + $track_pitch / 2.0 <= $y1 + 1e-6} \
        {set y [expr {$y + $track_pitch}]} {
        set ty [snap $y]
        set cost 0.0
        foreach point $points {set cost [expr {$cost + abs([lindex $point 1] - $y)}]}
        set shapes [track_shapes $points $spine $ty]
        set wires [list [list across [lindex $shapes end 1]]]
        for {set index 0} {$index < 2 * [llength $points]} {incr index 2} {
            lappend wires [list along [lindex $shapes $index 1]]
        }
        foreach exit $exits {
            set edge [expr {$exit eq "up" ? $y1 : $y0}]
            lappend wires [list along [list [expr {$spine - 0.2}] [expr {min($ty, $edge)}] \
                                           [expr {$spine + 0.2}] [expr {max($ty, $edge)}]]]
        }
        lappend candidates [list $ty [expr {[crossings $net $wires] * 1000.0 + $cost}]]
    }
    set low $y0
    set high $y1
    foreach point $points {
        set low [expr {min($low, [lindex $point 1])}]
        set high [expr {max($high, [lindex $point 1])}]
    }
    set pool [pool $low $high]
    foreach candidate [lsort -real -index 1 $candidates] {
        set ty [lindex $candidate 0]
        set free 1
        foreach shape [track_shapes $points $spine $ty] {
            lassign $shape layer box
            if {[llength [clash $layer $net $box 0 $pool]] > 0} {set free 0; break}
        }
        if {$free} {return $ty}
    }
    error "lay: channel $channel has no free track for net $net"
}

# A net that reaches more than one channel joins its tracks with a metal4
# spine, at the free column that lengthens its tracks least, and among those
# the one nearest the middle of its pins. Columns where a MIM pin of another
# net will drop its metal4 stub stay free. Every shielded wire of another
# net that the spine or the stretch of a track out to it would cross counts
# as 1 mm of track. A column given by a pin (anchor) is tried first.
proc lay::spine {net groups {anchor ""}} {
    variable channels
    variable pins
    variable stub_width
    variable spine_width
    variable spacing
    variable clear
    variable quiet_wires
    set low ""
    set high ""
    set points [list]
    set spans [list]
    dict for {channel group} $groups {
        set y0 [dict get $channels $channel y0]
        set y1 [dict get $channels $channel y1]
        if {$low eq "" || $y0 < $low} {set low $y0}
        if {$high eq "" || $y1 > $high} {set high $y1}
        set xs [lmap point $group {lindex $point 0}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y0 $y1]
        lappend points {*}$group
    }

    # Shielded wires in reach: tracks between the outer channels, which the
    # spine crosses wherever its tracks lie, and stubs and spines in the
    # channels, which a track stretched past them crosses
    set inner_low [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 3}]]
    set inner_high [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 2}]]
    set across [list]
    set along [list]
    set beside [list]
    foreach entry $quiet_wires {
        lassign $entry other direction box
        if {[net_of $other] eq [net_of $net]} continue
        lassign $box bx0 by0 bx1 by1
        if {$direction eq "across"} {
            if {$by1 > $inner_low && $by0 < $inner_high} {lappend across [list $bx0 $bx1]}
        } else {
            if {$by1 > $low && $by0 < $high} {lappend beside [expr {($bx0 + $bx1) / 2.0}]}
            foreach span $spans {
                if {$by1 > [lindex $span 2] && $by0 < [lindex $span 3]} {
                    lappend along [list [expr {($bx0 + $bx1) / 2.0}] {*}[lrange $span 0 1]]
                }
            }
        }
    }
    set reserved [list]
    dict for {reference list} $pins {
        foreach point $list {
            lassign $point px py layer face
            if {$layer ne "metal4" || $point in $points} continue
            set y [dict get $channels [channel_for $py $face] y0]
            if {$y >= $low - 1e-6 && $y <= $high + 1e-6} {lappend reserved $px}
        }
    }
    set xs [lmap point $points {lindex $point 0}]
    set middle [expr {[expr [join $xs +]] / double([llength $xs])}]

    # Columns by added track length
    set candidates [list]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 60.0}]
    set steps [expr {int(([tcl::mathfunc::max {*}$xs] + 60.0 - $left) / 0.05)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set x [snap [expr {$left + $step * 0.05}]]
        set cost 0.0
        foreach span $spans {
            lassign $span x0 x1
            set cost [expr {$cost + max(0.0, $x0 - $x, $x - $x1)}]
        }
        foreach wire $across {
            lassign $wire x0 x1
            if {$x + 0.2 > $x0 && $x - 0.2 < $x1} {set cost [expr {$cost + 1000.0}]}
        }
        foreach wire $along {
            lassign $wire wx x0 x1
            if {($wx < $x0 && $wx > $x) || ($wx > $x1 && $wx < $x)} {set cost [expr {$cost + 1000.0}]}
        }
        foreach wx $beside {
            if {abs($wx - $x) < 1.9} {set cost [expr {$cost + 1000.0}]}
        }
        lappend candidates [list $x [expr {round($cost * 20)}] [expr {abs($x - $middle)}]]
    }
    set candidates [lsort -integer -index 1 [lsort -real -index 2 $candidates]]
    if {$anchor ne ""} {
        set candidates [linsert $candidates 0 [list [snap [lindex [resolve $anchor] 0 0]] 0 0]]
    }

    set half [expr {$spine_width / 2.0}]
    set clearance [expr {$half + [dict get $spacing metal4] + 0.2}]
    set blocked [list]
    foreach span $clear {
        lassign $span x0 x1 nets
        if {[net_of $net] ni [lmap name $nets {net_of $name}]} {
            lappend blocked [list [expr {$x0 - $half}] [expr {$x1 + $half}]]
        }
    }
    set pool [pool $low $high]
    foreach candidate $candidates {
        set x [lindex $candidate 0]
        set inside 0
        foreach span $blocked {
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} {set inside 1; break}
        }
        if {$inside} continue
        set box [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
        if {[llength [clash metal4 $net $box 0 $pool]] > 0} continue
        if {[llength [notch metal4 $net $box $pool]] > 0} continue
        set free 1
        foreach px $reserved {
            if {abs($px - $x) < $clearance} {set free 0; break}
        }

        # The net's own metal4 stubs either meet the spine or keep the spacing
        foreach point $points {
            lassign $point px py layer
            set apart [expr {abs($px - $x) - $half - [dict get $stub_width metal4] / 2.0}]
            if {$layer eq "metal4" && $apart > 1e-6 && $apart < [dict get $spacing metal4] - 1e-6} {
                set free 0
                break
            }
        }
        if {$free} {return $x}
    }
    error "lay: no column for the spine of net $net"
}

# Columns from x0 to x1 that only the spines of the listed nets may use
proc lay::keep_clear {x0 x1 nets} {
    variable clear
    lappend clear [list $x0 $x1 $nets]
}

# Stubs, tracks and spine of one net. A quiet net (quiet 1) keeps the
# tracks beside its own free; a shielded one (quiet 2) also keeps later
# spines 1.5 um from its stubs and spine, and later nets cross its wires
# only where they cannot go round.
proc lay::route {net references {quiet 0} {anchor ""}} {
    variable devices
    variable aliases
    variable routed
    variable shapes
    variable channels
    variable spine_width
    variable quiet_wires
    if {[dict exists $routed $net]} {error "lay: net $net is routed twice"}

    # Access points by channel
    set points [list]
    foreach reference $references {
        dict set aliases $reference $net
        if {[regexp {^(.+)\.b$} $reference -> device] && [dict exists $devices $device ring]} {
            dict set aliases [dict get $devices $device ring].tap $net
        }
        foreach point [resolve $reference] {
            if {$point ni $points} {lappend points $point}
        }
    }
    set groups [dict create]
    foreach point $points {
        lassign $point px py layer face
        dict lappend groups [channel_for $py $face] $point
    }
    set spine ""
    if {[dict size $groups] > 1} {
        set spine [spine $net $groups $anchor]
    }

    # Tracks
    set segments [list]
    set ys [list]
    set wires [list]
    dict for {channel group} $groups {
        set exits [list]
        dict for {other unused} $groups {
            if {[dict get $channels $other y0] >= [dict get $channels $channel y1] - 1e-6} {lappend exits up}
            if {[dict get $channels $other y1] <= [dict get $channels $channel y0] + 1e-6} {lappend exits down}
        }
        set ty [track $channel $net $group $spine [lsort -unique $exits]]
        set index 0
        foreach shape [track_shapes $group $spine $ty] {
            lassign $shape layer box
            paint $layer {*}$box
            claim $layer $net $box
            if {$index < 2 * [llength $group] && $index % 2 == 0} {lappend wires [list $net along $box]}
            incr index
        }
        lappend wires [list $net across $box]
        set near ""
        foreach point $group {
            lassign $point px py layer face
            if {$layer eq "metal2"} {via2 $px $ty} else {via3 $px $ty}
            if {$spine ne "" && $layer ne "metal2" && abs($px - $spine) < 0.45} {set near $px}
        }
        if {$spine ne "" && $near eq ""} {
            via3 $spine $ty
        } elseif {$spine ne ""} {
            # a pin's via3 this close to the spine's would break via3 spacing: the spine lands on
            # the pin's via through one metal4 pad over both
            set box [list [expr {min($near, $spine) - 0.2}] [expr {$ty - 0.2}] \
                         [expr {max($near, $spine) + 0.2}] [expr {$ty + 0.2}]]
            paint metal4 {*}$box
            claim metal4 $net $box
        }
        lappend segments [lindex [track_shapes $group $spine $ty] end 1]
        lappend ys $ty

        if {$quiet} {
            dict lappend shapes metal3 [list $net [lindex $segments end] 0.5]
        }
    }

    # Spine
    if {$spine ne ""} {
        set half [expr {$spine_width / 2.0}]
        set box [list [expr {$spine - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
                     [expr {$spine + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
        paint metal4 {*}$box
        claim metal4 $net $box
        lappend wires [list $net along $box]
    }
    if {$quiet > 1} {lappend quiet_wires {*}$wires}
    dict set routed $net $segments
}

# Labels and ports

# Label on the left end of the first track
# Under a layout fault signoff keeps only the net names labelled in the top
# cell, so inner nets that benches probe need a label too.
proc lay::label {net} {
    variable routed
    lassign [lindex [dict get $routed $net] 0] x0 y0 x1 y1
    box values [i $x0] [i $y0] [i [expr {$x0 + 0.4}]] [i $y1]
    magic::label $net c metal3
}

proc lay::port {net index} {
    label $net
    magic::port make $index
    box values 0i 0i 0i 0i
}
