# ------------------------------------------------------------------------------
# strongarm_slicer.tcl  StrongARM slicer layout with SR latch
# ------------------------------------------------------------------------------

# Cell 15.0 x 22.4 um, origin lower left, mirror axis at x = 7.5 um

set width   15.0
set height  22.4
set axis    7.5
set pitch   1.2

# ------------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------------------

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc area {x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Via stacks centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# The met3 pad is enlarged to the minimum met3 area, since a via2 and via3
# stack leaves it as an island
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect viali  [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Vertical and horizontal straps of a given width
proc vstrap {layer x y0 y1 {w 0.4}} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

proc hstrap {layer y x0 x1 {w 0.32}} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

# Crossing of two met2 tracks at the axis. The net on the lower track on the
# side given (-1 left, 1 right) jumps to the upper track on met3, the other
# steps on met2 at the axis. The callers draw the track segments.
proc twist {low high reach {side -1}} {
    global axis
    via2 [expr {$axis + $side * $reach}] $low
    via2 [expr {$axis - $side * $reach}] $high
    vstrap metal3 [expr {$axis + $side * $reach}] [expr {$low - 0.2}] [expr {$high + 0.2}]
    hstrap metal3 $high [expr {$axis - $reach - 0.2}] [expr {$axis + $reach + 0.2}] 0.4
    rect metal2 [expr {$axis - 0.1}] [expr {$low - 0.16}] [expr {$axis + 0.1}] [expr {$high + 0.16}]
}

# One device definition from the PDK generator, placed later by reference
proc device {kind args} {
    box values 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$kind gen_$kind $args
    select cell gen_$kind
    set definition [instance list celldef gen_$kind]
    delete
    return $definition
}

proc place {definition name x y {flip 0}} {
    area $x $y $x $y
    if {$flip} {
        getcell $definition h child 0 0
    } else {
        getcell $definition child 0 0
    }
    identify $name
}

proc pin {name layer x0 y0 x1 y1 index} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

proc netname {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Cell and devices
# ------------------------------------------------------------------------------

units internal
snap internal
drc off
load strongarm_slicer

# A rebuild finds the last .mag in build/layout and would draw over it
select top cell
select area
delete
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Gate contacts face the gate buses, so source and drain leave the other way
set pair_device  [device nfet_01v8 w 2 l 0.25 nf 1 guard 0 topc 1 botc 0]
set tail_device  [device nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set latn_device  [device nfet_01v8 w 2 l 0.2  nf 1 guard 0 topc 1 botc 0]
set latp_device  [device pfet_01v8 w 2 l 0.2  nf 1 guard 0 topc 0 botc 1]
set pre_device   [device pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]

# Row centres
set y_tail   2.0
set y_pair   6.7
set y_latch  11.6
set y_pmos   16.0
set y_nand   18.8
set y_top    21.52

# Source and drain strip offsets from a device centre
set sd_pair  0.27
set sd_tail  0.22
set sd_latn  0.245
set sd_latp  0.245
set sd_pre   0.22

# Bus tracks, met2
set t_tail    4.0
set t_d1      4.6
set t_d2      5.2
set t_g1      8.2
set t_g2      9.0
set t_fl      9.5
set t_sl      10.1
set t_rnx     13.2
set t_clk     13.8
set t_snx     14.4
set t_fu      17.6
set t_su      18.2
set t_o1      21.0
set t_o2      21.6

# Vertical nets, met3, offset from the axis
set v_s   2.4
set v_f   3.6
set v_in  5.4

# ------------------------------------------------------------------------------
# Supply straps and substrate taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 0.5
rect metal1 0 18.56 $width 19.04
rect metal1 0 21.28 $width 21.76

rect psubdiff     0.3  0.045 [expr {$width - 0.3}] 0.455
rect locali       0.32 0.165 [expr {$width - 0.32}] 0.335
rect psubdiffcont 0.4  0.165 [expr {$width - 0.4}] 0.335
rect viali        0.4  0.165 [expr {$width - 0.4}] 0.335

foreach side {-1 1} {
    set x [expr {$axis + $side * 6.6}]
    rect psubdiff     [expr {$x - 0.205}] 0.045 [expr {$x + 0.205}] 12.6
    rect locali       [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] 12.48
    rect psubdiffcont [expr {$x - 0.085}] 0.245 [expr {$x + 0.085}] 12.4
    rect viali        [expr {$x - 0.085}] 0.245 [expr {$x + 0.085}] 12.4
    vstrap metal1 $x 0 12.9 0.3

    # Lower vss joined to the vss rail of the NAND row across the vdd strap
    via1 $x 12.0
    via1 $x $y_top
    vstrap metal2 $x 12.0 $y_top 0.32

    # N-well tap under the vdd strap, clear of the kit cells
    set x0 [expr {$axis + $side * 3.2}]
    set x1 [expr {$axis + $side * 5.6}]
    if {$x0 > $x1} { set swap $x0; set x0 $x1; set x1 $swap }
    rect nsubdiff     $x0 18.595 $x1 19.005
    rect locali       [expr {$x0 + 0.02}] 18.715 [expr {$x1 - 0.02}] 18.885
    rect nsubdiffcont [expr {$x0 + 0.1}] 18.715 [expr {$x1 - 0.1}] 18.885
    rect viali        [expr {$x0 + 0.1}] 18.715 [expr {$x1 - 0.1}] 18.885
}

rect nwell [expr {$axis - 5.9}] 14.45 [expr {$axis + 5.9}] 19.3

# ------------------------------------------------------------------------------
# Tail M1 and clock entry
# ------------------------------------------------------------------------------

# Two fingers of 2 um mirrored about the axis, drains on the inside
place $tail_device m1a [expr {$axis - 0.6}] $y_tail
place $tail_device m1b [expr {$axis + 0.6}] $y_tail 1

set strip_top 3.61
foreach side {-1 1} {
    set outer [expr {$axis + $side * (0.6 + $sd_tail)}]
    set inner [expr {$axis + $side * (0.6 - $sd_tail)}]
    vstrap metal1 $outer 3.0 $strip_top 0.23
    vstrap metal1 $inner 3.0 $strip_top 0.23

    # Sources to vss around the outside of the finger
    set edge [expr {$axis + $side * 1.45}]
    if {$side < 0} {
        rect metal1 $edge 3.29 [expr {$outer + 0.115}] $strip_top
    } else {
        rect metal1 [expr {$outer - 0.115}] 3.29 $edge $strip_top
    }
    vstrap metal1 $edge 0 $strip_top 0.3
}

rect metal1 [expr {$axis - 0.495}] 3.29 [expr {$axis + 0.495}] $strip_top
via1 $axis 3.45
vstrap metal2 $axis 3.29 [expr {$t_tail + 0.16}] 0.32

# Clock bar under both gate pads, entry from the bottom edge
rect metal1 [expr {$axis - 0.745}] 0.765 [expr {$axis + 0.745}] 0.995
via1 $axis 0.88
vstrap metal2 $axis 0 1.04
via2 $axis 0.35
via3 $axis 0.35

# Trunk on met4. It splits into two branches around the crossings of the
# pair buses, because a met4 wire over one crossing couples clk to one side
# only (3.3 mV of offset when it ran straight up the axis).
set ring_low   2.6
set ring_high  11.5
set ring_half  3.0
vstrap metal4 $axis 0.15 [expr {$ring_low + 0.15}] 0.3
hstrap metal4 $ring_low [expr {$axis - $ring_half - 0.15}] [expr {$axis + $ring_half + 0.15}] 0.3
vstrap metal4 [expr {$axis - $ring_half}] $ring_low $ring_high 0.3
vstrap metal4 [expr {$axis + $ring_half}] $ring_low $ring_high 0.3
hstrap metal4 $ring_high [expr {$axis - $ring_half - 0.15}] [expr {$axis + $ring_half + 0.15}] 0.3
vstrap metal4 $axis [expr {$ring_high - 0.15}] [expr {$t_clk + 0.2}] 0.3
via3 $axis $t_clk
via2 $axis $t_clk

# ------------------------------------------------------------------------------
# Input pair M2, M3
# ------------------------------------------------------------------------------

# Finger order D A B B A B A A B D (A = M2, B = M3): common centroid, and the
# right half is the left half mirrored with in_p and in_n exchanged.
set pair_order {D A B B A B A A B D}
for {set i 0} {$i < 10} {incr i} {
    set x    [expr {$axis + ($i - 4.5) * $pitch}]
    set kind [lindex $pair_order $i]
    set flip [expr {$i > 4}]
    place $pair_device pair$i $x $y_pair $flip

    set left  [expr {$x - $sd_pair}]
    set right [expr {$x + $sd_pair}]

    if {$kind eq "D"} {
        # Dummy: gate, source and drain to the edge vss strap
        set edge [expr {$axis + ($flip ? 6.45 : -6.45)}]
        vstrap metal1 $left  5.15 6.0 0.23
        vstrap metal1 $right 5.15 6.0 0.23
        if {$flip} {
            rect metal1 [expr {$left - 0.115}] 5.15 [expr {$edge + 0.3}] 5.45
            rect metal1 [expr {$x - 0.145}] 7.705 [expr {$edge + 0.3}] 7.935
        } else {
            rect metal1 [expr {$edge - 0.3}] 5.15 [expr {$right + 0.115}] 5.45
            rect metal1 [expr {$edge - 0.3}] 7.705 [expr {$x + 0.145}] 7.935
        }
        continue
    }

    # Drains on the outer side of each finger, away from the crossings
    if {$flip} {
        set source $left
        set drain  $right
    } else {
        set source $right
        set drain  $left
    }

    # Left of the axis M2 uses the lower tracks, right of it M3 does
    set lower [expr {($kind eq "A") != $flip}]
    set drain_track [expr {$lower ? $t_d1 : $t_d2}]
    set gate_track  [expr {$lower ? $t_g1 : $t_g2}]

    vstrap metal1 $source [expr {$t_tail - 0.16}] 6.0 0.23
    via1 $source $t_tail
    vstrap metal1 $drain [expr {$drain_track - 0.16}] 6.0 0.23
    via1 $drain $drain_track
    vstrap metal1 $x 7.705 [expr {$gate_track + 0.16}] 0.29
    via1 $x $gate_track
}

# Pair buses, crossed at the axis so that fp and fn (and in_p and in_n)
# see mirrored surroundings
set outer  [expr {3.5 * $pitch + $sd_pair + 0.16}]
set inner  [expr {2.5 * $pitch + $sd_pair + 0.16}]
set source [expr {3.5 * $pitch - $sd_pair + 0.16}]
hstrap metal2 $t_tail [expr {$axis - $source}] [expr {$axis + $source}]
hstrap metal2 $t_d1 [expr {$axis - $outer}] [expr {$axis + 0.1}]
hstrap metal2 $t_d1 [expr {$axis + 0.4}] [expr {$axis + $outer}]
hstrap metal2 $t_d2 [expr {$axis - $inner}] [expr {$axis - 0.4}]
hstrap metal2 $t_d2 [expr {$axis - 0.1}] [expr {$axis + $inner}]
hstrap metal2 $t_g1 [expr {$axis - $v_in - 0.2}] [expr {$axis - 0.44}]
hstrap metal2 $t_g1 [expr {$axis - 0.1}] [expr {$axis + $v_in + 0.2}]
hstrap metal2 $t_g2 [expr {$axis - 2.5 * $pitch - 0.16}] [expr {$axis + 0.1}]
hstrap metal2 $t_g2 [expr {$axis + 0.4}] [expr {$axis + 2.5 * $pitch + 0.16}]
twist $t_d1 $t_d2 0.6 1
twist $t_g1 $t_g2 0.6

# ------------------------------------------------------------------------------
# Latch NMOS M4, M5 with dummies
# ------------------------------------------------------------------------------

place $latn_device m4 [expr {$axis - 0.6}] $y_latch
place $latn_device m5 [expr {$axis + 0.6}] $y_latch 1
place $latn_device latch_dummy_left  [expr {$axis - 1.8}] $y_latch
place $latn_device latch_dummy_right [expr {$axis + 1.8}] $y_latch 1

foreach side {-1 1} {
    set x [expr {$axis + $side * 0.6}]
    set source [expr {$x + $side * $sd_latn}]
    set drain  [expr {$x - $side * $sd_latn}]
    vstrap metal1 $source [expr {$t_fl - 0.16}] 10.6 0.23
    via1 $source $t_fl
    vstrap metal1 $drain [expr {$t_sl - 0.16}] 10.6 0.23
    via1 $drain $t_sl

    # Dummy tied to the edge vss strap
    set x [expr {$axis + $side * 1.8}]
    set edge [expr {$axis + $side * 6.45}]
    vstrap metal1 [expr {$x - $sd_latn}] 10.0 10.6 0.23
    vstrap metal1 [expr {$x + $sd_latn}] 10.0 10.6 0.23
    if {$side < 0} {
        rect metal1 [expr {$edge - 0.3}] 10.0 [expr {$x + $sd_latn + 0.115}] 10.3
        rect metal1 [expr {$edge - 0.3}] 12.605 [expr {$x + 0.145}] 12.835
    } else {
        rect metal1 [expr {$x - $sd_latn - 0.115}] 10.0 [expr {$edge + 0.3}] 10.3
        rect metal1 [expr {$x - 0.145}] 12.605 [expr {$edge + 0.3}] 12.835
    }
}

hstrap metal2 $t_fl [expr {$axis - $v_f - 0.2}] [expr {$axis - 0.6 - $sd_latn + 0.16}]
hstrap metal2 $t_fl [expr {$axis + 0.6 + $sd_latn - 0.16}] [expr {$axis + $v_f + 0.2}]
hstrap metal2 $t_sl [expr {$axis - $v_s - 0.2}] [expr {$axis - 0.6 + $sd_latn + 0.16}]
hstrap metal2 $t_sl [expr {$axis + 0.6 - $sd_latn - 0.16}] [expr {$axis + $v_s + 0.2}]

# ------------------------------------------------------------------------------
# PMOS row: D M10 M8 M6 | M7 M9 M11 D
# ------------------------------------------------------------------------------

set pmos_order {D M10 M8 M6 M7 M9 M11 D}
for {set k 0} {$k < 8} {incr k} {
    set x    [expr {$axis + ($k - 3.5) * $pitch}]
    set name [lindex $pmos_order $k]
    set flip [expr {$k > 3}]
    set side [expr {$flip ? 1 : -1}]
    if {$name eq "M6" || $name eq "M7"} {
        set definition $latp_device
        set offset $sd_latp
    } else {
        set definition $pre_device
        set offset $sd_pre
    }
    if {$name eq "D"} {
        place $definition pmos_dummy_$k $x $y_pmos $flip
    } else {
        place $definition [string tolower $name] $x $y_pmos $flip
    }

    set source [expr {$x + $side * $offset}]
    set drain  [expr {$x - $side * $offset}]
    vstrap metal1 $source 17.0 18.8 0.23

    if {$name eq "D"} {
        vstrap metal1 $drain 17.0 18.8 0.23
        set edge [expr {$axis + $side * 5.15}]
        if {$flip} {
            rect metal1 [expr {$x - 0.145}] 14.745 [expr {$edge + 0.15}] 14.975
        } else {
            rect metal1 [expr {$edge - 0.15}] 14.745 [expr {$x + 0.145}] 14.975
        }
        vstrap metal1 $edge 14.745 18.8 0.3
        continue
    }

    if {$name eq "M10" || $name eq "M11"} {
        set track $t_fu
    } else {
        set track $t_su
    }
    vstrap metal1 $drain 17.0 [expr {$track + 0.16}] 0.23
    via1 $drain $track

    # Precharge gates to the clock bus
    if {$name ne "M6" && $name ne "M7"} {
        vstrap metal1 $x [expr {$t_rnx - 0.16}] 14.975 0.29
        via1 $x $t_clk
    }
}

hstrap metal2 $t_fu [expr {$axis - $v_f - 0.2}] [expr {$axis - 2.5 * $pitch + $sd_pre + 0.16}]
hstrap metal2 $t_fu [expr {$axis + 2.5 * $pitch - $sd_pre - 0.16}] [expr {$axis + $v_f + 0.2}]
hstrap metal2 $t_su [expr {$axis - $v_s - 0.2}] [expr {$axis - 0.6 + $sd_latp + 0.16}]
hstrap metal2 $t_su [expr {$axis + 0.6 - $sd_latp - 0.16}] [expr {$axis + $v_s + 0.2}]

# ------------------------------------------------------------------------------
# Cross-coupled gates and clock bus
# ------------------------------------------------------------------------------

# M4 and M6 gates (rn) on the left, M5 and M7 gates (sn) on the right. The
# clock bus runs between the rn and sn tracks, so it couples to both alike.
vstrap metal1 [expr {$axis - 0.6}] 12.605 14.975 0.29
vstrap metal1 [expr {$axis + 0.6}] 12.605 14.975 0.29
via1 [expr {$axis + 0.6}] $t_snx
via1 [expr {$axis - 0.6}] $t_rnx
hstrap metal2 $t_snx [expr {$axis - $v_s - 0.2}] [expr {$axis + 0.76}]
hstrap metal2 $t_rnx [expr {$axis - 0.76}] [expr {$axis + $v_s + 0.2}]

hstrap metal2 $t_clk [expr {$axis - 2.5 * $pitch - 0.16}] [expr {$axis + 2.5 * $pitch + 0.16}]

# ------------------------------------------------------------------------------
# Vertical nets
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    set x [expr {$axis + $side * $v_f}]
    vstrap metal3 $x [expr {$t_d1 - 0.2}] [expr {$t_fu + 0.2}]
    via2 $x $t_d1
    via2 $x $t_fl
    via2 $x $t_fu

    set x [expr {$axis + $side * $v_s}]
    vstrap metal3 $x [expr {$t_sl - 0.2}] [expr {$t_su + 0.2}]
    via2 $x $t_sl
    via2 $x [expr {$side < 0 ? $t_snx : $t_rnx}]
    via2 $x $t_su

    # Inputs on met4, clear of the fp and fn verticals and of the clock
    set x [expr {$axis + $side * $v_in}]
    vstrap metal4 $x [expr {$t_g1 - 0.2}] $height
    via2 $x $t_g1
    via3 $x $t_g1
    via2 $x 22.1
    via3 $x 22.1
    rect metal2 [expr {$x - 0.2}] 21.9 [expr {$x + 0.2}] $height
}

# ------------------------------------------------------------------------------
# SR latch: two kit nand2_2 and a tap cell, flipped so VPWR sits on the vdd strap
# ------------------------------------------------------------------------------

area [expr {$axis - 2.53}] $y_top [expr {$axis - 2.53}] $y_top
getcell sky130_fd_sc_hd__nand2_2 v child 0 0
identify x1
area [expr {$axis - 0.23}] $y_top [expr {$axis - 0.23}] $y_top
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 v child 0 0
identify tap
area [expr {$axis + 2.53}] $y_top [expr {$axis + 2.53}] $y_top
getcell sky130_fd_sc_hd__nand2_2 180 child 0 0
identify x2

# Pin positions in the flipped cells
set y_pin  [expr {$y_top - 1.16}]
set x_b    2.27
set x_a    1.26
set x_y    0.455
foreach side {-1 1} {
    foreach offset [list $x_b $x_a $x_y] {
        set x [expr {$axis + $side * $offset}]
        mcon $x $y_pin
        via1 $x $y_pin
    }

    # B from sn (x1) and rn (x2)
    vstrap metal2 [expr {$axis + $side * $x_b}] [expr {$t_su - 0.16}] [expr {$y_pin + 0.16}] 0.32
}

# Each Y runs up to the lower track and each A to the upper one. out_p
# crosses to the right on met3 and out_n steps down at the axis.
foreach side {-1 1} {
    vstrap metal2 [expr {$axis + $side * $x_y}] [expr {$y_pin - 0.16}] [expr {$t_o1 + 0.16}] 0.32
    vstrap metal2 [expr {$axis + $side * $x_a}] [expr {$y_pin - 0.16}] $height 0.32
    hstrap metal2 $t_o2 [expr {$axis + $side * ($x_a + 0.16)}] [expr {$axis + $side * ($side < 0 ? -0.1 : 0.4)}]
}
hstrap metal2 $t_o1 [expr {$axis - 0.8}] [expr {$axis - $x_y + 0.16}]
hstrap metal2 $t_o1 [expr {$axis - 0.1}] [expr {$axis + $x_y + 0.16}]
twist $t_o1 $t_o2 0.6

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

pin in_p  metal2 [expr {$axis - $v_in - 0.2}] 22.0 [expr {$axis - $v_in + 0.2}] $height 1
pin in_n  metal2 [expr {$axis + $v_in - 0.2}] 22.0 [expr {$axis + $v_in + 0.2}] $height 2
pin clk   metal2 [expr {$axis - 0.2}] 0 [expr {$axis + 0.2}] 0.1 3
pin out_p metal2 [expr {$axis + $x_a - 0.16}] 22.2 [expr {$axis + $x_a + 0.16}] $height 4
pin out_n metal2 [expr {$axis - $x_a - 0.16}] 22.2 [expr {$axis - $x_a + 0.16}] $height 5
pin vdd   metal1 0 18.56 $width 19.04 6
pin vss   metal1 0 0 $width 0.5 7

netname tail metal2 [expr {$axis - 0.16}] 3.7 [expr {$axis + 0.16}] 3.8
netname fp   metal3 [expr {$axis - $v_f - 0.2}] 7.0 [expr {$axis - $v_f + 0.2}] 7.1
netname fn   metal3 [expr {$axis + $v_f - 0.2}] 7.0 [expr {$axis + $v_f + 0.2}] 7.1
netname sn   metal3 [expr {$axis - $v_s - 0.2}] 16.0 [expr {$axis - $v_s + 0.2}] 16.1
netname rn   metal3 [expr {$axis + $v_s - 0.2}] 16.0 [expr {$axis + $v_s + 0.2}] 16.1

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Only this cell and its generated devices are written, because a plain
# writeall saves the kit cells back into the PDK
select top cell
set generated {}
foreach cell [cellname list children strongarm_slicer] {
    if {[string match sky130_fd_pr__* $cell]} { lappend generated $cell }
}
writeall force strongarm_slicer {*}$generated
gds write strongarm_slicer
quit -noprompt
