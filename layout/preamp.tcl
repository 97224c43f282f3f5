# ==============================================================================
# preamp.tcl  Preamp layout from a device table and channels
# ==============================================================================
# Run from the project root with the kit's magicrc; writes build/layout/preamp.gds.
# The kit's generators draw every device. Rows of devices stack upwards with a
# channel of Metal3 tracks between each pair: sources, drains and wells drop
# in Metal2 to the channel below their row, gates rise in Metal2 to the channel
# above. Metal4 trunks at the left edge join a net's tracks. The MIM
# capacitors lie over the lower rows and drop in Metal4 to the lowest channel.

# ------------------------------------------------------------------------------
# Devices, as in build/netlist/preamp.spice
# ------------------------------------------------------------------------------

# name  type  drain gate source bulk  w(um) l(um)
set mos_table {
    M1  pmos pin_source        ibias        vdd               vdd           64   16
    M2  pmos ibias             cascode_p    pin_source        vdd           16    1
    M3  pmos bias_n_source     ibias        vdd               vdd           16    8
    M4  pmos bias_n            cascode_p    bias_n_source     vdd            8    1
    M5  pmos bias_n            ibias        vdd               vdd            0.3 40
    M6  nmos bias_n            bias_n       vss               vss            3   36
    M7  pmos cascode_n_source  ibias        vdd               vdd            8    8
    M8  pmos cascode_n         cascode_p    cascode_n_source  vdd            4    1
    M9  nmos cascode_n         cascode_n    vss               vss            0.5 45
    M10 pmos cascode_p         cascode_p    vdd               vdd            1    6
    M11 nmos cascode_p         cascode_n    cascode_p_sink    vss            3.75 3
    M12 nmos cascode_p_sink    bias_n       vss               vss            1.5 36
    M13 pmos cascode_load      cascode_load vdd               vdd            1   28
    M14 nmos cascode_load      cascode_n    cascode_load_sink vss            3.75 3
    M15 nmos cascode_load_sink bias_n       vss               vss            1.5 36
    M16 pmos tail_source       ibias        vdd               vdd          320    8
    M17 pmos tail              cascode_p    tail_source       vdd          160    1
    M18 pmos fold_left         in           tail              tail         500    3.6
    M19 pmos fold_right        inn          tail              tail         500    3.6
    M20 pmos inject_tail       ibias        vdd               vdd          220    8
    M22 pmos fold_left         vlp          inject_left       inject_left  360    0.5
    M23 pmos fold_right        vlp_reference inject_right     inject_right 360    0.5
    M24 nmos fold_left         bias_n       vss               vss           64.2 36
    M25 nmos fold_right        bias_n       vss               vss           64.2 36
    M26 nmos gate_load         cascode_n    fold_left         vss           30    3
    M27 nmos vo1               boost_gate   fold_right        vss           30    3
    M28 pmos load_left         gate_load    vdd               vdd           30   20
    M29 pmos load_right        gate_load    vdd               vdd           30   20
    M30 pmos gate_load         cascode_load load_left         vdd            8    1
    M31 pmos vo1               cascode_load load_right        vdd            8    1
    M32 nmos boost_gate        fold_right   vss               vss            4   36
    M33 pmos boost_source      ibias        vdd               vdd            8    8
    M34 pmos boost_gate        cascode_p    boost_source      vdd            4    1
    M35 nmos lfp_bottom        lfp          vss               vss            2    0.13
    M36 pmos degeneration_left lfp          inject_tail       vdd           15    0.5
    M37 pmos degeneration_right lfp         inject_tail       vdd           15    0.5
    M38 pmos startup           vss          vdd               vdd            0.15 40
    M39 nmos startup           bias_n       vss               vss            4    1
    M40 nmos cascode_p         startup      vss               vss            1    0.5
    M41 nmos vdd               startup      bias_n            vss            1    0.5
}

# rhigh: name  end_a end_b  w(um)  l(um)  pieces in series (odd)
set res_table {
    R1 inn               vref               1    1.65   1
    R2 out               inn                1  282     25
    R3 degeneration_left  inject_left       4   56.22    3
    R4 degeneration_right inject_right      4   56.22    3
    R5 inject_tail       degeneration_left  1  204.71   11
    R6 inject_tail       degeneration_right 1  204.71   11
}

