# ph_sampler layout

# Device row, left to right. Sizes in um. A MOS line is: name device w l drain gate source body.
# A resistor line is: name device w l top - bottom body.
set devices {
    Mrp    nfet_01v8          4    0.15 outp  p1e  ap    vss
    Min1   nfet_01v8          0.5  0.15 p1b   p1   vss   vss
    Mip1   pfet_01v8          1    0.15 p1b   p1   vdd   vdd
    Mlvp   pfet_01v8          1    0.15 clsp  p1b  vdd   vdd
    Mlgp   nfet_01v8          1    0.15 clsp  p2   vss   vss
    Mcgpn  nfet_01v8          1    0.15 cpn   p1   vss   vss
    Mcxpn  nfet_01v8_lvt      1    0.15 cpn   p2   xn    vss
    Mcgpp  nfet_01v8          1    0.15 cpp   p1   vss   vss
    Mcxpp  nfet_01v8_lvt      1    0.15 cpp   p2   xp    vss
    M2gp   nfet_01v8          1    0.15 c2p   p1   vss   vss
    M2xp   nfet_01v8_lvt      6    0.15 c2p   p2   xn    vss
    Mcxp   nfet_01v8_lvt      12   0.15 xp    cal  vss   vss
    Mcmp   nfet_01v8_lvt      12   0.15 midp  cal  vss   vss
    MS1p   nfet_01v8_lvt      6    0.15 footp p2   vss   vss
    Rdl    res_high_po_0p35   0.35 7.58 vss   -    vss   vss
    R1ap   res_high_po_0p35   0.35 7.58 vinp  -    midp  vss
    R1bn   res_high_po_0p35   0.35 7.58 midn  -    xn    vss
    R2p    res_high_po_0p35   0.35 12.3 xp    -    footp vss
    R2n    res_high_po_0p35   0.35 12.3 xn    -    footn vss
    R1bp   res_high_po_0p35   0.35 7.58 midp  -    xp    vss
    R1an   res_high_po_0p35   0.35 7.58 vinn  -    midn  vss
    Rdr    res_high_po_0p35   0.35 7.58 vss   -    vss   vss
    MS1n   nfet_01v8_lvt      6    0.15 footn p2   vss   vss
    Mcmn   nfet_01v8_lvt      12   0.15 midn  cal  vss   vss
    Mcxn   nfet_01v8_lvt      12   0.15 xn    cal  vss   vss
    M2xn   nfet_01v8_lvt      6    0.15 c2n   p2   xp    vss
    M2gn   nfet_01v8          1    0.15 c2n   p1   vss   vss
    Mcxnn  nfet_01v8_lvt      1    0.15 cnn   p2   xn    vss
    Mcgnn  nfet_01v8          1    0.15 cnn   p1   vss   vss
    Mcxnp  nfet_01v8_lvt      1    0.15 cnp   p2   xp    vss
    Mcgnp  nfet_01v8          1    0.15 cnp   p1   vss   vss
    Mlgn   nfet_01v8          1    0.15 clsn  p2   vss   vss
    Mlvn   pfet_01v8          1    0.15 clsn  p1b  vdd   vdd
    Mrn    nfet_01v8          4    0.15 outn  p1e  an    vss
}

# Capacitor array, bottom active row first, outer column first. The n side mirrors the p side.
set cap_rows {
    {Cf  C1  C2}
    {Cf  C2  C1}
    {Cca Cls Ccb}
    {Cf  C1  C2}
    {Cf  C2  C1}
}
set cap_unit 7.75
set bottom_net {
    p {Cf outp C1 xp C2 c2p Cca cpp Cls clsp Ccb cpn}
    n {Cf outn C1 xn C2 c2n Cca cnn Cls clsn Ccb cnp}
}
set top_net {p ap n an}

# Gate nets, nearest the devices first. The inverter output must lead, because its drains drop onto it
# from the row without crossing another gate track.
set gate_nets {p1b p1 p2 p1e cal}
set ports {vdd vss vinp vinn ap an outp outn p1e p1 p2 cal}

