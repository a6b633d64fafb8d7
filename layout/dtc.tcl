# DTC layout

# Start a clean top cell
drc off
snap internal
cellname delete dtc
load dtc_build -force
box 0 0 0 0

# Drawing helpers, in microns
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place one generator cell with its lower left corner at x y
set ::generated [dict create]
set ::placed 0
proc device {gencell params x y} {
    incr ::placed
    set key "$gencell $params"
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    if {[dict exists $::generated $key]} {
        getcell [dict get $::generated $key] child ll
    } else {
        set before [cellname list children dtc_build]
        magic::gencell sky130::$gencell i$::placed {*}$params
        foreach child [cellname list children dtc_build] {
            if {[lsearch $before $child] < 0} {dict set ::generated $key $child}
        }
    }
}

# Unit array
# A column holds one bit's piece, which starts at the bank below and runs upwards, so every
# unit carries one pitch of its plate line. Bits 5 to 9 fill whole columns placed in mirror
# pairs about the centre column, so a linear gradient cancels in each of them.
set pitch_x 5.06
set pitch_y 3.6
set rows 32
set columns 39
set centre 20
set column_bits [dict create 0 5 1 4 -1 3 2 2 -2 1 3 0 -3 dummy 4 6 -4 6 19 fixed -19 fixed]
foreach c {5 6} {dict set column_bits $c 7; dict set column_bits -$c 7}
foreach c {7 8 9 10} {dict set column_bits $c 8; dict set column_bits -$c 8}
foreach c {11 12 13 14 15 16 17 18} {dict set column_bits $c 9; dict set column_bits -$c 9}

proc column_x {index} {return [expr {$index * $::pitch_x}]}
proc row_y {row} {return [expr {$::array_y + $row * $::pitch_y}]}
set array_y 0.0

proc unit {index row} {
    device sky130_fd_pr__cap_mim_m3_1 {w 2 l 2 nx 1 ny 1} [column_x $index] [row_y $row]
}

# Tie a unit's top plate to its own bottom plate contact
proc dummy {index row} {
    unit $index $row
    set x [column_x $index]
    set y [row_y $row]
    rect m4 [expr {$x + 2.0}] [expr {$y + 0.9}] [expr {$x + 3.4}] [expr {$y + 1.5}]
}

set top_row [expr {$rows + 1}]
set bit_columns [dict create]
for {set index 0} {$index <= $columns + 1} {incr index} {
    set c [expr {$index - $centre}]
    set bit [expr {[dict exists $column_bits $c] ? [dict get $column_bits $c] : "dummy"}]
    if {$bit eq "dummy"} {
        set units 0
    } elseif {$bit eq "fixed"} {
        set units $rows
    } else {
        set units [expr {min(1 << $bit, $rows)}]
    }
    for {set row 1} {$row <= $rows} {incr row} {
        if {$row <= $units} {unit $index $row} else {dummy $index $row}
    }
    dummy $index $top_row
    set x [column_x $index]

    # Bottom plate contacts joined along the column
    rect m4 [expr {$x + 3.36}] [row_y 1] [expr {$x + 3.84}] [expr {[row_y $top_row] + 2.4}]

    # Plate line over the piece and out through the bottom dummy row
    if {$units > 0} {
        rect m4 [expr {$x + 1.05}] [expr {[row_y 0] - 2.0}] [expr {$x + 1.35}] [expr {[row_y $units] + 1.2}]
    }
    if {$units > 0 && $bit ne "fixed"} {
        dict incr ::bit_columns $bit
        box [format %.3fum [expr {$x + 1.05}]] [format %.3fum [row_y 1]] [format %.3fum [expr {$x + 1.35}]] [format %.3fum [expr {[row_y 1] + 0.3}]]
        label plate${bit}_[expr {[dict get $::bit_columns $bit] - 1}] c m4
    }
    puts "column $c bit $bit units $units"
    dict set ::column_units $index $units
    dict set ::column_bit $index $bit
}