# cap_cmim: name  top bottom  side(um)  cap row
set cap_table {
    C1 vo1        vss        40.5 0
    C2 vo1        vss        40.5 0
    C3 vo1        vss        40.5 0
    C4 vo1        vss        40.5 0
    C9 boost_gate vss        20   0
    C5 vo1        lfp_bottom 54   1
    C6 vo1        lfp_bottom 54   1
    C7 vo1        lfp_bottom 54   1
    C8 vo1        lfp_bottom 54   1
}

set ports {vdd vss in vref out vo1 vlp vlp_reference lfp ibias}

foreach {name type drain gate source bulk w l} $mos_table {
    set mos($name) [list $type $drain $gate $source $bulk $w $l]
    set drawn($name) 0
}

# ------------------------------------------------------------------------------
# Rows, from the bottom
# ------------------------------------------------------------------------------
# A segment is one generator call: strip finger strip finger ... strip, where
# a finger names its device, or "dummy" for one tied off to the strips beside.

proc fingers {name count} {
    lassign $::mos($name) type drain gate source
    set strips [list $source]
    for {set n 0} {$n < $count} {incr n} {
        lappend strips $name [expr {$n % 2 ? $source : $drain}]
    }
    return $strips
}

# Two-finger units around their drains, on one shared source.
proc chain {source names} {
    set strips [list $source]
    foreach name $names { lappend strips $name [lindex $::mos($name) 1] $name $source }
    return $strips
}

proc dummies {strips} {
    return [list [lindex $strips 0] dummy {*}$strips dummy [lindex $strips end]]
}

# Fold sinks M24 and M25 in common centroid: rows ABA, BAB, BAB, ABA.
set sinks_aba [dummies [chain vss {M24 M25 M24}]]
set sinks_bab [dummies [chain vss {M25 M24 M25}]]
# Input pair in common centroid: units ABBA, the second row crossed.
set pair_p [dummies [chain tail [concat {*}[lrepeat 5 {M18 M19 M19 M18}]]]]
set pair_q [dummies [chain tail [concat {*}[lrepeat 5 {M19 M18 M18 M19}]]]]

set rows {}
lappend rows [list $sinks_aba] [list $sinks_bab] [list $sinks_bab] [list $sinks_aba]
# NMOS cascodes, bias, lfp switch, start-up
lappend rows [list [fingers M26 6] [fingers M27 6] [fingers M11 1] [fingers M14 1] \
    {cascode_p_sink M12 vss M15 cascode_load_sink} [fingers M6 1] [fingers M9 1] \
    [fingers M32 1] [fingers M35 1] [fingers M39 1] [fingers M40 1] [fingers M41 1]]
# PMOS cascodes, bias, degeneration switches
lappend rows [list [fingers M17 16] [fingers M2 2] [fingers M4 1] \
    [fingers M8 1] [fingers M34 1] [fingers M30 1] [fingers M31 1] [fingers M10 1] \
    [fingers M13 1] [fingers M5 1] [fingers M36 2] [fingers M37 2] [fingers M38 1]]
# Loads, interdigitated ABBA, and the bias reference
lappend rows [list [chain vdd {M28 M29 M29 M28}] [fingers M1 4]]
# Mirror sources
lappend rows [list [fingers M20 22]]
lappend rows [list [fingers M16 32] {cascode_n_source M7 vdd M3 bias_n_source M3 vdd M33 boost_source}]
# Input pair, injection pair crossed beside it
lappend rows [list $pair_p [fingers M22 18] [fingers M23 18]]
lappend rows [list $pair_q [fingers M23 18] [fingers M22 18]]
lappend rows {resistors R2 R5 R6 R3 R4 R1}

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------

set track_pitch 0.6    ;# Metal3 tracks, 0.3 wide
set trunk_pitch 0.6    ;# Metal4 trunks, 0.3 wide
set channel_min 3.0    ;# keeps wells of different nets apart
set same_gap    1.0    ;# between segments of one well net
set well_gap    3.0    ;# between wells of different nets

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

