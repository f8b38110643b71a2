# ------------------------------------------------------------------------------
# dll_fine.tcl : fine unit layout from the kit's device generators
# ------------------------------------------------------------------------------
# Run by make layout in build/layout with the kit's magicrc. Coordinates are
# in um, devices are placed by their own origin.

load dll_fine -force
units internal
snap internal

proc um {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name nf 1 m 1 guard 0 {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Three rows of capacitor units at one column pitch: two rows on in and one on
# out. Each row has its gate bus above it on metal1, and each unit a strap
# below it joining source and drain and a via to its own code line. Code lines
# run down on metal2 to the bottom edge, one track per row in every column.

set pitch   1.6
set column0 4.0
set right   20.8
set bottom  -2.0

# net, origin y, units, then gate bus, strap, via y and code track x
# relative to each unit's origin
set rows {
    {in  5.6 {0 1 3 4 6 7 9 10 12 13 15}     0.315 0.545 -0.82 -0.40 -0.645 -0.45}
    {in  3.6 {16 18 19 21 22 24 25 27 28 30} 0.315 0.545 -0.82 -0.40 -0.645  0.00}
    {out 1.6 {2 5 8 11 14 17 20 23 26 29}    0.355 0.585 -0.86 -0.45 -0.665  0.45}
}

# ------------------------------------------------------------------------------
# Driver inverter
# ------------------------------------------------------------------------------
# One poly gate runs from the pmos down to the nmos, so in reaches the driver
# at the pmos gate contact only.

set driver 1.6
device xp sky130_fd_pr__pfet_01v8 $driver 3.4 w 3.0 l 0.15 topc 1 botc 0
device xn sky130_fd_pr__nfet_01v8_lvt $driver -0.45 w 1.5 l 0.15 topc 0 botc 0
rect poly 1.525 0.30 1.675 1.72

# drains to out
rect metal1 1.705 0.30 1.935 1.72

# pmos source to vdd
rect metal1 0.80 2.00 1.495 2.40
rect metal1 0.80 2.00 1.100 7.00

# nmos source to vss
rect metal1 1.265 -1.90 1.495 -1.20

# in from the gate contact to the in rows
rect metal1 1.455 4.925 3.10 5.155
rect metal1 2.80  3.915 3.10 6.145

# ------------------------------------------------------------------------------
# Capacitor units
# ------------------------------------------------------------------------------

foreach row $rows {
    lassign $row net y units busLow busHigh strapLow strapHigh viaY track
    if {$net eq "in"} {
        set type {w 0.58 l 0.35}
        set busStart 2.80
    } else {
        set type {w 0.66 l 0.5}
        set busStart 1.705
    }
    set column 0
    foreach unit $units {
        set x [expr {$column0 + $column * $pitch}]
        device xc$unit sky130_fd_pr__pfet_01v8_lvt $x $y {*}$type topc 1 botc 0
        rect metal1 [expr {$x - 0.6}] [expr {$y + $strapLow}] [expr {$x + 0.6}] [expr {$y + $strapHigh}]
        set lineX [expr {$x + $track}]
        via1 $lineX [expr {$y + $viaY}]
        rect metal2 [expr {$lineX - 0.1}] $bottom [expr {$lineX + 0.1}] [expr {$y + $viaY}]
        set codeX($unit) $lineX
        incr column
    }
    set busEnd [expr {$column0 + ($column - 1) * $pitch + 0.3}]
    rect metal1 $busStart [expr {$y + $busLow}] $busEnd [expr {$y + $busHigh}]
}

# ------------------------------------------------------------------------------
# Well, taps and rails
# ------------------------------------------------------------------------------
# The nwell of every pmos is tied to vdd by the tap under the top rail. The
# substrate is tapped under the vss rail beside the nmos only.

rect nwell 0.70 0.70 21.0 7.25

rect nsubdiff     0.90 6.600 20.6 7.000
rect nsubdiffcont 1.00 6.715 20.5 6.885
rect locali       0.95 6.635 20.55 6.965
rect viali        1.00 6.715 20.5 6.885
rect metal1       0.90 6.600 $right 7.000

rect psubdiff     0.80 -2.05 3.00 -1.55
rect psubdiffcont 0.90 -1.885 2.90 -1.715
rect locali       0.85 -1.965 2.95 -1.635
rect viali        0.90 -1.885 2.90 -1.715
rect metal1       0.70 -2.00 $right -1.60

# ------------------------------------------------------------------------------
# Ports, in the order of the schematic
# ------------------------------------------------------------------------------

pin in  1 metal1 2.80 5.30 3.10 5.60
pin out 2 metal1 1.705 0.40 1.935 0.70
for {set unit 0} {$unit < 31} {incr unit} {
    set x $codeX($unit)
    pin f$unit [expr {$unit + 3}] metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$bottom + 0.2}]
}
pin vdd 34 metal1 1.00 6.60 1.40 7.00
pin vss 35 metal1 0.70 -2.00 1.10 -1.60

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write dll_fine.gds
quit -noprompt
