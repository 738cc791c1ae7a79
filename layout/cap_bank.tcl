# ----------------------------------------------------------------------------
# cap_bank.tcl    band bank layout, five unit-slice bits
# ----------------------------------------------------------------------------

# fixed MIM, as XCF in xschem/cap_bank.sch
set fixed_w 3.3
set fixed_l 3.3

# slice pitch and columns, um
# The p half lies at negative x and the n half is its mirror image, so every
# x below is a p-side place and paint_pair draws both.
set pitch      4.26
set pull_dx    2.03
set pull_dy    0.60
set mim_x      -5.20
set strap_x    -4.30
set ground_x   -2.10
set bus_x1     -10.00
set bus_x2     -9.00
set bottom     -6.00
array set bit_x {4 0.0 3 -0.7 2 0.7 1 -1.4 0 1.4}

# rows of each bit, bit 0 lowest
set first_row  {0 1 3 7 15}
set row_count  {1 2 4 8 16}

# bias resistors, column and centre height of each bit
set resistor_x {-11.50 -13.50 -11.50 -13.50 -11.50}
set resistor_y {7.80 14.20 27.60 37.50 75.00}

proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc paint_pair {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# vias with their metal, centred on x y
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.20}] [expr {$y - 0.19}] [expr {$x + 0.20}] [expr {$y + 0.19}]
    paint_box metal2 [expr {$x - 0.20}] [expr {$y - 0.19}] [expr {$x + 0.20}] [expr {$y + 0.19}]
    paint_box via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.23}] [expr {$y - 0.19}] [expr {$x + 0.23}] [expr {$y + 0.19}]
    paint_box metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    paint_box via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via_pair {kind x y} {
    $kind $x $y
    $kind [expr {-$x}] $y
}

proc place {cell x y {transform ""}} {
    if {$transform eq ""} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $transform child 0 0 parent [grid $x]um [grid $y]um
    }
}

# kit devices
# A cap_bank.mag left by an earlier run would be loaded under the new paint,
# so the cell is built from an empty file.
file delete -force cap_bank.mag
load cap_bank
box 0 0 0 0
set unit_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 2.35 l 2.35]
set fixed_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $fixed_w l $fixed_l]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 3 l 0.15 nf 1 topc 0 botc 1 viagt 100 viagb 100]
set pull [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 topc 0 botc 1 viagt 100]
set bias [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l 13.6 viagr 100]
load cap_bank

# slices
# Each slice holds the switch on the axis, a pull-down and a unit MIM on each
# side, and shares its guard ring edges with the slices above and below.
set rows 0
foreach bit {0 1 2 3 4} {
    set first [lindex $first_row $bit]
    set count [lindex $row_count $bit]
    for {set row $first} {$row < $first + $count} {incr row} {
        set y [expr {$row * $pitch}]
        set rows [expr {$row + 1}]

        # devices
        place $switch 0 $y
        place $pull [expr {-$pull_dx}] [expr {$y + $pull_dy}]
        place $pull $pull_dx [expr {$y + $pull_dy}]
        place $unit_cap $mim_x $y
        place $unit_cap [expr {-$mim_x}] $y h

        # drain bar, switch to pull-down, and its via to the strap
        paint_pair metal1 -1.925 [expr {$y + 0.60}] -0.105 [expr {$y + 0.92}]
        via_pair via1 -0.75 [expr {$y + 0.76}]
        paint_pair metal2 $strap_x [expr {$y + 0.57}] -0.55 [expr {$y + 0.95}]
        via_pair via2 $strap_x $y

        # pull-down source to its ring, and the ring to the ground rail
        paint_pair locali -2.90 [expr {$y + $pull_dy + 0.08}] -2.20 [expr {$y + $pull_dy + 0.25}]
        paint_pair metal1 -2.50 [expr {$y + 1.40}] -2.20 [expr {$y + 2.10}]

        # gates to the bit line
        paint_pair metal1 -2.10 [expr {$y - 1.735}] -1.96 [expr {$y + $pull_dy - 0.25}]
        paint_box metal1 -2.10 [expr {$y - 1.735}] 2.10 [expr {$y - 1.505}]
        set x $bit_x($bit)
        via1 $x [expr {$y - 1.68}]
        via2 $x [expr {$y - 1.68}]

        # unit MIM top plate to the bus
        paint_pair metal4 $bus_x2 [expr {$y - 0.50}] [expr {$mim_x - 1.60}] [expr {$y + 0.50}]
    }

    # strap joining the bit's bottom plates
    set low  [expr {$first * $pitch - 1.00}]
    set high [expr {($first + $count - 1) * $pitch + 1.00}]
    paint_pair metal2 [expr {$strap_x - 0.25}] $low [expr {$strap_x + 0.25}] $high

    # bit line
    set x $bit_x($bit)
    paint_box metal3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$high - 2.50}]
    box [grid [expr {$x - 0.15}]]um [grid $bottom]um [grid [expr {$x + 0.15}]]um [grid [expr {$bottom + 0.30}]]um
    label b$bit s metal3
    port make [expr {7 - $bit}]

    # bias resistors, bottom end to the strap, top end to the bus
    set column [lindex $resistor_x $bit]
    set centre [lindex $resistor_y $bit]
    place $bias $column $centre
    place $bias [expr {-$column}] $centre
    set low_end  [expr {$centre - 7.80}]
    set high_end [expr {$centre + 7.80}]
    via_pair via1 $column $low_end
    paint_pair metal2 $column [expr {$low_end - 0.19}] $strap_x [expr {$low_end + 0.19}]
    set bus_middle [expr {($bus_x1 + $bus_x2)/2}]
    via_pair via1 $column $high_end
    paint_pair metal2 $column [expr {$high_end - 0.19}] $bus_middle [expr {$high_end + 0.19}]
    via_pair via2 $bus_middle $high_end
    via_pair via3 $bus_middle $high_end
}

