# State core of obetra, drawn from the flattened netlist in rows with one track per net.

set build build/layout
if {[catch {source $build/placement.tcl} message]} {
    puts stderr "state_core.tcl: cannot read $build/placement.tcl ($message)"
    quit -noprompt
}

units microns
snap internal
drc off
load state_core

# TRACK AND ROW RULES
set stub_width 0.14
set track_width 0.4
set track_pitch 0.8
set spine_width 0.4
set spine_pitch 1.0
set device_gap 0.3
set capacitor_gap 1.5        ;# capm to unrelated metal3
set island_margin 1.6        ;# devices to the deep n-well edge, leaves 0.57 um of p-well past the ring
set island_gap 6.3           ;# deep n-well spacing
set channel_clearance 0.8

proc fail {message} {
    puts stderr "state_core.tcl: $message"
    quit -noprompt
    exit 1
}

proc snapped {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1] [snapped $y1] [snapped $x2] [snapped $y2]
    paint $layer
}

proc via_at {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.17 mcon 0.085} $kind]
    box values [snapped [expr {$x - $half}]] [snapped [expr {$y - $half}]] [snapped [expr {$x + $half}]] [snapped [expr {$y + $half}]]
    kit_draw sky130::${kind}_draw
}

# The kit's drawing procedures read the box in internal units.
proc kit_draw {procedure} {
    units internal
    $procedure
    units microns
}

# DEVICES
set generator_options {
    nfet_01v8 {nf 1 m 1 topc 1 botc 0 guard 1 viagt 100}
    nfet_01v8_lvt {nf 1 m 1 topc 1 botc 0 guard 1 viagt 100}
    pfet_01v8_lvt {nf 1 m 1 topc 1 botc 0 guard 1 viagt 100}
    res_high_po_0p35 {nx 1 m 1 guard 1 viagl 100}
    cap_mim_m3_1 {nx 1 ny 1}
}

