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

proc hole {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    erase $layer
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

# Flatten into the block's own cell and save it
select top cell
flatten dtc
load dtc
cellname delete dtc_build
property generator "layout/dtc.tcl"
save layout/dtc.mag
puts "layout/dtc.mag written"
quit -noprompt