# Onto the 5 nm grid.
proc g {value} { return [expr {round($value * 200.0) / 200.0}] }

proc paint_box {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# Vias go in last, so that no metal painted later covers them.
set vias {}
proc via {layer x y {half 0.1}} {
    lappend ::vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc generate {device args} {
    set key [list $device {*}$args]
    if {![info exists ::made($key)]} {
        set cell [magic::gencell_makecell sg13g2::$device {*}$args]
        load $cell
        select top cell
        set ::bbox($cell) [box values]
        set ::made($key) $cell
    }
    return $::made($key)
}

# The cell's origin goes to (cx, cy).
proc place {cell cx cy} {
    load preamp
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    getcell $cell child 0 0
}

# A Metal2 stub from a point to its net's track, in the channel below its row
# (down) or above it (up).
set stubs {}
proc stub {row side net x y} { lappend ::stubs [list $row $side $net $x $y] }

# ------------------------------------------------------------------------------
# Transistor segments
# ------------------------------------------------------------------------------

proc segment_info {strips} {
    set info {}
    for {set n 1} {$n < [llength $strips]} {incr n 2} {
        set name [lindex $strips $n]
        set left [lindex $strips [expr {$n - 1}]]
        set right [lindex $strips [expr {$n + 1}]]
        if {$name eq "dummy"} {
            if {$left ne $right} { error "dummy between $left and $right" }
            continue
        }
        lassign $::mos($name) type drain gate source bulk w l
        if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
            error "$name lies between $left and $right, not $drain and $source"
        }
        if {$info ne {} && $info ne [list $type $l $bulk]} { error "$name does not fit its segment" }
        set info [list $type $l $bulk]
    }
    return $info
}

# Finger widths: each device's w shared by all its drawn fingers.
foreach row $rows {
    if {[lindex $row 0] eq "resistors"} continue
    foreach strips $row {
        segment_info $strips
        for {set n 1} {$n < [llength $strips]} {incr n 2} {
            set name [lindex $strips $n]
            if {$name ne "dummy"} { incr drawn($name) }
        }
    }
}
foreach name [array names drawn] {
    if {$drawn($name) == 0} { error "$name is not placed" }
    set finger($name) [g [expr {double([lindex $mos($name) 5]) / $drawn($name)}]]
    if {abs($finger($name) * $drawn($name) - [lindex $mos($name) 5]) > 1e-6} {
        error "$name does not split into $drawn($name) fingers on the grid"
    }
}

proc segment_cell {strips} {
    lassign [segment_info $strips] type l bulk
    set widths [lsort -unique [lmap name $strips {
        expr {[info exists ::finger($name)] ? $::finger($name) : [continue]}}]]
    if {[llength $widths] != 1} { error "fingers of $widths um in one segment" }
    set nf [expr {([llength $strips] - 1) / 2}]
    # Short fingers get no Metal2 strips, which would crowd the gate vias. On
    # a finger under 0.3 um the gate contacts come too near the strips' Metal1
    # unless they cover only half the gate.
    set w [lindex $widths 0]
    set strip_vias [expr {$l < 0.5 ? 0 : 100}]
    return [generate sg13_lv_$type w $w l $l nf $nf guard 1 topc 1 botc 1 conn_gates 0 \
        polycov [expr {$w < 0.3 ? 50 : 100}] viasrc $strip_vias viadrn $strip_vias viagate 0 full_metal 1]
}

# Strips drop, gates rise from their upper contacts; the guard ring drops from
# its lower left corner.
proc draw_segment {row strips cell x0 y0} {
    lassign [segment_info $strips] type l bulk
    lassign $::bbox($cell) x1 y1 x2 y2
    set cx [expr {$x0 - $x1}]
    set cy [expr {$y0 - $y1}]
    place $cell $cx $cy
    set nf [expr {([llength $strips] - 1) / 2}]
    set pitch [expr {$l + 0.38}]
    set w [lindex [lmap name $strips {expr {[info exists ::finger($name)] ? $::finger($name) : [continue]}}] 0]
    for {set n 0} {$n <= $nf} {incr n} {
        set sx [expr {$cx + ($n - $nf / 2.0) * $pitch}]
        set net [lindex $strips [expr {2 * $n}]]
        if {$l < 0.5} {
            set vy [expr {$cy - $w / 2.0 + 0.25}]
            via via1 $sx $vy
            stub $row down $net $sx [expr {$vy + 0.15}]
        } else {
            stub $row down $net $sx $cy
        }
        # A 0.3 um strip is under the Metal1 area: it grows away from the gate.
        if {$w < 0.4} {
            set side [expr {$n == 0 ? -1 : 1}]
            paint_box m1 [expr {$sx + 0.15 * $side}] [expr {$cy - 0.35}] [expr {$sx - 0.03 * $side}] $cy
        }
    }
    set gy [expr {$cy + $w / 2.0 + 0.22}]
    for {set n 0} {$n < $nf} {incr n} {
        set fx [expr {$cx + ($n + 0.5 - $nf / 2.0) * $pitch}]
        set name [lindex $strips [expr {2 * $n + 1}]]
        set gate [expr {$name eq "dummy" ? [lindex $strips [expr {2 * $n}]] : [lindex $::mos($name) 2]}]
        # Both gate contacts grow to the Metal1 area.
        foreach py [list $gy [expr {2 * $cy - $gy}]] {
            paint_box m1 [expr {$fx - 0.225}] [expr {$py - 0.1075}] [expr {$fx + 0.225}] [expr {$py + 0.1075}]
        }
        via via1 $fx $gy
        stub $row up $gate $fx [expr {$gy - 0.15}]
    }
    # The ring's Metal1 is 0.16 um wide: a pad takes the via.
    set rx [expr {$cx + $x1 + 0.46}]
    set ry [expr {$cy + $y1 + 0.46}]
    paint_box m1 [expr {$rx - 0.15}] [expr {$ry - 0.15}] [expr {$rx + 0.15}] [expr {$ry + 0.15}]
    via via1 $rx $ry
    stub $row down $bulk $rx [expr {$ry + 0.15}]
    return [expr {$x2 - $x1}]
}

# ------------------------------------------------------------------------------
# Resistors: pieces side by side, joined at alternate heads in Metal2
# ------------------------------------------------------------------------------

proc res_cell {name} {
    lassign $::res($name) end_a end_b w l pieces
    return [generate rhigh w $w l [g [expr {double($l) / $pieces}]] bar 0 guard 0 nx $pieces]
}

proc draw_resistor {row name x0 y0} {
    lassign $::res($name) end_a end_b w l pieces
    set piece [g [expr {double($l) / $pieces}]]
    if {abs($piece * $pieces - $l) > 1e-6} { error "$name does not split into $pieces pieces" }
    set cell [res_cell $name]
    lassign $::bbox($cell) x1 y1 x2 y2
    set cx [expr {$x0 - $x1}]
    set cy [expr {$y0 - $y1 + 0.2}]
    place $cell $cx $cy
    set head [expr {$piece / 2.0 + 0.24}]
    # The generator spaces its pieces 0.48 um apart.
    set pitch [expr {$w + 0.48}]
    set first [expr {$cx - ($pieces - 1) / 2.0 * $pitch}]
    for {set n 0} {$n < $pieces - 1} {incr n} {
        set hy [expr {$n % 2 ? $cy - $head : $cy + $head}]
        set a [expr {$first + $n * $pitch}]
        paint_box m2 [expr {$a - 0.43}] [expr {$hy - 0.185}] [expr {$a + $pitch + 0.43}] [expr {$hy + 0.185}]
    }
    stub $row down $end_a $first [expr {$cy - $head}]
    stub $row up $end_b [expr {$first + ($pieces - 1) * $pitch}] [expr {$cy + $head}]
    return [expr {$x2 - $x1}]
}

# ------------------------------------------------------------------------------
# Capacitors: a Metal4 stub from each plate
# ------------------------------------------------------------------------------

set cap_stubs {}   ;# {net x y}: the top of a Metal4 stub to the lowest channel
proc draw_capacitor {name x0 y0} {
    lassign $::cap($name) top bottom side
    set cell [generate cap_cmim w $side l $side]
    lassign $::bbox($cell) x1 y1 x2 y2
    set cx [expr {$x0 - $x1}]
    set cy [expr {$y0 - $y1}]
    place $cell $cx $cy
    set edge $y0
    # Bottom plate: a Metal5 tab down to Metal4.
    set bx [expr {$x0 + 1.5}]
    paint_box m5 [expr {$bx - 0.5}] [expr {$edge - 2.0}] [expr {$bx + 0.5}] [expr {$edge + 0.5}]
    via via4 $bx [expr {$edge - 1.5}]
    lappend ::cap_stubs [list $bottom $bx [expr {$edge - 1.5}]]
    # Top plate: TopMetal1 out over the edge, TopVia1 to a Metal5 island.
    set tx [expr {$x0 + $x2 - $x1 - 4.0}]
    paint_box m6 [expr {$tx - 1.0}] [expr {$edge - 3.2}] [expr {$tx + 1.0}] [expr {$edge + 3.0}]
    paint_box m5 [expr {$tx - 0.5}] [expr {$edge - 4.4}] [expr {$tx + 0.5}] [expr {$edge - 1.5}]
    via via5 $tx [expr {$edge - 2.3}] 0.31
    via via4 $tx [expr {$edge - 3.9}]
    lappend ::cap_stubs [list $top $tx [expr {$edge - 3.9}]]
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ------------------------------------------------------------------------------
# Plan: each row's height and the nets it drops and raises
# ------------------------------------------------------------------------------

foreach {name end_a end_b w l pieces} $res_table { set res($name) [list $end_a $end_b $w $l $pieces] }
foreach {name top bottom side cap_row} $cap_table { set cap($name) [list $top $bottom $side] }

proc row_plan {row} {
    set down {}
    set up {}
    set height 0
    if {[lindex $row 0] eq "resistors"} {
        foreach name [lrange $row 1 end] {
            lappend down [lindex $::res($name) 0]
            lappend up [lindex $::res($name) 1]
            lassign $::bbox([res_cell $name]) x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1 + 0.4)}]
        }
    } else {
        foreach strips $row {
            lassign $::bbox([segment_cell $strips]) x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            lappend down [lindex [segment_info $strips] 2]
            for {set n 0} {$n < [llength $strips]} {incr n 2} { lappend down [lindex $strips $n] }
            for {set n 1} {$n < [llength $strips]} {incr n 2} {
                set name [lindex $strips $n]
                lappend up [expr {$name eq "dummy" ? [lindex $strips [expr {$n - 1}]] : [lindex $::mos($name) 2]}]
            }
        }
    }
    return [list [lsort -unique $down] [lsort -unique $up] $height]
}

