# ------------------------------------------------------------------------------
# cml_to_cmos.tcl  CML-to-CMOS converter with clock gate
# ------------------------------------------------------------------------------

# Cell 20.00 x 31.20 um, origin lower left, mirror axis at x = 10.00 um

set width   20.0
set height  31.2

# A cml_to_cmos.mag left in the folder would be loaded instead of a new cell
file delete -force cml_to_cmos.mag
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load cml_to_cmos
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers, coordinates in um
# ------------------------------------------------------------------------------

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc area {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# Centred pad of width w and height h
proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc mcon {x y} {
    pad mcon   $x $y 0.17 0.17
    pad metal1 $x $y 0.23 0.29
}

proc via1 {x y} {
    pad via1   $x $y 0.26 0.26
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
}

proc via2 {x y} {
    pad via2   $x $y 0.28 0.28
    pad metal2 $x $y 0.28 0.37
    pad metal3 $x $y 0.34 0.34
}

proc via3 {x y} {
    pad via3   $x $y 0.32 0.32
    pad metal3 $x $y 0.32 0.38
    pad metal4 $x $y 0.40 0.40
}

# Kit device generator, bounding box centred on (x, y)
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [expr {[um $x] - ($x0 + $x1) / 2}]
    set dy [expr {[um $y] - ($y0 + $y1) / 2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

# MOS cells with one gate contact, placed by the bottom of their diffusion.
# Their bounding box is not centred on the diffusion.
proc nfet {name x bottom w} {
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$bottom + $w / 2.0 + 0.155}] \
        w $w l 0.15 nf 1 guard 0 botc 0
}

proc pfet {name x bottom w} {
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$bottom + $w / 2.0 - 0.095}] \
        w $w l 0.15 nf 1 guard 0 topc 0
}

# Kit standard cell, flipped so that VPWR is at the bottom of the row
proc stdcell {name cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    set use [getcell sky130_fd_sc_hd__$cell v]
    select cell $use
    identify $name
    select clear
}

# Latch D input, contacted at the upper edge of the pin with its via above
proc latch_input {x} {
    pad mcon   $x 29.725 0.17 0.17
    pad metal1 $x 29.725 0.29 0.23
    rect metal1 [expr {$x - 0.13}] 29.61 [expr {$x + 0.13}] 30.46
    via1 $x 30.3
}

