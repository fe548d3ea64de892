# ------------------------------------------------------------------------------
# sampler_bank.tcl  Sampler bank: four slicer columns and their wiring
# ------------------------------------------------------------------------------

# The leaves are read from build/layout, where their own scripts leave them.
# Their pins come from the labels in their .mag files and their outlines from
# Magic, so the bank follows any change of leaf size.

drc off

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Every coordinate is in um and is rounded to the 5 nm grid.
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return [format %.3fum [q $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Contact cut and pads of each level, as half sizes in x and y. Pads are
# painted before cuts so that no cut is overwritten.
set levels {locali metal1 metal2 metal3 metal4}
array set cut_half {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
array set pad_half {
    metal1 {0.165 0.13}
    metal2 {0.185 0.14}
    metal3 {0.25 0.25}
    metal4 {0.25 0.25}
}
array set cut_type {0 mcon 1 via1 2 via2 3 via3}

proc stack {x y from to} {
    global levels cut_half pad_half cut_type
    set low  [expr {min([lsearch $levels $from], [lsearch $levels $to])}]
    set high [expr {max([lsearch $levels $from], [lsearch $levels $to])}]
    for {set level [expr {max($low, 1)}]} {$level <= $high} {incr level} {
        set layer [lindex $levels $level]
        lassign $pad_half($layer) half_x half_y
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    for {set level $low} {$level < $high} {incr level} {
        set type $cut_type($level)
        set half $cut_half($type)
        rect $type [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A label on metal, made a port when an index is given.
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.2um 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
    }
}

proc place {cell name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# ------------------------------------------------------------------------------
# Leaf pins
# ------------------------------------------------------------------------------

# Each label of a leaf as {layer x1 y1 x2 y2} in um, under its name. A port
# drawn in several pieces keeps every piece.
proc leaf_pins {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set unit 0.01
    if {[regexp {\nmagscale (\d+) (\d+)} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set pins [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^[fr]label } $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[lindex $words 1] eq "s"} {
            set words [lreplace $words 1 1]
        }
        lassign $words layer x1 y1 x2 y2
        set coords {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend coords [expr {$value * $unit}]
        }
        dict lappend pins [lindex $words end] [concat $layer $coords]
    }
    return $pins
}

proc pin_piece {pins name} {
    if {![dict exists $pins $name]} {
        error "leaf pin $name not found"
    }
    return [lindex [dict get $pins $name] 0]
}

# Centre and width of a pin on a horizontal edge, at least 0.2 um wide.
proc pin_x {pins name} {
    lassign [pin_piece $pins $name] layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {max($x2 - $x1, 0.2)}] $layer]
}

# Outline of a leaf, placed once at the origin of a scratch cell. The leaf's
# origin is its lower-left corner.
proc leaf_size {cell} {
    load bank_scratch -force
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    lassign [box values] x1 y1 x2 y2
    return [list [q [expr {$x2 / 200.0}]] [q [expr {$y2 / 200.0}]]]
}

# A wire on the pin's own layer from the pin across the edge, at least 0.2 um
# wide outside the leaf and taken on to metal2 there. Returns the y where
# metal2 starts.
proc pin_stub {pins name x0 y0 edge} {
    lassign [pin_piece $pins $name] layer x1 y1 x2 y2
    set centre [expr {$x0 + ($x1 + $x2) / 2.0}]
    set inside [expr {max($x2 - $x1, 0.14) / 2.0}]
    set outside [expr {max($x2 - $x1, 0.2) / 2.0}]
    if {$edge eq "bottom"} {
        set inner [expr {$y0 + $y2}]
        set outer [expr {$y0 - 0.6}]
    } else {
        set inner [expr {$y0 + $y1}]
        set outer [expr {$y0 + $y2 + 0.6}]
    }
    set edge_y [expr {$edge eq "bottom" ? $y0 : $y0 + $y2}]
    rect $layer [expr {$centre - $inside}] $inner [expr {$centre + $inside}] $edge_y
    rect $layer [expr {$centre - $outside}] $edge_y [expr {$centre + $outside}] $outer
    if {$layer ne "metal2"} {
        stack $centre $outer $layer metal2
    }
    return $outer
}

# Leaf straps carried sideways into the gaps on their own layer, with a via
# stack to the gap strap of their net. The straps span the whole leaf width.
proc strap_out {pins name x0 y0 width left_strap right_strap} {
    foreach piece [dict get $pins $name] {
        lassign $piece layer x1 y1 x2 y2
        set ya [expr {$y0 + $y1}]
        set yb [expr {$y0 + $y2}]
        if {$yb - $ya < 0.3} {
            set middle [expr {($ya + $yb) / 2.0}]
            set ya [expr {$middle - 0.15}]
            set yb [expr {$middle + 0.15}]
        }
        set y [expr {($ya + $yb) / 2.0}]
        rect $layer [expr {$left_strap - 0.25}] $ya [expr {$x0 + 0.2}] $yb
        rect $layer [expr {$x0 + $width - 0.2}] $ya [expr {$right_strap + 0.25}] $yb
        stack $left_strap $y $layer metal4
        stack $right_strap $y $layer metal4
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set slicer_pins    [leaf_pins strongarm_slicer]
set converter_pins [leaf_pins cml_to_cmos]
lassign [leaf_size strongarm_slicer] slicer_width slicer_height
lassign [leaf_size cml_to_cmos] converter_width converter_height

# Kit row, left to right: tap, clkbuf_4, inv_2, inv_4, tap
set row_cells {
    tap    sky130_fd_sc_hd__tapvpwrvgnd_1 0.00
    copy   sky130_fd_sc_hd__clkbuf_4      0.46
    first  sky130_fd_sc_hd__inv_2         3.22
    second sky130_fd_sc_hd__inv_4         4.60
    tap    sky130_fd_sc_hd__tapvpwrvgnd_1 6.90
}
set row_width  7.36
set row_height 2.72

# Pin contacts in the row, on locali, at one height
set row_pin_y    1.16
set copy_a_x     1.145
set copy_x_x     2.915
set first_a_x    3.47
set first_y_x    3.99
set second_a_x   5.54
set second_y_x   6.635

set column_width [q [expr {max($slicer_width, $converter_width, $row_width) + 1.0}]]
set gap          5.0
set pitch        [expr {$column_width + $gap}]
set bank_width   [expr {4 * $pitch + $gap}]

# Gap contents, from the gap's left side
set vss_strap_x  1.2
set vdd_strap_x  2.8
set lane_x       4.1
set strap_width  1.2
set lane_width   0.4

# Heights: CML and enable bus, converter, kit row, slicer, din bus
set bus_pitch     1.0
set bus_width     0.5
set converter_y   10.0
set jog_low_y     [expr {$converter_y + $converter_height + 0.9}]
set row_y         [q [expr {$converter_y + $converter_height + 2.0}]]
set jog_high_y    [expr {$row_y + $row_height + 1.0}]
set slicer_y      [q [expr {$row_y + $row_height + 2.0}]]
set slicer_top    [expr {$slicer_y + $slicer_height}]
set din_base      [expr {$slicer_top + 1.75}]
set bank_height   [q [expr {$din_base + 3 * $bus_pitch + 1.25}]]

# Bus lines from the bottom. Every CML tap runs down to the lowest CML line,
# so the eight taps have the same length and one via each.
set bus_lines {vss piq_n piq_p vss pii_n pii_p vss en_clk}
set din_lines {vss din_p din_n vss}
proc line_y {lines name base} {
    global bus_pitch
    return [expr {$base + $bus_pitch * [lsearch $lines $name]}]
}
set bus_base 1.25
set tap_low [expr {[line_y $bus_lines piq_n $bus_base] - $bus_width / 2.0}]
set tap_high [expr {[line_y $din_lines din_n $din_base] + $bus_width / 2.0}]

# Column order in time, with each converter's CML pair
set columns {
    d0 pii_p pii_n cki
    e0 piq_p piq_n ckq
    d1 pii_n pii_p {}
    e1 piq_n piq_p {}
}

# Start from an empty cell, because load reads an old sampler_bank.mag
file delete -force sampler_bank.mag
load sampler_bank -force
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

set index 0
foreach {slot clock_p clock_n copy_out} $columns {
    set column_x  [expr {$gap + $index * $pitch}]
    set left_gap  [expr {$column_x - $gap}]
    set right_gap [expr {$column_x + $column_width}]
    set converter_x [q [expr {$column_x + ($column_width - $converter_width) / 2.0}]]
    set slicer_x    [q [expr {$column_x + ($column_width - $slicer_width) / 2.0}]]
    set row_x       [q [expr {$column_x + ($column_width - $row_width) / 2.0}]]

    # leaves and kit cells
    place cml_to_cmos xconv_$slot $converter_x $converter_y
    place strongarm_slicer xslice_$slot $slicer_x $slicer_y
    set tap_count 0
    foreach {role cell offset} $row_cells {
        switch $role {
            tap     {set name xtap_${slot}_[incr tap_count]}
            copy    {set name [expr {$copy_out eq "" ? "xdummy_$slot" : "xcopy_$slot"}]}
            first   {set name xbuf_${slot}_a}
            second  {set name xbuf_${slot}_b}
        }
        place $cell $name [expr {$row_x + $offset}] $row_y
    }
    set pin_y [expr {$row_y + $row_pin_y}]

    # CML taps, metal2 down to the lowest CML line
    foreach {pin line} [list in_p $clock_p in_n $clock_n] {
        set x [expr {$converter_x + [lindex [pin_x $converter_pins $pin] 0]}]
        set top [pin_stub $converter_pins $pin $converter_x $converter_y bottom]
        rect metal2 [expr {$x - 0.1}] $tap_low [expr {$x + 0.1}] $top
        stack $x [line_y $bus_lines $line $bus_base] metal2 metal3
    }

    # enable tap
    set x [expr {$converter_x + [lindex [pin_x $converter_pins en] 0]}]
    set top [pin_stub $converter_pins en $converter_x $converter_y bottom]
    set y [line_y $bus_lines en_clk $bus_base]
    vwire metal2 $x $y $top 0.2
    stack $x $y metal2 metal3

    # converter to inv_2 and the copy buffer
    set x [expr {$converter_x + [lindex [pin_x $converter_pins out] 0]}]
    set bottom [pin_stub $converter_pins out $converter_x $converter_y top]
    set copy_a [expr {$row_x + $copy_a_x}]
    set first_a [expr {$row_x + $first_a_x}]
    vwire metal2 $x $bottom $jog_low_y 0.2
    hwire metal2 $jog_low_y $x $copy_a 0.2
    vwire metal2 $copy_a $jog_low_y $pin_y 0.2
    hwire metal2 $pin_y $copy_a $first_a 0.2
    stack $copy_a $pin_y locali metal2
    stack $first_a $pin_y locali metal2
    pin conv_$slot metal2 [expr {$x - 0.1}] [expr {$jog_low_y - 0.1}] \
        [expr {$x + 0.1}] [expr {$jog_low_y + 0.1}]

    # inv_2 to inv_4
    set first_y [expr {$row_x + $first_y_x}]
    set second_a [expr {$row_x + $second_a_x}]
    stack $first_y $pin_y locali metal1
    stack $second_a $pin_y locali metal1
    hwire metal1 $pin_y $first_y $second_a 0.26

    # inv_4 to the slicer clock
    set second_y [expr {$row_x + $second_y_x}]
    set clock_x [expr {$slicer_x + [lindex [pin_x $slicer_pins clk] 0]}]
    set top [pin_stub $slicer_pins clk $slicer_x $slicer_y bottom]
    stack $second_y $pin_y locali metal2
    vwire metal2 $second_y $pin_y $jog_high_y 0.2
    hwire metal2 $jog_high_y $second_y $clock_x 0.2
    vwire metal2 $clock_x $jog_high_y $top 0.2
    pin ck_$slot metal2 [expr {$clock_x - 0.1}] [expr {$jog_high_y - 0.1}] \
        [expr {$clock_x + 0.1}] [expr {$jog_high_y + 0.1}]

    # copy buffer output to the lane of the left gap
    # The dummies of D1 and E1 drive the same route, ending at the bus, so
    # that all four converters and copy buffers see the same wiring.
    set x [expr {$row_x + $copy_x_x}]
    set low_y [expr {$row_y + 0.57}]
    set lane [expr {$left_gap + $lane_x}]
    set lane_end [expr {$copy_out eq "" ? $bus_base - $bus_width / 2.0 : 0.0}]
    stack $x $pin_y locali metal1
    vwire metal1 $x $low_y $pin_y 0.23
    hwire metal1 $low_y $lane $x 0.14
    stack $lane $low_y metal1 metal4
    vwire metal4 $lane $lane_end $low_y $lane_width

    # din taps, metal2 up to the upper din line
    foreach {pin line} {in_p din_p in_n din_n} {
        set x [expr {$slicer_x + [lindex [pin_x $slicer_pins $pin] 0]}]
        set bottom [pin_stub $slicer_pins $pin $slicer_x $slicer_y top]
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $tap_high
        stack $x [line_y $din_lines $line $din_base] metal2 metal3
    }

    # decision to the top edge
    set x [expr {$slicer_x + [lindex [pin_x $slicer_pins out_p] 0]}]
    set bottom [pin_stub $slicer_pins out_p $slicer_x $slicer_y top]
    rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $bank_height

    # supply straps of the leaves and the kit row
    foreach net {vdd vss} {
        set left  [expr {$left_gap + [set ${net}_strap_x]}]
        set right [expr {$right_gap + [set ${net}_strap_x]}]
        strap_out $converter_pins $net $converter_x $converter_y $converter_width \
            $left $right
        strap_out $slicer_pins $net $slicer_x $slicer_y $slicer_width $left $right
    }
    foreach {net y} [list vss $row_y vdd [expr {$row_y + $row_height}]] {
        set left  [expr {$left_gap + [set ${net}_strap_x]}]
        set right [expr {$right_gap + [set ${net}_strap_x]}]
        hwire metal1 $y $left $row_x 0.48
        hwire metal1 $y [expr {$row_x + $row_width}] $right 0.48
        stack $left $y metal1 metal4
        stack $right $y metal1 metal4
    }

    incr index
}

# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

set line_left  0.3
set line_right [expr {$bank_width - 0.3}]
foreach {lines base} [list $bus_lines $bus_base $din_lines $din_base] {
    for {set position 0} {$position < [llength $lines]} {incr position} {
        set y [expr {$base + $position * $bus_pitch}]
        hwire metal3 $y $line_left $line_right $bus_width
    }
}

# Entries at the bottom edge, in the left gap. The four CML entries all rise
# to the top CML line, as the taps do, so each pair is loaded alike.
set cml_top [expr {[line_y $bus_lines pii_p $bus_base] + $bus_width / 2.0}]
set x 0.6
foreach line {pii_p pii_n piq_p piq_n en_clk} {
    set y [line_y $bus_lines $line $bus_base]
    rect metal2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] [expr {max($y, $cml_top)}]
    stack $x $y metal2 metal3
    set x [expr {$x + 0.8}]
}

# Entries at the top edge, both from the lower din line
set din_low [expr {[line_y $din_lines din_p $din_base] - $bus_width / 2.0}]
set x 0.6
foreach line {din_p din_n} {
    set y [line_y $din_lines $line $din_base]
    rect metal2 [expr {$x - 0.1}] $din_low [expr {$x + 0.1}] $bank_height
    stack $x $y metal2 metal3
    set x [expr {$x + 0.8}]
}

# ------------------------------------------------------------------------------
# Supply grid
# ------------------------------------------------------------------------------

set grid_low  [expr {[line_y $bus_lines vss $bus_base] - $bus_width / 2.0}]
set grid_high [expr {$din_base + 3 * $bus_pitch + $bus_width / 2.0}]
for {set index 0} {$index <= 4} {incr index} {
    set left_gap [expr {$index * $pitch}]
    foreach net {vss vdd} {
        set x [expr {$left_gap + [set ${net}_strap_x]}]
        vwire metal4 $x $grid_low $grid_high $strap_width
    }
    set x [expr {$left_gap + $vss_strap_x}]
    foreach {lines base} [list $bus_lines $bus_base $din_lines $din_base] {
        for {set position 0} {$position < [llength $lines]} {incr position} {
            if {[lindex $lines $position] eq "vss"} {
                stack $x [expr {$base + $position * $bus_pitch}] metal3 metal4
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Netlist order: din_p din_n pii_p pii_n piq_p piq_n en_clk d0 d1 e0 e1 cki ckq
# vdd vss
set x 0.6
foreach name {din_p din_n} index {1 2} {
    pin $name metal2 [expr {$x - 0.1}] [expr {$bank_height - 0.3}] \
        [expr {$x + 0.1}] $bank_height $index
    set x [expr {$x + 0.8}]
}
set x 0.6
foreach name {pii_p pii_n piq_p piq_n en_clk} index {3 4 5 6 7} {
    pin $name metal2 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.3 $index
    set x [expr {$x + 0.8}]
}
set index 0
foreach slot {d0 e0 d1 e1} port {8 10 9 11} {
    set column_x [expr {$gap + $index * $pitch}]
    set slicer_x [q [expr {$column_x + ($column_width - $slicer_width) / 2.0}]]
    set x [expr {$slicer_x + [lindex [pin_x $slicer_pins out_p] 0]}]
    pin $slot metal2 [expr {$x - 0.1}] [expr {$bank_height - 0.3}] \
        [expr {$x + 0.1}] $bank_height $port
    incr index
}
foreach name {cki ckq} index {12 13} column {0 1} {
    set x [expr {$column * $pitch + $lane_x}]
    pin $name metal4 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 0.3 $index
}
pin vdd metal4 [expr {$vdd_strap_x - 0.6}] [expr {$grid_high - 0.3}] \
    [expr {$vdd_strap_x + 0.6}] $grid_high 14
pin vss metal4 [expr {$vss_strap_x - 0.6}] [expr {$grid_high - 0.3}] \
    [expr {$vss_strap_x + 0.6}] $grid_high 15

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

puts [format "sampler_bank %.2f x %.2f um" $bank_width $bank_height]
select top cell
save sampler_bank
gds write sampler_bank
quit -noprompt