# Channel c lies under row c: the raised nets of row c-1, then the dropped
# nets of row c, so that stubs from below and above never meet.
set count [llength $rows]
set y 0.0
for {set c 0} {$c <= $count} {incr c} {
    set lower [expr {$c > 0 ? [lindex [row_plan [lindex $rows [expr {$c - 1}]]] 1] : {}}]
    set upper {}
    if {$c < $count} { lassign [row_plan [lindex $rows $c]] upper up height }
    if {$c == 0} {
        foreach {name top bottom side cap_row} $cap_table { lappend upper $top $bottom }
        set upper [lsort -unique $upper]
    }
    set k 0
    foreach net [concat $lower $upper] {
        set track($c,[expr {$k < [llength $lower] ? "up" : "down"}],$net) [g [expr {$y + 0.8 + $k * $track_pitch}]]
        incr k
    }
    set y [expr {$y + max(1.6 + $k * $track_pitch, $channel_min)}]
    if {$c < $count} {
        lappend row_base [g $y]
        set y [expr {$y + $height}]
    }
}

# Nets, each with a trunk column at the left.
set nets {}
foreach {name type drain gate source bulk w l} $mos_table { lappend nets $drain $gate $source $bulk }
foreach {name end_a end_b w l pieces} $res_table { lappend nets $end_a $end_b }
foreach {name top bottom side cap_row} $cap_table { lappend nets $top $bottom }
set nets [lsort -unique $nets]
set k 0
foreach net $nets { set trunk($net) [g [expr {0.5 + $k * $trunk_pitch}]]; incr k }
set left [g [expr {0.5 + $k * $trunk_pitch + 2.0}]]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load preamp
for {set r 0} {$r < $count} {incr r} {
    set row [lindex $rows $r]
    set y [lindex $row_base $r]
    set x $left
    if {[lindex $row 0] eq "resistors"} {
        foreach name [lrange $row 1 end] {
            set x [expr {$x + [draw_resistor $r $name $x $y] + $well_gap}]
        }
        continue
    }
    set previous {}
    foreach strips $row {
        lassign [segment_info $strips] type l bulk
        if {$previous ne {}} {
            set x [expr {$x + ($previous eq [list $type $bulk] ? $same_gap : $well_gap)}]
        }
        set x [expr {$x + [draw_segment $r $strips [segment_cell $strips] $x $y]}]
        set previous [list $type $bulk]
    }
}