# ground rails between slices, with the ground lines
set top_row [expr {($rows - 1) * $pitch}]
for {set row 0} {$row <= $rows} {incr row} {
    set y [expr {$row * $pitch - $pitch / 2.0}]
    paint_pair metal1 $ground_x [expr {$y - 0.115}] -0.60 [expr {$y + 0.115}]
    via_pair via1 $ground_x $y
    via_pair via2 $ground_x $y
}
# Four rails run on to the resistor rings, between their ends.
foreach {row x} {3 -12.76 7 -10.76 10 -12.76 18 -10.76} {
    set y [expr {$row * $pitch - $pitch / 2.0}]
    paint_pair metal1 [expr {$x - 0.10}] [expr {$y - 0.115}] $ground_x [expr {$y + 0.115}]
}
set ground_top [expr {$top_row + $pitch / 2.0 + 0.20}]
paint_pair metal3 [expr {$ground_x - 0.15}] $bottom [expr {$ground_x + 0.15}] $ground_top
box [grid [expr {$ground_x - 0.15}]]um [grid $bottom]um [grid [expr {$ground_x + 0.15}]]um [grid [expr {$bottom + 0.30}]]um
label vss s metal3
port make 8

# fixed MIM above the slices, top plate to outp, bottom plate to outn
set fixed_y [expr {$ground_top + 1.60 + $fixed_l / 2.0 + 0.20}]
place $fixed_cap 0 $fixed_y
paint_box metal4 $bus_x2 [expr {$fixed_y - 1.00}] [expr {-$fixed_w / 2.0 - 0.40}] [expr {$fixed_y + 1.00}]
paint_box metal4 [expr {$fixed_w / 2.0 + 0.60}] [expr {$fixed_y - 1.00}] [expr {-$bus_x2}] [expr {$fixed_y + 1.00}]

# tank buses
set bus_top [expr {$fixed_y + $fixed_l / 2.0 + 1.00}]
paint_pair metal4 $bus_x1 [expr {$bottom + 2.00}] $bus_x2 $bus_top
box [grid $bus_x1]um [grid [expr {$bus_top - 1.00}]]um [grid $bus_x2]um [grid $bus_top]um
label outp n metal4
port make 1
box [grid [expr {-$bus_x2}]]um [grid [expr {$bus_top - 1.00}]]um [grid [expr {-$bus_x1}]]um [grid $bus_top]um
label outn n metal4
port make 2

gds write cap_bank
quit -noprompt