# Channel tracks, nearest the devices first where spans allow. The top plates take the lowest tracks and the
# outermost joins, under a vss track that spans each channel, so that no bottom-plate wire runs beside them.
set track_order {ap an vss outp outn xp xn c2p c2n cpp cnn cpn cnp clsp clsn midp midn footp footn vinp vinn}

set pitch 1.0
set wire_pitch 1.3
set cap_pitch_x 11.0
set cap_pitch_y 10.0
set cap_centre_gap 3.0

# The top-plate lines run up the centre gap beside the inner columns, so that those units' bottom-plate contacts
# face top-plate metal as the other columns' do. Their spacing also adds to C1 and C2 the coupling that Cf
# gets in the reset switch. A vss line between them screens ap from an.
set line_space 0.6
set line_width 0.5
set shield_width 0.6

# Snap to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {
        lassign [list $x2 $x1] x1 x2
    }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Place one generated cell with its origin at x y, flipped left to right if asked
proc place {name device x y flip args} {
    global made
    set key [list $device {*}$args]
    if {![info exists made($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device gen_$name {*}$args
        set made($key) [instance list celldef gen_$name]
        select cell gen_$name
        delete
    }
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $made($key) [expr {$flip ? "h" : "0"}] child 0 0
    identify $name
}

# Remember a vertical wire from a terminal to its net's track
proc stub {channel net x y} {
    global stubs
    lappend stubs($channel) [list $net [grid $x] $y]
}

# Give each net the lowest track that its span leaves free
proc pack {names spans} {
    global track_order
    set order {}
    foreach net [concat $track_order $names] {
        if {$net in $names && $net ni $order} {
            lappend order $net
        }
    }
    set lanes {}
    foreach net $order {
        lassign [dict get $spans $net] low high
        set lane 0
        foreach taken $lanes {
            set free 1
            foreach {start end} $taken {
                if {$low < $end + 1.0 && $start < $high + 1.0} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
            incr lane
        }
        if {$lane == [llength $lanes]} {
            lappend lanes {}
        }
        lset lanes $lane [concat [lindex $lanes $lane] $low $high]
        dict set result $net $lane
    }
    return $result
}

load ph_sampler -force
select top cell
puts "ph_sampler: placing devices"

# Space the device row and find the middle of the resistor array
set x 0.0
set previous ""
set resistor_x {}
foreach {name device w l drain gate source body} $devices {
    set kind($name) [expr {[string match res* $device] ? "res" : [string match pfet* $device] ? "pfet" : "nfet"}]
    if {$kind($name) eq "res"} {
        set half($name) 0.825
    } else {
        set half($name) [expr {0.875 + ($l - 0.15) / 2.0}]
    }
    if {$previous ne ""} {
        set gap [expr {($kind($name) eq "pfet" || $previous eq "pfet") ? 2.0 : 0.6}]
        set x [expr {$x + $gap + $half($name)}]
    } else {
        set x $half($name)
    }
    set device_x($name) $x
    if {$kind($name) eq "res"} {
        lappend resistor_x $x
    }
    set x [expr {$x + $half($name)}]
    set previous $kind($name)
}
set row_width $x
set centre [expr {([tcl::mathfunc::min {*}$resistor_x] + [tcl::mathfunc::max {*}$resistor_x]) / 2.0}]

# Place the devices with every guard ring top at y = 0, mirrored right of the centre
# The ring, contact and pad offsets are read from the kit's generator output at l = 0.15 um,
# so check them before drawing another length.
set drops {}
foreach {name device w l drain gate source body} $devices {
    set x $device_x($name)
    set flip [expr {$x > $centre}]
    set side [expr {$flip ? -1 : 1}]
    switch $kind($name) {
        res {
            set yc [expr {-($l / 2.0 + 2.73)}]
            place $name $device $x $yc $flip w $w l $l
            set top [expr {$yc + $l / 2.0 + 1.8}]
            set bottom [expr {$yc - $l / 2.0 - 1.8}]
            via1 $x $top
            stub lower $drain $x $top
            via1 $x $bottom
            rect metal2 [expr {$x - $side * 0.14}] [expr {$bottom - 0.14}] [expr {$x + $side * 0.6}] [expr {$bottom + 0.14}]
            stub lower $source [expr {$x + $side * 0.46}] $bottom
            set tie [expr {$yc + $l / 2.0 + 2.645}]
            set low [expr {$yc - $l / 2.0 - 2.73}]
        }
        default {
            if {$kind($name) eq "pfet"} {
                set ring 0.915
                set contact 0.205
            } else {
                set ring 0.87
                set contact 0.16
            }
            set yc [expr {-($w / 2.0 + $ring)}]
            place $name $device $x $yc $flip w $w l $l nf 1 guard 1 full_metal 1
            set source_x [expr {$x - $side * ($l / 2.0 + 0.145)}]
            set drain_x [expr {$x + $side * ($l / 2.0 + 0.145)}]
            set top [expr {$yc + $w / 2.0 - 0.16}]
            via1 $source_x $top
            stub lower $source $source_x $top
            lappend gate_stubs [list $gate [grid $x] [expr {$yc - $w / 2.0 - $contact}]]

            # Take a drain that drives gates down to the gate channel
            if {$drain in $gate_nets} {
                set bottom [expr {$yc - $w / 2.0 + 0.16}]
                via1 $drain_x $bottom
                lappend drops [list $drain [grid $drain_x] $bottom]
            } else {
                via1 $drain_x $top
                stub lower $drain $drain_x $top
            }

            # Widen the unused upper gate contact to the metal1 minimum area
            rect metal1 [expr {$x - 0.145}] [expr {$yc + $w / 2.0 + $contact}] [expr {$x + 0.145}] [expr {$yc + $w / 2.0 + $contact + 0.34}]
            set tie [expr {$yc + $w / 2.0 + $ring - 0.085}]
            set low [expr {$yc - $w / 2.0 - $ring}]
        }
    }

    # Tie the guard ring to the body net
    set tie_x [expr {$x - $side * ($half($name) - 0.195)}]
    mcon $tie_x $tie
    via1 $tie_x $tie
    stub lower $body $tie_x $tie
    if {![info exists row_bottom] || $low < $row_bottom} {
        set row_bottom $low
    }
}

# Lay out the array columns about the middle of the resistor array
set active_rows [llength $cap_rows]
set side_columns [llength [lindex $cap_rows 0]]
set columns [expr {2 * $side_columns + 2}]
set rows [expr {$active_rows + 2}]
set array_width [expr {($columns - 1) * $cap_pitch_x + $cap_centre_gap}]
for {set column 0} {$column < $columns} {incr column} {
    set column_x($column) [expr {$centre - $array_width / 2.0 + $column * $cap_pitch_x}]
    if {$column >= $columns / 2} {
        set column_x($column) [expr {$column_x($column) + $cap_centre_gap}]
    }
}

# Assign the unit nets and one column wire for each net
for {set column 0} {$column < $columns} {incr column} {
    set column_nets($column) {}
    for {set row 0} {$row < $rows} {incr row} {
        set active [expr {$row > 0 && $row < $rows - 1 && $column > 0 && $column < $columns - 1}]
        if {!$active} {
            set net vss
        } elseif {$column <= $side_columns} {
            set net [dict get $bottom_net p [lindex $cap_rows [expr {$row - 1}] [expr {$column - 1}]]]
        } else {
            set net [dict get $bottom_net n [lindex $cap_rows [expr {$row - 1}] [expr {$columns - 2 - $column}]]]
        }
        set unit_net($column,$row) $net
        if {$net ni $column_nets($column)} {
            lappend column_nets($column) $net
        }
    }
    set side [expr {$column < $columns / 2 ? 1 : -1}]
    set index 0
    foreach net $column_nets($column) {
        set wire_x($column,$net) [grid [expr {$column_x($column) + $side * (-3.5 + $index * $wire_pitch)}]]
        lappend upper_x($net) $wire_x($column,$net)
        incr index
    }
}

# Bring the top plates down the centre gap
set gap_x [expr {($column_x($side_columns) + $column_x([expr {$side_columns + 1}])) / 2.0}]
set line_offset [expr {4.805 + $line_space + $line_width / 2.0}]
set line_x(ap) [grid [expr {$column_x($side_columns) + $line_offset}]]
set line_x(an) [grid [expr {$column_x([expr {$side_columns + 1}]) - $line_offset}]]
lappend upper_x(ap) $line_x(ap)
lappend upper_x(an) $line_x(an)

# Collect the device wires
foreach item $stubs(lower) {
    lassign $item net x
    lappend lower_x($net) $x
}
foreach item [concat $gate_stubs $drops] {
    lassign $item net x
    lappend gate_x($net) $x
}

# Join upper and lower tracks past the channel ends, the n side on the right
set right_nets [list [dict get $top_net n] {*}[dict values [dict get $bottom_net n]]]
set left_x [expr {min(0.0, $column_x(0) - 4.805) - 1.0}]
set right_x [expr {max($row_width, $column_x([expr {$columns - 1}]) + 4.805) + 1.0}]
set top_nets [dict values $top_net]
set join_order {}
foreach net [concat $track_order [lsort [array names upper_x]]] {
    if {$net ni $top_nets} {
        lappend join_order $net
    }
}
foreach net [concat $join_order $top_nets] {
    if {![info exists lower_x($net)] || ![info exists upper_x($net)] || [info exists join_x($net)]} {
        continue
    }
    if {$net in $right_nets} {
        set join_x($net) [grid $right_x]
        set right_x [expr {$right_x + $pitch}]
    } else {
        set join_x($net) [grid $left_x]
        set left_x [expr {$left_x - $pitch}]
    }
    lappend lower_x($net) $join_x($net)
    lappend upper_x($net) $join_x($net)
}

# Pack the lower and upper tracks
foreach channel {lower upper gate} {
    set spans($channel) {}
    foreach net [array names ${channel}_x] {
        set xs [set ${channel}_x($net)]
        dict set spans($channel) $net [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
}

# Stretch both vss tracks across the channels
foreach channel {lower upper} {
    set low 0.0
    set high 0.0
    dict for {net span} $spans($channel) {
        set low [expr {min($low, [lindex $span 0])}]
        set high [expr {max($high, [lindex $span 1])}]
    }
    dict set spans($channel) vss [list $low $high]
}

set lanes [pack [dict keys $spans(lower)] $spans(lower)]
set lower_top 0
dict for {net lane} $lanes {
    set track(lower,$net) [expr {1.2 + $lane * $pitch}]
    set lower_top [expr {max($lower_top, $track(lower,$net))}]
}
set lanes [pack [dict keys $spans(upper)] $spans(upper)]
set upper_top 0
dict for {net lane} $lanes {
    set track(upper,$net) [expr {$lower_top + 1.4 + $lane * $pitch}]
    set upper_top [expr {max($upper_top, $track(upper,$net))}]
}

# Stack the gate tracks under the lowest device, the inverter output nearest
set y [expr {$row_bottom - 1.2}]
foreach net $gate_nets {
    set track(gate,$net) $y
    set y [expr {$y - $pitch}]
}

puts "ph_sampler: placing the capacitor array"
set row_y0 [expr {$upper_top + 6.0}]
for {set row 0} {$row < $rows} {incr row} {
    set row_y($row) [expr {$row_y0 + $row * $cap_pitch_y}]
}

# Place every unit with a via tab under its bottom plate
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set xc $column_x($column)
        set yc $row_y($row)
        set net $unit_net($column,$row)
        set side [expr {$column < $columns / 2 ? 1 : -1}]
        place C_${column}_${row} cap_mim_m3_1 $xc $yc [expr {$side < 0}] w $cap_unit l $cap_unit
        rect metal3 [expr {$xc - 4.805}] [expr {$yc - 4.575}] [expr {$xc + 4.805}] [expr {$yc - 4.075}]
        via2 $wire_x($column,$net) [expr {$yc - 4.325}]
        set wire_top($column,$net) [expr {$yc - 4.325}]

        # Short each dummy's top plate to its bottom plate, so that LVS drops it
        if {$net eq "vss"} {
            rect metal4 [expr {$xc + $side * 2.9}] [expr {$yc - 1.0}] [expr {$xc + $side * 4.35}] [expr {$yc + 1.0}]
        }
    }
}

# Run the column wires down to the upper channel
foreach key [array names wire_x] {
    lassign [split $key ,] column net
    set x $wire_x($key)
    rect metal2 [expr {$x - 0.14}] $track(upper,$net) [expr {$x + 0.14}] [expr {$wire_top($key) + 0.19}]
    via2 $x $track(upper,$net)
}

# Join the top plates of each side and bring them down the centre gap
set bar_y [expr {$row_y(0) + $cap_pitch_y / 2.0}]
set line_top [expr {$row_y($active_rows) + 4.075}]
foreach side {p n} {
    set net [dict get $top_net $side]
    set first [expr {$side eq "p" ? 1 : $side_columns + 1}]
    set sign [expr {$side eq "p" ? 1 : -1}]
    for {set column $first} {$column < $first + $side_columns} {incr column} {
        set xc $column_x($column)
        rect metal4 [expr {$xc - $sign * 4.0}] [expr {$bar_y - 0.4}] [expr {$xc + $sign * 2.5}] $row_y($active_rows)
    }
    set outer [expr {$side eq "p" ? 1 : $columns - 2}]
    rect metal4 [expr {$column_x($outer) - $sign * 4.0}] [expr {$bar_y - 0.4}] [expr {$line_x($net) + $sign * $line_width / 2.0}] [expr {$bar_y + 0.4}]
    rect metal4 [expr {$line_x($net) - $line_width / 2.0}] [expr {$track(upper,$net) - 0.2}] [expr {$line_x($net) + $line_width / 2.0}] $line_top
    via3 $line_x($net) $track(upper,$net)
}

# Run the vss shield up between the top-plate lines
rect metal4 [expr {$gap_x - $shield_width / 2.0}] [expr {$track(upper,vss) - 0.2}] [expr {$gap_x + $shield_width / 2.0}] $line_top
via3 $gap_x $track(upper,vss)

puts "ph_sampler: wiring the channels"

# Draw the device wires up to the lower channel
foreach item $stubs(lower) {
    lassign $item net x y
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.13}] [expr {$x + 0.14}] $track(lower,$net)
    via2 $x $track(lower,$net)
}

# Draw the gate wires down to the gate channel
foreach item $gate_stubs {
    lassign $item net x y
    rect metal1 [expr {$x - 0.145}] [expr {$track(gate,$net) - 0.13}] [expr {$x + 0.145}] $y
    via1 $x $track(gate,$net)
}

# Draw the joins between channels
foreach net [array names join_x] {
    set x $join_x($net)
    rect metal2 [expr {$x - 0.14}] $track(lower,$net) [expr {$x + 0.14}] $track(upper,$net)
    via2 $x $track(lower,$net)
    via2 $x $track(upper,$net)
}
foreach item $drops {
    lassign $item net x y
    rect metal2 [expr {$x - 0.14}] $track(gate,$net) [expr {$x + 0.14}] [expr {$y + 0.13}]
}

# Draw the tracks
foreach {channel layer} {lower metal3 upper metal3 gate metal2} {
    dict for {net span} $spans($channel) {
        lassign $span low high
        set y $track($channel,$net)
        rect $layer $low [expr {$y - 0.2}] $high [expr {$y + 0.2}]
        set track_end($channel,$net) [list $layer $low $y]
    }
}

# Label the ports on their tracks
set index 1
foreach net $ports {
    if {[info exists track_end(lower,$net)]} {
        lassign $track_end(lower,$net) layer low y
    } else {
        lassign $track_end(gate,$net) layer low y
    }
    box [grid [expr {$low + 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$low + 0.3}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make $index
    incr index
}

select top cell
drc check
drc catchup
puts "ph_sampler: Magic DRC count [drc list count total]"
select top cell
units microns
puts "ph_sampler: [join [box size] { x }] um"
gds write ph_sampler
puts "ph_sampler: wrote ph_sampler.gds"
quit -noprompt