# Capacitors in two rows over the lowest transistor rows.
set y [expr {[lindex $row_base 0] + 5.0}]
foreach line {0 1} {
    set x [expr {$left + 2.0 + 6.0 * $line}]
    set height 0
    foreach {name top bottom side cap_row} $cap_table {
        if {$cap_row != $line} continue
        lassign [draw_capacitor $name $x $y] w h
        set x [expr {$x + $w + 3.0}]
        set height [expr {max($height, $h)}]
    }
    set y [expr {$y + $height + 6.0}]
}

# ------------------------------------------------------------------------------
# Wiring: stubs, tracks, trunks
# ------------------------------------------------------------------------------

set reach {}   ;# {channel side net x}
foreach item $stubs {
    lassign $item r side net x y
    set c [expr {$side eq "down" ? $r : $r + 1}]
    set ty $track($c,$side,$net)
    paint_box m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$side eq "down" ? $ty - 0.15 : $ty + 0.15}]
    via via2 $x $ty
    lappend reach [list $c $side $net $x]
}
set used {}
foreach item $cap_stubs {
    lassign $item net x y
    foreach other $used { if {abs($other - $x) < 0.6} { error "capacitor stubs meet at $x" } }
    lappend used $x
    set ty $track(0,down,$net)
    paint_box m4 [expr {$x - 0.15}] [expr {$y + 0.15}] [expr {$x + 0.15}] [expr {$ty - 0.15}]
    via via3 $x $ty
    lappend reach [list 0 down $net $x]
}