# Bottom dummy row, shifted so that the plate lines pass between its units
for {set index -1} {$index <= $columns + 1} {incr index} {
    set x [expr {[column_x $index] + 1.61}]
    device sky130_fd_pr__cap_mim_m3_1 {w 2 l 2 nx 1 ny 1} $x [row_y 0]
    rect m4 [expr {$x + 2.0}] [expr {[row_y 0] + 0.9}] [expr {$x + 3.4}] [expr {[row_y 0] + 1.5}]
    rect m4 [expr {$x + 3.36}] [row_y 0] [expr {$x + 3.84}] [expr {[row_y 0] + 2.4}]
}

# Bottom plates joined into one ramp sheet
set array_left [expr {[column_x -1] + 1.61}]
set array_right [expr {[column_x [expr {$columns + 1}]] + 3.86}]
rect m3 $array_left [row_y 0] $array_right [expr {[row_y $top_row] + 2.4}]

# Contact with the least metal around it that the rules allow
proc contact {type cx cy} {
    switch $type {
        mcon {set layers {mcon 0.17 0.17 li 0.17 0.25 m1 0.23 0.29}}
        via1 {set layers {via1 0.26 0.26 m1 0.26 0.38 m2 0.26 0.38}}
        via2 {set layers {via2 0.28 0.28 m2 0.28 0.37 m3 0.34 0.34}}
        via3 {set layers {via3 0.32 0.32 m3 0.32 0.38 m4 0.34 0.34}}
        psc {set layers {psc 0.17 0.17 li 0.17 0.25}}
        nsc {set layers {nsc 0.17 0.17 li 0.17 0.25}}
    }
    foreach {layer w h} [lrange $layers 3 end] {
        rect $layer [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]
    }
    foreach {layer w h} [lrange $layers 0 2] {
        rect $layer [expr {$cx - $w / 2}] [expr {$cy - $h / 2}] [expr {$cx + $w / 2}] [expr {$cy + $h / 2}]
    }
}

# Switch bank
# Every column that holds a piece has its own switch and keeper fingers right below it, sized
# per unit like the schematic's, with their tops in one line so that the plate's own wiring
# is the same short bar in every column and the drains grow with the piece.
set strip_top -4.5
set trim_height 3.36
set vss_rail_y [expr {$strip_top - 0.44 - 24.0 - 1.9}]
set track_top [expr {$vss_rail_y - 0.6}]
set track_pitch 0.52
set tracks {}
foreach bit {0 1 2 3 4 5 6 7 8 9} {lappend tracks gate$bit code_b$bit}
proc track_y {name} {
    return [expr {$::track_top - 0.16 - [lsearch $::tracks $name] * $::track_pitch}]
}