proc ptap {x0 x1 y} {
    rect psubdiff     $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect psubdiffcont [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect locali       [expr {$x0 + 0.05}] [expr {$y - 0.17}] [expr {$x1 - 0.05}] [expr {$y + 0.17}]
    rect mcon         [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# Kept narrow, so that it clears both the PMOS diffusion below and the kit
# cells' implant and rail above
proc ntap {x0 x1 y} {
    rect nsubdiff     $x0 [expr {$y - 0.175}] $x1 [expr {$y + 0.175}]
    rect nsubdiffcont [expr {$x0 + 0.15}] [expr {$y - 0.085}] [expr {$x1 - 0.15}] [expr {$y + 0.085}]
    rect locali       [expr {$x0 + 0.05}] [expr {$y - 0.1}] [expr {$x1 - 0.05}] [expr {$y + 0.1}]
    rect mcon         [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

proc pin {name layer index x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Supply straps and substrate ties
# ------------------------------------------------------------------------------

rect metal1 0 0.0   $width 0.6
rect metal1 0 12.7  $width 13.3
rect metal1 0 27.45 $width 28.44
rect metal1 0 30.64 $width $height

# the bottom tie sits high enough to keep its implant inside the cell
ptap 0.3 19.7 0.375
ptap 0.3 19.7 13.0

rect nwell 0 18.5 $width 28.6
ntap 0.3 19.7 27.675

# vss spines join the three vss straps at both edges
foreach x {0.35 19.65} {
    rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
    foreach y {0.3 13.0 30.92} {
        via1 $x $y
    }
}

# ------------------------------------------------------------------------------
# Input pair, common centroid
# ------------------------------------------------------------------------------

# Each two-finger cell holds one finger of M15 (A) and one of M16 (B). The
# right cell is wired as the mirror, so the row reads A B B A. Dummies at
# both ends give the outer fingers the same neighbours as the inner ones.

set row 2.6
device pair_left  sky130_fd_pr__nfet_01v8  9.015 $row w 2 l 0.3 nf 2 guard 0
device pair_right sky130_fd_pr__nfet_01v8 10.985 $row w 2 l 0.3 nf 2 guard 0
device dummy_left  sky130_fd_pr__nfet_01v8  7.34 $row w 2 l 0.3 nf 1 guard 0
device dummy_right sky130_fd_pr__nfet_01v8 12.66 $row w 2 l 0.3 nf 1 guard 0

# dummies tied to vss
rect metal1  6.93 0.6  7.75 3.99
rect metal1 12.25 0.6 13.07 3.99

# unused top gate contacts, grown to the metal1 minimum area
foreach x {8.72 9.31 10.69 11.28} {
    rect metal1 [expr {$x - 0.145}] 3.76 [expr {$x + 0.145}] 4.1
}

# in_p to the outer gates through a metal3 bar below the row
foreach x {8.72 11.28} {
    rect metal1 [expr {$x - 0.145}] 0.82 [expr {$x + 0.145}] 1.44
    via1 $x 0.98
    via2 $x 0.98
}
rect metal3 8.5 0.8 11.5 1.16
via2 9.4 0.98
rect metal2 9.3 0 9.5 1.1

# in_n to the inner gates on metal1
rect metal1 9.165 1.14 10.835 1.44
via1 10.6 1.29
rect metal2 10.5 0 10.7 1.4

# op from the two inner drains
rect metal1 9.49 1.85 10.51 2.15
via1 10.0 2.0
rect metal2 9.87 1.9 18.1 2.1

# on from the two outer drains
foreach x {8.425 11.575} {
    via1 $x 3.2
    via2 $x 3.2
}
rect metal3 1.75 3.05 11.8 3.35

# tail from both sources up to R5
via1  9.015 3.2
via1 10.985 3.2
rect metal2 8.885 3.1 11.115 3.3
rect metal2 9.9 3.1 10.1 5.0
via1 10.0 4.9

# ------------------------------------------------------------------------------
# Pair loads, tail and bias resistors
# ------------------------------------------------------------------------------

device R3 sky130_fd_pr__res_high_po_0p69  2.0 6.6  l 6.8 guard 0
device R4 sky130_fd_pr__res_high_po_0p69 18.0 6.6  l 6.8 guard 0
device R5 sky130_fd_pr__res_high_po_0p69 10.0 7.68 l 2.2 guard 0
device R2 sky130_fd_pr__res_xhigh_po_0p35  8.5 8.43 l 3.5 guard 0
device R1 sky130_fd_pr__res_xhigh_po_0p35 11.5 8.43 l 3.5 guard 0

# load resistor bottoms to on and op
via1  2.0 3.2
via2  2.0 3.2
via1 18.0 2.0

# load resistor tops to vdd
foreach x {2.0 18.0} {
    via1 $x 11.5
    rect metal2 [expr {$x - 0.1}] 11.5 [expr {$x + 0.1}] 27.9
    via1 $x 27.9
}

# R5 top to vss
rect metal1 9.705 10.8 10.295 12.7

# vrep from the bias resistor tops to the replica
via1  8.5 11.5
via1 11.5 11.5
rect metal2 8.4 11.4 11.6 11.6
rect metal2 9.9 11.4 10.1 18.4

# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------

# C2 is the mirror of C1, so both bottom plate contacts face the cell edge
device C1 sky130_fd_pr__cap_mim_m3_1 16.23 7.3 w 5 l 5
device C2 sky130_fd_pr__cap_mim_m3_1  3.77 7.3 w 5 l 5
select cell C2
sideways
select clear

# top plates to op and on
via2 13.4 2.0
via3 13.4 2.0
pad metal3 13.4 2.0 0.5 0.5
rect metal4 13.2 1.8 13.6 5.2
via3 6.6 3.2
rect metal4 6.4 3.0 6.8 5.2

# bottom plates to xp and xn, the bias resistors and the risers
rect metal3 11.3 5.0 12.9 5.6
via1 11.5 5.3
via2 11.5 5.3
via2 12.1 5.3
rect metal2 12.0 5.3 12.2 18.4
rect metal3 7.1 5.0 8.7 5.6
via1 8.5 5.3
via2 8.5 5.3
via2 7.9 5.3
rect metal2 7.8 5.3 8.0 18.4

# ------------------------------------------------------------------------------
# Gain, replica, restoring and keeper devices
# ------------------------------------------------------------------------------

# NMOS diffusions start at y = 13.6 and PMOS diffusions at y = 19.2. In the
# right half the drain is the right-hand strip of each device, and the left
# half is its mirror.

set nrow 13.6
set prow 19.2

nfet M9   3.4 $nrow 0.5
pfet M10  3.4 $prow 1
nfet M7   5.4 $nrow 1.2
pfet M8   5.4 $prow 4
nfet M3   7.6 $nrow 4
pfet M4   7.6 $prow 8
nfet M13 10.0 $nrow 4
pfet M14 10.0 $prow 8
nfet M1  12.4 $nrow 4
pfet M2  12.4 $prow 8
nfet M5  14.6 $nrow 1.2
pfet M6  14.6 $prow 4
nfet M11 16.6 $nrow 0.5
pfet M12 16.6 $prow 1

# gate links between the NMOS top contact and the PMOS bottom contact
foreach {x bottom} {3.4 14.26 5.4 14.96 7.6 17.76 10.0 17.76 12.4 17.76 14.6 14.96 16.6 14.26} {
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] 18.995
}

# sources to the straps
foreach x {3.18 5.62 7.82 9.78 12.18 14.38 16.82} {
    rect metal1 [expr {$x - 0.115}] 13.3 [expr {$x + 0.115}] 13.6
}
foreach {x bottom} {3.18 20.2 5.62 23.2 7.82 27.2 9.78 27.2 12.18 27.2 14.38 23.2 16.82 20.2} {
    rect metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] 27.45
}

# replica gate to both drains
rect metal1 10.105 17.6 10.335 19.2
rect metal1 10.0   18.0 10.335 18.8
via1 10.0 18.4

# xp and xn onto the gain gates
rect metal1 11.97 18.24 12.545 18.56
via1 12.1 18.4
rect metal1 7.455 18.24 8.03 18.56
via1 7.9 18.4

# ap and an to the restoring gates
rect metal1 12.505 15.85 14.745 16.15
rect metal1 12.505 19.55 13.43  19.85
rect metal1  5.255 15.85  7.495 16.15
rect metal1  6.57  19.55  7.495 19.85
foreach x {13.3 6.7} {
    via1 $x 16.0
    via1 $x 19.7
    rect metal2 [expr {$x - 0.1}] 16.0 [expr {$x + 0.1}] 19.7
}

# bp and bn, restoring and keeper drains
rect metal1 14.705 13.7  16.495 14.0
rect metal1 14.705 19.55 16.495 19.85
rect metal1  3.505 13.7   5.295 14.0
rect metal1  3.505 19.55  5.295 19.85
foreach x {15.6 4.4} {
    via1 $x 13.85
    via1 $x 19.7
    rect metal2 [expr {$x - 0.1}] 13.85 [expr {$x + 0.1}] 19.7
}

# keeper gates cross over on metal3
via2 4.4 16.0
rect metal3 4.2 15.85 16.8 16.15
via1 16.6 16.0
via2 16.6 16.0
via2 15.6 17.0
rect metal3 3.2 16.85 15.8 17.15
via1 3.4 17.0
via2 3.4 17.0

# ------------------------------------------------------------------------------
# Clock gate, kit cells
# ------------------------------------------------------------------------------

set srow 28.2

stdcell tap_left  tapvpwrvgnd_1  1.0  $srow
stdcell x1        dlxtp_1        1.46 $srow
stdcell x2        dlxtn_1        6.98 $srow
stdcell x3        nand2_2       12.5  $srow
stdcell x4        inv_4         14.8  $srow
stdcell x6        inv_2         17.1  $srow
stdcell tap_right tapvpwrvgnd_1 18.48 $srow

# en to the first latch. The latches carry their own metal1 just below the D
# contact, so each D is reached by a raised contact and a via above it.
rect metal2 0.9 0 1.1 30.4
rect metal2 0.9 30.2 3.185 30.4
latch_input 3.085

# bp up to both latch gates and the NAND
rect metal2 15.5 19.7 15.7 29.55
via2 15.6 29.55
rect metal3 1.5 29.2 15.8 29.9
foreach {x y} {1.695 29.39 7.215 29.73 14.115 29.73} {
    mcon $x $y
    via1 $x $y
    via2 $x $y
}

# en_sync
mcon 6.775 29.05
via1 6.775 29.05
rect metal2 6.675 29.05 6.875 30.4
rect metal2 6.675 30.2 8.68 30.4
latch_input 8.58

# en_gate
mcon 12.295 29.05
mcon 13.195 29.73
rect metal1 12.18 28.9 13.31 29.2
rect metal1 13.08 28.9 13.31 29.875

# out_gated_b
mcon 14.575 29.73
mcon 15.03 29.73
rect metal1 14.46 29.585 15.145 29.875

# out and outb
mcon 16.87 29.73
mcon 17.33 29.73
rect metal1 16.755 29.585 17.445 29.875
rect metal1 16.74 29.585 17.0 30.26
via1 16.87 30.1
rect metal2 16.77 29.94 16.97 $height
mcon 17.79 30.07
via1 17.79 30.1
rect metal2 17.69 29.94 17.89 $height

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin in_p  metal2 1  9.3  0     9.5  0.5
pin in_n  metal2 2 10.5  0    10.7  0.5
pin en    metal2 3  0.9  0     1.1  0.5
pin out   metal2 4 16.77 30.7 16.97 $height
pin outb  metal2 5 17.69 30.7 17.89 $height
pin vdd   metal1 6  5.0  27.45  6.0 28.44
pin vss   metal1 7  5.0  0      6.0 0.6

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Only this cell and its generated devices are written. The kit cells are
# read from the PDK and must never be saved back there.
select top cell
set generated {}
foreach cell [cellname list children cml_to_cmos] {
    if {[string match sky130_fd_pr__* $cell]} {lappend generated $cell}
}
writeall force cml_to_cmos {*}$generated
gds write cml_to_cmos
quit -noprompt