# A net with more than one track gets a trunk.
foreach key [array names track] {
    lassign [split $key ,] c side net
    dict lappend levels $net $track($key)
}
foreach key [lsort [array names track]] {
    lassign [split $key ,] c side net
    set ty $track($key)
    set xs [lmap item $reach {expr {[lrange $item 0 2] eq [list $c $side $net] ? [lindex $item 3] : [continue]}}]
    if {[llength [dict get $levels $net]] > 1} {
        lappend xs $trunk($net)
        via via3 $trunk($net) $ty
    }
    # At least 0.5 um long, for the Metal3 area.
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $lo + 0.5)}]
    paint_box m3 $lo [expr {$ty - 0.15}] $hi [expr {$ty + 0.15}]
    set label_at($net) [list [tcl::mathfunc::min {*}$xs] $ty]
}
dict for {net ys} $levels {
    if {[llength $ys] < 2} continue
    paint_box m4 [expr {$trunk($net) - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$trunk($net) + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

foreach item $vias {
    lassign $item layer x1 y1 x2 y2
    paint_box $layer $x1 $y1 $x2 $y2
}

# Ports, labelled on a track of their net, beside its end via.
foreach net $ports {
    lassign $label_at($net) x y
    set x [g [expr {$x + 0.25}]]
    box ${x}um [g $y]um ${x}um [g $y]um
    label $net c metal3
}

select top cell
puts "preamp: [box values]"
file mkdir build/layout
gds write build/layout/preamp.gds
quit -noprompt