proc bank_slice {index} {
    set x [column_x $index]
    set units [dict get $::column_units $index]
    set bit [dict get $::column_bit $index]
    if {$units == 0} return
    set top $::strip_top

    # Plate down to the device level
    rect m4 [expr {$x + 0.99}] [expr {$top + 0.4}] [expr {$x + 1.41}] [expr {$top + 0.9}]
    contact via3 [expr {$x + 1.2}] [expr {$top + 0.65}]
    rect m3 [expr {$x + 0.95}] [expr {$top + 0.4}] [expr {$x + 1.45}] [expr {$top + 0.9}]
    contact via2 [expr {$x + 1.2}] [expr {$top + 0.65}]
    rect m4 [expr {$x + 1.05}] [expr {$top + 0.45}] [expr {$x + 1.35}] [expr {$top + 4.0}]
    rect m2 [expr {$x + 1.05}] [expr {$top - 0.26}] [expr {$x + 1.35}] [expr {$top + 0.85}]

    # Plate-to-vss plate under the plate line
    # Every column's own wiring outside the array couples about 0.4 fF more to the ramp than to
    # static nets, which made the small bits, one column each, heavier per unit than the large
    # ones. This plate evens the two out in every column.
    rect m3 [expr {$x + 0.55}] [expr {$top + 1.25}] [expr {$x + 1.85}] [expr {$top + $::trim_height}]
    contact via2 [expr {$x + 0.75}] [expr {$top + 1.45}]
    rect m2 [expr {$x + 0.61}] [expr {$top + 0.45}] [expr {$x + 0.89}] [expr {$top + 1.6}]
    contact via1 [expr {$x + 0.75}] [expr {$top + 0.55}]

    # Ramp strip down to the ramp bar
    rect m3 [expr {$x + 0.1}] [expr {$top - 0.26}] [expr {$x + 3.84}] [expr {$top + 0.06}]
    contact via3 [expr {$x + 3.665}] [expr {$top - 0.1}]
    rect m4 [expr {$x + 3.36}] [expr {$top - 0.3}] [expr {$x + 3.84}] [row_y 1]

    # A fixed column has no devices, but its ramp bar and strip stay, so that the next
    # column's plate sees the same neighbour as every other
    if {$bit eq "fixed"} {
        rect m2 [expr {$x + 0.61}] [expr {$::vss_rail_y - 0.4}] [expr {$x + 1.4}] [expr {$top + 0.85}]
        return
    }
    set switch_width [format %.2f [expr {0.75 * $units}]]
    set keeper_width [format %.2f [expr {0.42 * $units}]]

    # Keeper NMOS, switch and keeper PMOS, tops aligned
    set nkeeper_y [expr {$top - 0.44 - $keeper_width}]
    set switch_y [expr {$top - 0.44 - $switch_width}]
    set pkeeper_y [expr {$top - 0.5 - $keeper_width}]
    device sky130_fd_pr__nfet_01v8 [list w $keeper_width l 0.15 nf 1 guard 0 topc 0] [expr {$x + 0.2}] $nkeeper_y
    device sky130_fd_pr__nfet_01v8 [list w $switch_width l 0.15 nf 1 guard 0 topc 0] [expr {$x + 1.5}] $switch_y
    device sky130_fd_pr__pfet_01v8 [list w $keeper_width l 0.15 nf 1 guard 0 topc 0] [expr {$x + 2.9}] $pkeeper_y

    # Plate bar over the three drains
    foreach drain [list [expr {$x + 0.785}] [expr {$x + 1.645}] [expr {$x + 3.225}]] {
        rect m1 [expr {$drain - 0.13}] [expr {$top - 0.26}] [expr {$drain + 0.13}] [expr {$top + 0.06}]
        contact via1 $drain [expr {$top - 0.1}]
    }
    rect m2 [expr {$x + 0.655}] [expr {$top - 0.29}] [expr {$x + 3.355}] [expr {$top + 0.09}]

    # Keeper sources up to the ramp strip
    foreach source [list [expr {$x + 0.345}] [expr {$x + 3.665}]] {
        rect m1 [expr {$source - 0.13}] [expr {$top - 0.26}] [expr {$source + 0.13}] [expr {$top + 0.06}]
        contact via1 $source [expr {$top - 0.1}]
        contact via2 $source [expr {$top - 0.1}]
    }

    # Switch source down to the vss rail, or up to the tap rail where the finger is too short
    set source [expr {$x + 2.085}]
    if {$switch_width < 1.0} {
        rect m1 [expr {$source - 0.115}] [expr {$top - 0.2}] [expr {$source + 0.115}] [expr {$top + 0.5}]
    } else {
        contact via1 $source [expr {$switch_y + 0.69}]
        rect m2 [expr {$source - 0.13}] [expr {$::vss_rail_y - 0.4}] [expr {$source + 0.13}] [expr {$switch_y + 0.88}]
    }

    # Gates down to their tracks
    foreach {name gate y} [list code_b$bit [expr {$x + 0.565}] $nkeeper_y \
                               gate$bit [expr {$x + 1.865}] $switch_y \
                               gate$bit [expr {$x + 3.445}] [expr {$pkeeper_y + 0.015}]] {
        set track [track_y $name]
        rect m1 [expr {$gate - 0.145}] [expr {$track - 0.16}] [expr {$gate + 0.145}] [expr {$y + 0.28}]
        contact via1 $gate $track
    }

    # Keeper well up to the tap strip
    rect nwell [expr {$x + 2.9}] [expr {$pkeeper_y + 1.0}] [expr {$x + 3.99}] [expr {$top + 1.3}]

    # Substrate taps above and below the NMOS
    rect psd [expr {$x + 0.2}] [expr {$top + 0.4}] [expr {$x + 2.45}] [expr {$top + 0.7}]
    rect li [expr {$x + 0.4}] [expr {$top + 0.42}] [expr {$x + 2.25}] [expr {$top + 0.68}]
    foreach tap {0.6 2.05} {
        contact psc [expr {$x + $tap}] [expr {$top + 0.55}]
        contact mcon [expr {$x + $tap}] [expr {$top + 0.55}]
    }
    set bottom [expr {$::vss_rail_y + 0.5}]
    rect psd [expr {$x - 0.2}] [expr {$bottom - 0.15}] [expr {$x + 5.26}] [expr {$bottom + 0.15}]
    rect li [expr {$x - 0.2}] [expr {$bottom - 0.13}] [expr {$x + 5.26}] [expr {$bottom + 0.13}]
    foreach tap {1.2 2.6 4.4} {contact psc [expr {$x + $tap}] $bottom}
    contact mcon [expr {$x + 4.4}] $bottom
    rect m1 [expr {$x + 4.25}] [expr {$::vss_rail_y - 0.36}] [expr {$x + 4.55}] [expr {$bottom + 0.16}]
    contact via1 [expr {$x + 4.4}] [expr {$::vss_rail_y - 0.2}]
}