# Draw one device with its bounding box at left x and top y; returns its width, height and terminals.
proc place_device {device left top} {
    global generator_options
    lassign $device name kind w l
    set nets [lrange $device 4 end]
    if {![dict exists $generator_options $kind]} {fail "$name: no generator rule for $kind"}
    set model sky130_fd_pr__$kind
    set params [dict merge [sky130::${model}_defaults] [dict get $generator_options $kind] [dict create w $w l $l]]
    if {[string match *fet* $kind] && $l < 0.5} {fail "$name: L = $l is under the 0.5 um that the stub spacing needs"}
    if {$kind eq "cap_mim_m3_1" && ($w < 5 || $l < 5)} {fail "$name: capacitor under 5 um a side has no room for its stubs"}

    box values 0 0 0 0
    set instance [magic::gencell_create $model sky130 $params]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dx [snapped [expr {$left - $x1}]]
    set dy [snapped [expr {$top - $y2}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    if {abs($x1 - $left) > 0.006 || abs($y2 - $top) > 0.006} {fail "$name: placed at $x1 $y2, not at $left $top"}
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set hw [expr {($x2 - $x1) / 2.0}]
    set T $y2

    # Terminal offsets are those of the kit generators with a top gate contact and a guard ring.
    set terminals {}
    switch -glob $kind {
        nfet* - pfet* {
            lassign $nets drain gate source body
            if {[string match pfet* $kind]} {
                set guard_y [expr {$T - 0.265}]; set gate_y [expr {$T - 0.78}]; set strip_top [expr {$T - 1.10}]; set guard_inset 0.29
            } else {
                set guard_y [expr {$T - 0.21}]; set gate_y [expr {$T - 0.72}]; set strip_top [expr {$T - 0.995}]; set guard_inset 0.235
            }
            set strip_y [expr {$strip_top - $w / 2.0}]
            set offset [expr {$l / 2.0 + 0.145}]
            lappend terminals [list $drain [expr {$cx - $offset}] $strip_y m1]
            lappend terminals [list $gate $cx $gate_y m1]
            lappend terminals [list $source [expr {$cx + $offset}] $strip_y m1]
            lappend terminals [list $body [expr {$x1 + $guard_inset + 0.13}] $guard_y m1]
        }
        res* {
            lassign $nets plus minus body
            lappend terminals [list $plus $cx [expr {$T - 1.0}] m1]
            set low [expr {$y1 + 1.0}]
            set jog [expr {$cx + 0.55}]
            via_at via1 $cx $low
            rect m2 [expr {$cx - 0.13}] [expr {$low - 0.18}] [expr {$jog + 0.07}] [expr {$low + 0.18}]
            lappend terminals [list $minus $jog $low m2]
            lappend terminals [list $body [expr {$x1 + 0.21}] [expr {$T - 0.5}] m1]
        }
        cap* {
            lassign $nets top_plate bottom_plate
            lappend terminals [list $top_plate [expr {$x2 - 2.355}] [expr {$T - 0.6}] m4]
            lappend terminals [list $bottom_plate [expr {$x2 - 0.26}] [expr {$T - 0.3}] m4]
        }
    }
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $terminals]
}

# Width and height of a device without keeping it, from a scratch cell.
proc device_size {device} {
    load scratch_size
    set result [place_device $device 0 0]
    select top cell
    select area
    delete
    load state_core
    return [lrange $result 0 1]
}

# STUBS AND CHANNELS
# A stub runs straight from its terminal to its net's track; m1 terminals get a via1 and an m2 stub.
set channels {}

proc stub {channel terminal} {
    global channels
    dict lappend channels $channel $terminal
}

proc draw_channel {channel y0 direction} {
    global channels track_pitch track_width stub_width
    set stubs [dict get $channels $channel]
    set nets [lsort -unique [lmap item $stubs {lindex $item 0}]]
    set tracks {}
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$y0 + ($direction eq "up" ? 0.6 + $index * $track_pitch : -0.6 - $index * $track_pitch)}]
        incr index
    }
    set pads {}
    foreach item $stubs {
        lassign $item net x y layer
        set ty [dict get $tracks $net]
        if {$layer eq "m1"} {via_at via1 $x $y}
        if {$layer eq "m4"} {
            rect m4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
            via_at via3 $x $ty
        } else {
            set half [expr {$stub_width / 2.0}]
            rect m2 [expr {$x - $half}] [expr {min($y, $ty) - 0.13}] [expr {$x + $half}] [expr {max($y, $ty) + 0.13}]
            dict lappend pads $net $x
        }
    }
    # One via2 for stubs of a net that land closer than the via2 spacing allows; metal2 bridges them.
    dict for {net xs} $pads {
        set ty [dict get $tracks $net]
        set last ""
        foreach x [lsort -real $xs] {
            if {$last eq "" || $x - $last >= 0.5} {
                via_at via2 $x $ty
                set last $x
            } else {
                rect m2 [expr {$last - 0.14}] [expr {$ty - 0.19}] [expr {$x + 0.14}] [expr {$ty + 0.19}]
            }
        }
    }
    set result {}
    foreach net $nets {
        set xs [lmap item $stubs {if {[lindex $item 0] eq $net} {lindex $item 1} else continue}]
        dict set result $net [list [dict get $tracks $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $result
}

proc channel_height {channel} {
    global channels track_pitch
    set nets [lsort -unique [lmap item [dict get $channels $channel] {lindex $item 0}]]
    return [expr {0.6 + [llength $nets] * $track_pitch + 0.2}]
}

# ROWS
# Rows are stacked from the bottom of the placement list up; each row's stubs rise into the channel above it.
set y 0.0
set right_edge 0.0
set row_index [llength $core_rows]
set channel_order {}
foreach row [lreverse $core_rows] {
    incr row_index -1
    set channel "row$row_index"
    dict set channels $channel {}

    # row height from the tallest device
    set height 0.0
    set kinds {}
    foreach group $row {
        lassign $group well net devices
        lappend kinds $well
        foreach device $devices {
            set size [device_size $device]
            set height [expr {max($height, [lindex $size 1])}]
        }
    }
    set margin [expr {"dnw" in $kinds ? $island_margin + 0.5 : 0.3}]
    set bottom [expr {$y + $margin}]
    set top [expr {$bottom + $height}]

    set x [expr {"dnw" in $kinds ? $island_margin + 0.5 : 0.0}]
    foreach group $row {
        lassign $group well net devices
        set group_left $x
        set lowest $top
        foreach device $devices {
            lassign [place_device $device $x $top] width device_height terminals
            foreach terminal $terminals {stub $channel $terminal}
            set lowest [expr {min($lowest, $top - $device_height)}]
            set x [expr {$x + $width + ([lindex $device 1] eq "cap_mim_m3_1" ? $capacitor_gap : $device_gap)}]
        }
        set group_right [expr {$x - $device_gap}]
        switch $well {
            nwell {rect nwell $group_left $lowest $group_right $top}
            dnw {
                set bx1 [snapped [expr {$group_left - $island_margin}]]
                set by1 [snapped [expr {$lowest - $island_margin}]]
                set bx2 [snapped [expr {$group_right + $island_margin}]]
                set by2 [snapped [expr {$top + $island_margin}]]
                box values $bx1 $by1 $bx2 $by2
                kit_draw sky130::deep_nwell_draw
                # ring taps to VDD at both ends of the ring's top side
                foreach tap_x [list [expr {$bx1 + 0.5}] [expr {$bx2 - 0.5}]] {
                    via_at mcon $tap_x [expr {$by2 + 0.03}]
                    stub $channel [list VDD $tap_x [expr {$by2 + 0.03}] m1]
                }
                set x [expr {$x + 2 * $island_margin + $island_gap}]
            }
        }
        if {$well ne "dnw"} {set x [expr {$x + 1.0}]}
        set right_edge [expr {max($right_edge, $group_right + 2.5)}]
    }
    set row_top [expr {$top + $margin}]
    lappend channel_order [list $channel [expr {$row_top + $channel_clearance}] up]
    set y [expr {$row_top + $channel_clearance + [channel_height $channel] + $channel_clearance}]
}

# CAPACITOR ARRAY
# The array sits above its own channel. Top plates join by metal4 straps up each column; each unit's
# bottom plate leaves by a metal4 jog into the gap on its right, the lowest unit nearest the plate.
set array_rows [llength $core_array]
if {$array_rows > 0} {
    set unit [lindex $core_array 0 0]
    lassign [device_size $unit] unit_width unit_height
    set column_gap [expr {0.6 + 0.7 * $array_rows + 0.4}]
    set row_gap 1.5
    dict set channels array {}
    set columns [llength [lindex $core_array 0]]
    foreach array_row $core_array {
        if {[llength $array_row] != $columns} {fail "capacitor array rows differ in length"}
    }

    # nets of the array channel, known before the array is placed
    foreach array_row $core_array {
        foreach device $array_row {
            if {[lindex $device 2] != [lindex $unit 2] || [lindex $device 3] != [lindex $unit 3]} {fail "[lindex $device 0] differs from the unit size"}
            stub array [list [lindex $device 4] 0 0 m4]
            stub array [list [lindex $device 5] 0 0 m4]
        }
    }
    set height [channel_height array]
    dict set channels array {}
    set array_bottom [expr {$y + $height + $channel_clearance}]
    lappend channel_order [list array [expr {$array_bottom - $channel_clearance}] down]

    for {set r 0} {$r < $array_rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set device [lindex $core_array $r $c]
            set left [expr {$c * ($unit_width + $column_gap)}]
            set top [expr {$array_bottom + $r * ($unit_height + $row_gap) + $unit_height}]
            place_device $device $left $top
            set x1 $left
            set x2 [expr {$left + $unit_width}]
            set y1 [expr {$top - $unit_height}]
            set plate_x [expr {($x1 + 0.395 + $x2 - 1.855) / 2.0}]
            set strap [expr {min(2.0, ($x2 - 1.855 - $x1 - 0.395) / 4.0)}]
            if {$r + 1 < $array_rows} {
                rect m4 [expr {$plate_x - $strap}] [expr {$top - 0.6}] [expr {$plate_x + $strap}] [expr {$top + $row_gap + 0.6}]
            }
            if {$r == 0} {
                stub array [list [lindex $device 4] $plate_x [expr {$y1 + 0.6}] m4]
            }
            set jog_x [expr {$x2 + 0.6 + 0.7 * $r}]
            set jog_y [expr {$y1 + 0.6}]
            rect m4 [expr {$x2 - 0.5}] [expr {$jog_y - 0.2}] [expr {$jog_x + 0.2}] [expr {$jog_y + 0.2}]
            stub array [list [lindex $device 5] $jog_x $jog_y m4]
        }
    }
    set right_edge [expr {max($right_edge, $columns * ($unit_width + $column_gap))}]
}

# TRACKS AND SPINES
# Tracks are metal3; a net with tracks in more than one channel gets a metal4 spine right of everything.
set placed {}
foreach entry $channel_order {
    lassign $entry channel y0 direction
    if {[llength [dict get $channels $channel]] == 0} continue
    dict set placed $channel [draw_channel $channel $y0 $direction]
}
set uses {}
dict for {channel tracks} $placed {
    dict for {net track} $tracks {dict lappend uses $net $channel}
}
set spines {}
set index 0
foreach net [lsort [dict keys $uses]] {
    if {[llength [dict get $uses $net]] > 1} {
        dict set spines $net [expr {$right_edge + 2.0 + $index * $spine_pitch}]
        incr index
    }
}
set spine_ends {}
dict for {channel tracks} $placed {
    dict for {net track} $tracks {
        lassign $track ty low high
        if {[dict exists $spines $net]} {
            set high [expr {max($high, [dict get $spines $net])}]
            via_at via3 [dict get $spines $net] $ty
            if {[dict exists $spine_ends $net]} {
                lassign [dict get $spine_ends $net] a b
                dict set spine_ends $net [list [expr {min($a, $ty)}] [expr {max($b, $ty)}]]
            } else {
                dict set spine_ends $net [list $ty $ty]
            }
        }
        rect m3 [expr {$low - 0.3}] [expr {$ty - $track_width / 2.0}] [expr {$high + 0.3}] [expr {$ty + $track_width / 2.0}]
    }
}
dict for {net ends} $spine_ends {
    set sx [dict get $spines $net]
    rect m4 [expr {$sx - $spine_width / 2.0}] [expr {[lindex $ends 0] - 0.3}] [expr {$sx + $spine_width / 2.0}] [expr {[lindex $ends 1] + 0.3}]
}

# PORTS
set index 0
foreach port $core_ports {
    incr index
    set found 0
    dict for {channel tracks} $placed {
        if {[dict exists $tracks $port]} {
            lassign [dict get $tracks $port] ty low high
            box values [snapped [expr {$low - 0.3}]] [snapped [expr {$ty - 0.2}]] [snapped [expr {$low + 0.3}]] [snapped [expr {$ty + 0.2}]]
            label $port c metal3
            port make $index
            set found 1
            break
        }
    }
    if {!$found} {fail "port $port has no track"}
}

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts "state_core: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
cellname delete scratch_size
gds write $build/state_core.gds
quit -noprompt