for {set index 1} {$index <= $columns} {incr index} {bank_slice $index}

# Rails and tracks across the bank
set bank_left [column_x 1]
set bank_right [expr {[column_x $columns] + 4.9}]
rect m2 $bank_left [expr {$vss_rail_y - 0.4}] $bank_right $vss_rail_y
foreach name $tracks {
    set y [track_y $name]
    rect m2 $bank_left [expr {$y - 0.16}] $bank_right [expr {$y + 0.16}]
}

# Well strip with its taps, and the supply rails over the taps
set top $strip_top
rect nwell $bank_left [expr {$top + 1.1}] $bank_right [expr {$top + 2.0}]
rect nsd [expr {$bank_left + 0.2}] [expr {$top + 1.4}] [expr {$bank_right - 0.2}] [expr {$top + 1.7}]
rect li [expr {$bank_left + 0.2}] [expr {$top + 1.42}] [expr {$bank_right - 0.2}] [expr {$top + 1.68}]
for {set x [expr {$bank_left + 0.5}]} {$x < $bank_right - 0.4} {set x [expr {$x + 2.53}]} {
    contact nsc $x [expr {$top + 1.55}]
    contact mcon $x [expr {$top + 1.55}]
}
rect m1 $bank_left [expr {$top + 1.35}] $bank_right [expr {$top + 1.75}]
rect m1 $bank_left [expr {$top + 0.39}] $bank_right [expr {$top + 0.71}]

# Periphery: drivers, reference path, quiet supply and sharpener
proc periphery {} {
    global periphery_device periphery_pins

    # Set the rails, the row line and the port edge
    # Every device hangs from one row line below the gate tracks. The supplies run once along
    # the top, and every gate and output drops to a channel below its own group.
    set ::rail_vss -42.8
    set ::rail_vdd -44.0
    set ::row_top -45.0
    set ::edge_y -146.2
    set periphery_device [dict create]
    set periphery_pins [dict create]

    # Place one transistor with its guard ring, its top on the row line
    # The offsets are where the generator draws the diffusion, source and drain strips, gate
    # contact and guard strip for nf 1, topc 0 and viagl 100, from the corner that device takes.
    proc mos {name kind width x} {
        switch $kind {
            n   {set cell sky130_fd_pr__nfet_01v8;     set length 0.15; set geometry {0.785 1.47 0.57 1.01 0.79 0.625 1.235 1.79}}
            lvt {set cell sky130_fd_pr__nfet_01v8_lvt; set length 0.15; set geometry {0.785 1.47 0.57 1.01 0.79 0.625 1.235 1.79}}
            p   {set cell sky130_fd_pr__pfet_01v8;     set length 0.15; set geometry {0.835 1.575 0.57 1.01 0.79 0.63 1.285 1.845}}
            nvt {set cell sky130_fd_pr__nfet_03v3_nvt; set length 0.9;  set geometry {0.965 1.95 0.67 1.86 1.265 0.805 1.595 2.86}}
        }
        lassign $geometry diff_bottom top_offset left right gate gate_top guard_top extent
        set y [expr {$::row_top - $width - $top_offset}]
        device $cell [list w $width l $length nf 1 topc 0 viagl 100] $x $y
        dict set ::periphery_device $name [dict create x $x y $y width $width ring $x \
            left [expr {$x + $left}] right [expr {$x + $right}] \
            diff_bottom [expr {$y + $diff_bottom}] diff_top [expr {$y + $diff_bottom + $width}] \
            gate [expr {$x + $gate}] gate_top [expr {$y + $gate_top}] \
            guard_top [expr {$y + $width + $guard_top}] bottom [expr {$y - 0.33}]]
        return [expr {$x + $extent}]
    }

    proc field {name key} {return [dict get $::periphery_device $name $key]}

    proc pin {net layer x y} {dict lappend ::periphery_pins $net [list $layer $x $y]}

    # Join the source strip to the guard ring
    proc tie {name} {
        set x [field $name x]
        rect m1 [expr {$x - 0.115}] [field $name diff_bottom] [expr {[field $name left] + 0.115}] [field $name diff_top]
    }

    # Run a vertical metal1 strap from a point up to a rail
    proc strap {x y rail} {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$rail + 0.19}]
        contact via1 $x $rail
    }

    proc guard {name rail} {strap [field $name x] [expr {[field $name guard_top] - 0.2}] $rail}

    # Stack vias on a strip top and return the landing point
    proc stack {name side {layers {via1 via2}}} {
        set x [field $name $side]
        set y [expr {[field $name diff_top] - 0.19}]
        foreach via $layers {contact $via $x $y}
        return [list $x $y]
    }

    # Record a strip or a gate as a channel pin
    proc strip {name side net} {
        lassign [stack $name $side] x y
        pin $net m3 $x $y
    }

    proc gate {name net} {pin $net m1 [field $name gate] [field $name gate_top]}

    # Lift a strip on metal3 to a gate track of the bank
    proc lift {name side track} {
        lassign [stack $name $side] x y
        set target [track_y $track]
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $target
        contact via2 $x $target
        return [list $x $y]
    }

    # Wire a plain inverter, both devices tied to their bodies
    proc inverter {prefix input output} {
        foreach {name rail} [list ${prefix}_n $::rail_vss ${prefix}_p $::rail_vdd] {
            tie $name
            guard $name $rail
            gate $name $input
            strip $name right $output
        }
    }

    # Route the nets of one group through horizontal metal2 tracks below it
    proc channel {nets top} {
        set y $top
        foreach net $nets {
            set low 1e9
            set high -1e9
            foreach item [dict get $::periphery_pins $net] {
                lassign $item layer x from
                switch $layer {
                    m1 {
                        rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $from
                        contact via1 $x $y
                    }
                    m3 {
                        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $from
                        contact via2 $x $y
                    }
                    port {
                        rect m1 [expr {$x - 0.145}] $::edge_y [expr {$x + 0.145}] $y
                        contact via1 $x $y
                        box [format %.3fum [expr {$x - 0.145}]] [format %.3fum $::edge_y] \
                            [format %.3fum [expr {$x + 0.145}]] [format %.3fum [expr {$::edge_y + 0.3}]]
                        label $net c m1
                        port make
                    }
                }
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
            }
            rect m2 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
            set y [expr {$y - 0.9}]
        }
    }

    # Place the quiet supply capacitors left of the bank, above the rails
    # Their plates keep 1.34 um of clear metal3 from the ramp riser and from each other.
    set cap_bottom -41.8
    set quiet_cap_x -35.86
    set decouple_x -59.32
    device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30 nx 1 ny 1} $quiet_cap_x $cap_bottom
    device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20 nx 1 ny 1} $decouple_x $cap_bottom

    # Drop the bottom plates onto the vss rail
    foreach {x0 x1} [list [expr {$quiet_cap_x + 10}] [expr {$quiet_cap_x + 28}] \
                         [expr {$decouple_x + 8}] [expr {$decouple_x + 20}]] {
        rect m3 $x0 [expr {$::rail_vss - 0.4}] $x1 [expr {$cap_bottom + 0.5}]
        for {set x [expr {$x0 + 0.5}]} {$x < $x1 - 0.3} {set x [expr {$x + 0.8}]} {
            contact via2 $x $::rail_vss
        }
    }

    # Bring the top plates out past the bottom plates to metal3
    set quiet_gate_drop [expr {$quiet_cap_x + 0.9}]
    set quiet_drop [expr {$decouple_x + 19.0}]
    foreach x [list $quiet_gate_drop $quiet_drop] {
        rect m4 [expr {$x - 0.5}] [expr {$::rail_vdd - 0.3}] [expr {$x + 0.5}] [expr {$cap_bottom + 1.0}]
        contact via3 $x $::rail_vdd
    }
    pin quiet_gate m3 $quiet_gate_drop $::rail_vdd
    pin quiet m3 $quiet_drop $::rail_vdd

    # Draw the quiet supply resistor as a serpentine of five 63.4 um runs
    # Its ends are bare local interconnect, so they get their own contacts.
    set x -39.935
    set y [expr {$::row_top - 70.1}]
    device sky130_fd_pr__res_xhigh_po_0p69 {w 0.69 l 63.4 nx 5 snake 1 viagl 100} $x $y
    foreach {cx cy} [list [expr {$x + 0.91}] [expr {$y + 1.645}] [expr {$x + 5.59}] [expr {$y + 68.245}]] {
        rect m1 [expr {$cx - 0.295}] [expr {$cy - 1.05}] [expr {$cx + 0.295}] [expr {$cy + 1.05}]
        foreach offset {-0.8 -0.4 0.0 0.4 0.8} {contact mcon $cx [expr {$cy + $offset}]}
    }
    pin quiet_gate m1 [expr {$x + 0.91}] [expr {$y + 0.6}]
    strap [expr {$x + 5.59}] [expr {$y + 69.0}] $::rail_vdd
    strap $x [expr {$y + 69.6}] $::rail_vss
    set x [expr {$x + 6.71 + 1.0}]

    # Add the sink resistor
    set y [expr {$::row_top - 20.5}]
    device sky130_fd_pr__res_xhigh_po_0p69 {w 0.69 l 15 viagl 100} $x $y
    pin quiet m1 [expr {$x + 0.91}] [expr {$y + 0.6}]
    strap [expr {$x + 0.91}] [expr {$y + 19.5}] $::rail_vss
    strap $x [expr {$y + 20.0}] $::rail_vss
    set x [expr {$x + 2.03 + 1.2}]

    # Add the native follower
    set x [expr {[mos follower nvt 40 [expr {$x + 0.33}]] + 1.0}]
    guard follower $::rail_vss
    gate follower quiet_gate
    strip follower left quiet
    lassign [stack follower right via1] drain_x drain_y
    rect m2 [expr {$drain_x - 0.13}] $drain_y [expr {$drain_x + 0.13}] $::rail_vdd

    # Add the sharpener, its PMOS in a well of its own on quiet
    # Its source strip sits too close to the drain for two metal3 landings, so quiet comes in
    # through the guard ring, which the tie joins to the source.
    set x [expr {[mos sharp_n n 10 [expr {$x + 0.21}]] + 1.6}]
    set x [expr {[mos sharp_p p 20 [expr {$x + 0.265}]] + 1.6}]
    tie sharp_n
    guard sharp_n $::rail_vss
    gate sharp_n ramp
    tie sharp_p
    gate sharp_p ramp
    strip sharp_p ring quiet

    # Add the second sharpener stage, the output stage and the late inverter
    set x [expr {[mos sharp2_n n 0.42 [expr {$x + 0.21}]] + 0.5}]
    set x [mos sharp2_p p 0.84 [expr {$x + 0.265}]]
    set x [expr {[mos output_p p 4 [expr {$x + 0.265}]] + 0.5}]
    set x [expr {[mos output_n n 2 [expr {$x + 0.21}]] + 0.4}]
    set x [expr {[mos late1_n n 0.42 [expr {$x + 0.21}]] + 0.5}]
    set x [mos late1_p p 0.84 [expr {$x + 0.265}]]
    foreach {name rail} [list sharp2_n $::rail_vss sharp2_p $::rail_vdd] {
        tie $name
        guard $name $rail
        strip $name right sharp
    }

    # Join the first stage's drains to the second stage's gates right beside them
    # sharp_b must stay a few femtofarads: a long wire makes the first stage's delay follow the
    # ramp's slope, which bends the curve, and one beside quiet kicks quiet at every decision.
    set low [expr {$::row_top - 3.0}]
    foreach {name side} {sharp_n right sharp_p right} {
        contact via1 [field $name $side] $low
        rect m1 [expr {[field $name $side] - 0.13}] [expr {$low - 0.19}] [expr {[field $name $side] + 0.13}] [expr {$low + 0.19}]
    }
    foreach name {sharp2_n sharp2_p} {
        set gate_x [field $name gate]
        rect m1 [expr {$gate_x - 0.145}] $low [expr {$gate_x + 0.145}] [field $name gate_top]
        contact via1 $gate_x $low
    }
    rect m2 [expr {[field sharp_n right] - 0.13}] [expr {$low - 0.19}] [expr {[field sharp2_p gate] + 0.13}] [expr {$low + 0.19}]
    inverter output sharp ref_dly
    inverter late1 ref_dly late_b
    pin ref_dly port [field late1_n gate] 0

    # Add the delay inverter and run its drains up the left side onto the ramp sheet
    set x [expr {[mos delay_p p 72 [expr {$x + 0.265}]] + 0.5}]
    set x [expr {[mos delay_n lvt 8 [expr {$x + 0.21}]] + 0.4}]
    foreach name {delay_p delay_n} rail [list $::rail_vdd $::rail_vss] {
        tie $name
        guard $name $rail
    }
    gate delay_p drive
    gate delay_n fall
    lassign [stack delay_p right] ramp_left ramp_y
    lassign [stack delay_n right] ramp_right
    pin ramp m3 $ramp_left $ramp_y
    rect m3 [expr {$ramp_left - 0.2}] [expr {$ramp_y - 0.2}] [expr {$ramp_right + 0.2}] 0.6

    # Add the reference buffer
    set x [expr {[mos buffer2_n n 6 [expr {$x + 0.21}]] + 0.5}]
    set x [mos buffer2_p p 12 [expr {$x + 0.265}]]
    set x [expr {[mos buffer1_p p 2 [expr {$x + 0.265}]] + 0.5}]
    set x [expr {[mos buffer1_n n 1 [expr {$x + 0.21}]] + 0.4}]
    inverter buffer1 ref ref_b
    inverter buffer2 ref_b drive
    pin ref port [field buffer1_n gate] 0

    # Add the discharge stop, a NAND of drive and late_b into the fall inverter
    set x [expr {[mos stop_late_n n 2 [expr {$x + 0.21}]] + 0.4}]
    set x [expr {[mos stop_drive_n n 2 [expr {$x + 0.21}]] + 0.5}]
    set x [mos stop_drive_p p 2 [expr {$x + 0.265}]]
    set x [mos stop_late_p p 2 [expr {$x + 0.265}]]
    set x [expr {[mos fall_p p 6 [expr {$x + 0.265}]] + 0.5}]
    set x [expr {[mos fall_n n 2 [expr {$x + 0.21}]] + 0.4}]
    foreach name {stop_late_n stop_drive_p stop_late_p} rail [list $::rail_vss $::rail_vdd $::rail_vdd] {
        tie $name
        guard $name $rail
    }
    guard stop_drive_n $::rail_vss
    gate stop_drive_n drive
    gate stop_drive_p drive
    gate stop_late_n late_b
    gate stop_late_p late_b
    strip stop_drive_n right stop_b
    strip stop_drive_p right stop_b
    strip stop_late_p right stop_b
    inverter fall stop_b fall

    # Join the stacked NMOS pair at its top
    lassign [stack stop_late_n right via1] middle_left middle_y
    lassign [stack stop_drive_n left via1] middle_right
    rect m2 [expr {$middle_left - 0.13}] [expr {$middle_y - 0.19}] [expr {$middle_right + 0.13}] [expr {$middle_y + 0.19}]

    # Route the analog group below the delay PMOS
    set periphery_left -60.0
    set channel_top [expr {[field delay_p bottom] - 1.0}]
    channel {ramp drive ref_b fall stop_b late_b sharp ref_dly quiet quiet_gate ref} $channel_top

    puts "periphery: analog group routed"

    # Add the bit drivers, one slot a bit
    # Each input inverter lifts its output onto code_b<k> and each driver onto gate<k>, so the
    # bank's own tracks join the drains of each pair.
    set widths {0.42 0.42 0.42 0.42 0.42 0.42 0.42 0.75 0.75 1.5 1.5 3 3 6 6 12 12 24 24 48}
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        set input_width [lindex $widths [expr {2 * $bit}]]
        set driver_width [lindex $widths [expr {2 * $bit + 1}]]
        set x [expr {[mos in${bit}_n n $input_width [expr {$x + 0.21}]] + 0.5}]
        set x [mos in${bit}_p p [expr {2 * $input_width}] [expr {$x + 0.265}]]
        set x [expr {[mos drive${bit}_p p [expr {2 * $driver_width}] [expr {$x + 0.265}]] + 0.5}]
        set x [expr {[mos drive${bit}_n n $driver_width [expr {$x + 0.21}]] + 0.4}]
        foreach name [list in${bit}_n in${bit}_p drive${bit}_n drive${bit}_p] {
            tie $name
            guard $name [expr {[string index $name end] eq "n" ? $::rail_vss : $::rail_vdd}]
        }
        lassign [lift in${bit}_n right code_b$bit] drain_x drain_y
        lift in${bit}_p right code_b$bit
        lift drive${bit}_n right gate$bit
        lift drive${bit}_p right gate$bit
        pin code_b$bit m3 $drain_x $drain_y
        gate drive${bit}_n code_b$bit
        gate drive${bit}_p code_b$bit
        gate in${bit}_n code$bit
        gate in${bit}_p code$bit
        pin code$bit port [field in${bit}_n gate] 0
        channel [list code_b$bit code$bit] [expr {[field drive${bit}_p bottom] - 1.0}]
    }
    set periphery_right [expr {$x + 0.5}]

    # Draw the supply rails along the top of the row
    rect m2 $periphery_left [expr {$::rail_vss - 0.4}] $periphery_right [expr {$::rail_vss + 0.4}]
    rect m2 $periphery_left [expr {$::rail_vdd - 0.4}] $periphery_right [expr {$::rail_vdd + 0.4}]

    # Join the supplies to the bank rails at its left end
    set vss_x 3.8
    set vdd_x 2.6
    rect m1 [expr {$vss_x - 0.4}] [expr {$::strip_top + 0.39}] $::bank_left [expr {$::strip_top + 0.71}]
    contact via1 $vss_x [expr {$::strip_top + 0.55}]
    rect m2 [expr {$vss_x - 0.4}] $::rail_vss [expr {$vss_x + 0.4}] [expr {$::strip_top + 0.55}]
    rect m2 [expr {$vss_x - 0.4}] [expr {$::vss_rail_y - 0.4}] $::bank_left $::vss_rail_y
    rect m1 [expr {$vdd_x - 0.4}] [expr {$::strip_top + 1.35}] $::bank_left [expr {$::strip_top + 1.75}]
    contact via1 $vdd_x [expr {$::strip_top + 1.55}]
    contact via2 $vdd_x [expr {$::strip_top + 1.55}]
    rect m3 [expr {$vdd_x - 0.4}] [expr {$::rail_vdd - 0.2}] [expr {$vdd_x + 0.4}] [expr {$::strip_top + 1.7}]
    contact via2 $vdd_x $::rail_vdd

    # Label the supply ports at the left end
    foreach {net y} [list vdd $::rail_vdd vss $::rail_vss] {
        box [format %.3fum $periphery_left] [format %.3fum [expr {$y - 0.4}]] \
            [format %.3fum [expr {$periphery_left + 1.0}]] [format %.3fum [expr {$y + 0.4}]]
        label $net c m2
        port make
    }
    puts [format "periphery: x %.2f to %.2f um, y %.2f to %.2f um" $periphery_left $periphery_right $::edge_y [expr {$cap_bottom + 30.4}]]
}

periphery

# Flatten into the block's own cell and save it
select top cell
flatten dtc
load dtc
cellname delete dtc_build
property generator "layout/dtc.tcl"
save layout/dtc.mag
puts "layout/dtc.mag written"
quit -noprompt
