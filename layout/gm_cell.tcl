# ----------------------------------------------------------------------------
# gm_cell.tcl    gain cell of one QVCO core, drawn in Magic
# ----------------------------------------------------------------------------

# ------------------------------------------------------------------ sizes ---
# Each transistor is drawn as two pieces of half its fingers.  A resistor of
# W 0 is left out with its capacitor, and its gate nets are then named after
# the driving nets.  Write odd sides as reals, since Tcl halves an integer
# side by integer division and the plate then misses its landing pad.
#                 W (total)  L      nf
array set size {
    cross_n       {42        0.15   8}
    cross_p       {40        0.35   16}
    couple_n      {14.7      0.15   4}
    couple_p      {14        0.35   8}
    mirror        {4         0.5    1}
    tail          {232       0.5    40}
    res_cross     {5.73      0.75}
    res_couple    {5.73      3.1}
    cap_cross     {4.2       4.2}
    cap_couple    {2.0       2.0}
}

# ------------------------------------------------------------------- nets ---
# The pfet gates take the outputs and the coupling inputs directly.
array set net {
    gate_n        cross_gate_n
    gate_p        cross_gate_p
    couple_p      couple_gate_p
    couple_n      couple_gate_n
    p_gate_n      outn
    p_gate_p      outp
    p_couple_p    cplp
    p_couple_n    cpln
}

# ------------------------------------------------------------- wire sizes ---
set out_width     0.8
set out_gap       0.4
set trunk_width   1.0
set trunk_x       2.2
set tail_width    1.6
set row_gap       2.4
set gate_pitch    0.62

# Metal1 covers only the strapped half of each drain strip, which takes about
# 4 fF off each output.  Source strips keep full metal1 against degeneration.
set drain_cover   55

set nfet  sky130_fd_pr__nfet_01v8_lvt
set pfet  sky130_fd_pr__pfet_01v8_lvt
set mfet  sky130_fd_pr__nfet_01v8
set mim   sky130_fd_pr__cap_mim_m3_1

# ---------------------------------------------------------------- helpers ---
# Microns to Magic's internal grid of 5 nm
proc internal {v} { expr {int(round($v * 200.0))} }

proc area {layer x0 y0 x1 y1} {
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
               [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}

# Contact with its metals grown around it
proc cut {kind x0 y0 x1 y1} {
    array set lower {mcon {} via1 m1 via2 m2 via3 m3}
    array set upper {mcon m1 via1 m2 via2 m3 via3 m4}
    array set grow  {mcon 0.06 via1 0.03 via2 0.045 via3 0.03}
    set g $grow($kind)
    foreach layer [list $lower($kind) $upper($kind)] {
        if {$layer ne ""} {
            area $layer [expr {min($x0,$x1) - $g}] [expr {min($y0,$y1) - $g}] \
                        [expr {max($x0,$x1) + $g}] [expr {max($y0,$y1) + $g}]
        }
    }
    area $kind $x0 $y0 $x1 $y1
}

proc stack {x0 y0 x1 y1 from to} {
    set layers {m1 m2 m3 m4}
    set vias   {via1 via2 via3}
    for {set k [lsearch $layers $from]} {$k < [lsearch $layers $to]} {incr k} {
        cut [lindex $vias $k] $x0 $y0 $x1 $y1
    }
}

# Place a kit device centred on (x, y), mirrored when side > 0
proc device {name model x y side args} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$args
    select cell $name
    set b [box values]
    move e [expr {[internal $x] - ([lindex $b 0] + [lindex $b 2]) / 2}]
    move n [expr {[internal $y] - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$side > 0} { sideways }
    select clear
}

# Geometry of a generated transistor, with offsets read from the generator's
# own output: finger pitch, gate pad and guard ring centres.
proc geometry {model w l nf} {
    set pitch [expr {max($l, 0.19) + 0.29}]
    set half  [expr {$w / 2.0}]
    if {[string match *pfet* $model]} {
        set pad  [expr {$half + 0.32}]
        set ring [expr {$half + 0.83}]
    } else {
        set pad  [expr {$half + 0.275}]
        set ring [expr {$half + 0.785}]
    }
    set ring_side [expr {$nf / 2.0 * $pitch + 0.57}]
    return [list pitch $pitch half $half pad $pad ring $ring ring_side $ring_side]
}

# Port label on metal, numbered in the schematic's order
proc pin {name layer x0 y0 x1 y1 {index 0}} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    label $name c $layer
    if {$index > 0} {
        select area label
        port make $index
        select clear
    }
}

# ----------------------------------------------------------------- pieces ---
# One transistor piece with its source and drain straps (metal2), its gate
# straps (metal1) and a gate jumper (metal2) over the ring on the side given
# by side.  dir points from the piece to its drain wiring.  The targets are
# the y ends of the drain tab, the source tab and the jumper.  Below 0.26 um
# the generator puts gate contacts on alternate finger ends and joins none,
# so the jumper joins the straps of both ends.
proc piece {name model w l nf x y side dir drain_to source_to gate_to {opts {}}} {
    array set o {jumper 1 straps {1 -1} from -1 ties -1}
    array set o $opts
    # A piece of one finger has its drain on the generator's drain strip, so
    # the shortened metal1 is asked of viadrn rather than viasrc.
    set c     $::drain_cover
    set cover [expr {$nf % 2 ? "viadrn" : "viasrc"}]
    device $name $model $x $y $side w $w l $l nf $nf \
        $cover [expr {$dir > 0 ? "-$c" : "+$c"}]
    array set g [geometry $model $w $l $nf]

    # source and drain straps, the drains on the generator's source strips
    set d {}
    set s {}
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + $side * ($k - $nf / 2.0) * $g(pitch)}]
        if {$k % 2} { lappend d $sx } else { lappend s $sx }
    }
    foreach xs $d { cut via1 [expr {$xs - 0.13}] [expr {$y + $dir * 0.28}] \
                             [expr {$xs + 0.13}] [expr {$y + $dir * ($g(half) - 0.08)}] }
    foreach xs $s { cut via1 [expr {$xs - 0.13}] [expr {$y - $dir * 0.28}] \
                             [expr {$xs + 0.13}] [expr {$y - $dir * ($g(half) - 0.08)}] }
    area m2 [expr {[tcl::mathfunc::min {*}$d] - 0.16}] [expr {$y + $dir * 0.25}] \
            [expr {[tcl::mathfunc::max {*}$d] + 0.16}] [expr {$y + $dir * ($g(half) - 0.05)}]
    area m2 [expr {[tcl::mathfunc::min {*}$s] - 0.16}] [expr {$y - $dir * 0.25}] \
            [expr {[tcl::mathfunc::max {*}$s] + 0.16}] [expr {$y - $dir * ($g(half) - 0.05)}]

    # Tabs out of the straps stay under 3 um wide, since wider ones joined to
    # a bus make wide-metal halos that fail met2.3a in Magic.
    set tab [expr {min($nf * $g(pitch) / 2.0 + 0.16, 1.0)}]
    set tab [expr {max($tab, 0.3)}]
    set dx0 [expr {$x - $tab}]
    set dx1 [expr {$x + $tab}]
    set sx0 [expr {$x - $tab}]
    set sx1 [expr {$x + $tab}]
    area m2 $dx0 [expr {$y + $dir * 0.25}] $dx1 $drain_to
    area m2 $sx0 [expr {$y - $dir * 0.25}] $sx1 $source_to

    # gate straps
    set far [expr {$x - $side * (($nf - 1) / 2.0 * $g(pitch) + 0.17)}]
    set jx  [expr {$x + $side * $g(ring_side)}]
    foreach e $o(straps) {
        set yp [expr {$y + $e * $dir * $g(pad)}]
        if {$o(jumper) && $e >= $o(from)} {
            area m1 $far [expr {$yp - 0.13}] $jx [expr {$yp + 0.13}]
            cut via1 [expr {$jx - 0.13}] [expr {$yp - 0.13}] [expr {$jx + 0.13}] [expr {$yp + 0.13}]
        } else {
            set near [expr {$x + $side * (($nf - 1) / 2.0 * $g(pitch) + 0.17)}]
            area m1 $far [expr {$yp - 0.13}] $near [expr {$yp + 0.13}]
        }
    }
    if {$o(jumper)} {
        area m2 [expr {$jx - 0.16}] [expr {$y + $o(from) * $dir * ($g(pad) + 0.16)}] [expr {$jx + 0.16}] $gate_to
    }

    # substrate or well ties on the ring
    foreach e $o(ties) {
        set yr [expr {$y + $e * $dir * $g(ring)}]
        set cx [expr {$g(ring_side) - 0.45}]
        area mcon [expr {$x - $cx}] [expr {$yr - 0.085}] [expr {$x + $cx}] [expr {$yr + 0.085}]
        area m1   [expr {$x - $g(ring_side) - 0.085}] [expr {$yr - 0.16}] \
                  [expr {$x + $g(ring_side) + 0.085}] [expr {$yr + 0.16}]
    }
    return [list $dx0 $dx1 $jx $sx0 $sx1]
}

# ------------------------------------------------------------------ block ---
# Two rows of pieces about a shared source bus at y, the upper row draining
# up and the lower row down, each pair placed across the diagonal.  Output
# tracks (metal3) and gate tracks (metal1) run in the region beyond each row.
proc block {kind y upper lower upper_tracks lower_tracks} {
    global size net out_width out_gap trunk_x trunk_width row_gap gate_pitch span
    set model [expr {$kind eq "n" ? $::nfet : $::pfet}]
    foreach {row dir tracks} [list $upper 1 $upper_tracks $lower -1 $lower_tracks] {

        # piece positions, rings shared between neighbours
        set n [llength $row]
        set widths {}
        set rings  {}
        foreach item $row {
            lassign $item name dev drain gate
            lassign $size($dev) W L NF
            array set g [geometry $model [expr {double($W) / $NF}] $L [expr {$NF / 2}]]
            lappend widths $g(ring_side)
            lappend rings  $g(ring)
        }
        set ring_max [tcl::mathfunc::max {*}$rings]
        set ring_min [tcl::mathfunc::min {*}$rings]

        # pieces of unequal height get rings of their own
        set xs {}
        set at 0
        for {set c 0} {$c < $n} {incr c} {
            set r [lindex $widths $c]
            if {$c > 0 && [lindex $rings $c] != [lindex $rings [expr {$c - 1}]]} {
                set at [expr {$at + 0.57}]
            }
            lappend xs [expr {$at + $r}]
            set at [expr {$at + 2 * $r}]
        }
        set xs [lmap v $xs {expr {$v - $at / 2.0}}]
        set ring_x [expr {$at / 2.0 + 0.085}]
        area m1 -$ring_x [expr {$y + $dir * $row_gap / 2.0 - 0.16}] $ring_x [expr {$y + $dir * $row_gap / 2.0 + 0.16}]

        # track heights beyond the row
        lassign $tracks outs gates
        set edge  [expr {$y + $dir * ($row_gap / 2.0 + 2 * $ring_max + 0.085)}]
        if {$dir > 0} { set top_edge $edge }
        set at    [expr {$edge + $dir * 0.4}]
        foreach t $outs {
            foreach netname $t { set oy($netname) [list $at [expr {$at + $dir * $out_width}]] }
            set at [expr {$at + $dir * ($out_width + $out_gap)}]
        }
        foreach t $gates {
            set c [expr {$at + $dir * 0.16}]
            foreach netname $t { set gy($netname) [list [expr {$c - 0.16}] [expr {$c + 0.16}]] }
            set at [expr {$at + $dir * $gate_pitch}]
        }

        # pieces
        for {set c 0} {$c < $n} {incr c} {
            lassign [lindex $row $c] name dev drain gate
            lassign $size($dev) W L NF
            set side [expr {$c < $n / 2 ? -1 : 1}]
            set yc   [expr {$y + $dir * ($row_gap / 2.0 + [lindex $rings $c])}]
            set gnet $net($gate)
            set to_d [lindex $oy($drain) 1]
            set to_g [lindex $gy($gnet) 1]
            lassign [piece $name $model [expr {double($W) / $NF}] $L [expr {$NF / 2}] \
                         [lindex $xs $c] $yc $side $dir $to_d $y $to_g {}] dx0 dx1 jx sx0 sx1

            # drain onto its output track
            lassign $oy($drain) t0 t1
            cut via2 [expr {$dx0 + 0.045}] [expr {min($t0,$t1) + 0.045}] \
                     [expr {$dx1 - 0.045}] [expr {max($t0,$t1) - 0.045}]
            lappend ends($drain) $dx0 $dx1

            # jumper onto its gate track
            lassign $gy($gnet) t0 t1
            cut via1 [expr {$jx - 0.13}] [expr {min($t0,$t1) + 0.03}] \
                     [expr {$jx + 0.13}] [expr {max($t0,$t1) - 0.03}]
            lappend gends($gnet) [expr {$jx - 0.16}] [expr {$jx + 0.16}]
            lappend sources $sx0 $sx1

            # well ties where the supply tab crosses the ring line
            if {$kind eq "p"} {
                set yr [expr {$y + $dir * $row_gap / 2.0}]
                cut via1 [expr {$sx0 + 0.03}] [expr {$yr - 0.13}] [expr {$sx1 - 0.03}] [expr {$yr + 0.13}]
            }
        }

        # output tracks to the trunks
        foreach drain [array names oy] {
            set tx [expr {$drain eq "outp" ? -$trunk_x : $trunk_x}]
            set tx0 [expr {$tx - $trunk_width / 2}]
            set tx1 [expr {$tx + $trunk_width / 2}]
            set xl [concat $ends($drain) $tx0 $tx1]
            lassign $oy($drain) t0 t1
            area m3 [tcl::mathfunc::min {*}$xl] $t0 [tcl::mathfunc::max {*}$xl] $t1
            cut via3 [expr {$tx0 + 0.03}] [expr {min($t0,$t1) + 0.03}] \
                     [expr {$tx1 - 0.03}] [expr {max($t0,$t1) - 0.03}]
            lappend span(trunk) $t0 $t1
        }

        # gate tracks to the columns
        foreach gnet [array names gy] {
            set cx $::column($gnet)
            set xl [concat $gends($gnet) [expr {$cx - 0.16}] [expr {$cx + 0.16}]]
            lassign $gy($gnet) t0 t1
            area m1 [tcl::mathfunc::min {*}$xl] $t0 [tcl::mathfunc::max {*}$xl] $t1
            cut via1 [expr {$cx - 0.13}] [expr {min($t0,$t1) + 0.03}] \
                     [expr {$cx + 0.13}] [expr {max($t0,$t1) - 0.03}]
            lappend span(column,$gnet) $t0 $t1
        }
        unset oy gy ends gends
    }

    # one well under the p block
    if {$kind eq "p"} {
        area nwell [expr {-$ring_x - 0.18}] [expr {2 * $y - $top_edge - 0.18}] [expr {$ring_x + 0.18}] [expr {$top_edge + 0.18}]
    }
    return [list [tcl::mathfunc::min {*}$sources] [tcl::mathfunc::max {*}$sources] $ring_x]
}

# ---------------------------------------------------------------- extents ---
proc row_half {model devs} {
    global size
    set total 0
    set last  ""
    foreach dev $devs {
        lassign $size($dev) W L NF
        array set g [geometry $model [expr {double($W) / $NF}] $L [expr {$NF / 2}]]
        if {$last ne "" && $g(ring) != $last} { set total [expr {$total + 0.57}] }
        set total [expr {$total + 2 * $g(ring_side)}]
        set last  $g(ring)
    }
    return [expr {$total / 2.0 + 0.085}]
}

proc reach {model devs outs gates} {
    global size out_width out_gap row_gap gate_pitch
    set ring 0
    foreach dev $devs {
        lassign $size($dev) W L NF
        array set g [geometry $model [expr {double($W) / $NF}] $L [expr {$NF / 2}]]
        set ring [expr {max($ring, $g(ring))}]
    }
    expr {$row_gap / 2.0 + 2 * $ring + 0.485 + $outs * ($out_width + $out_gap) + $gates * $gate_pitch}
}

# ------------------------------------------------------------------- plan ---
set nmos_half [row_half $nfet {couple_n cross_n cross_n couple_n}]
set pmos_half [row_half $pfet {couple_p cross_p cross_p couple_p}]
set column_in  [expr {max($nmos_half, $pmos_half) + 0.8}]
set column_out [expr {$column_in + 0.8}]
set resistors  [expr {[lindex $size(res_cross) 0] > 0}]

# The pfet gate columns stand outside the lagged ones, or share them when
# the cell has no resistors and the nets are the same.
if {$resistors} {
    set column_p_in  [expr {$column_out + 0.8}]
    set column_p_out [expr {$column_out + 1.6}]
} else {
    set column_p_in  $column_in
    set column_p_out $column_out
}
array set column [list \
    $net(gate_n)   $column_in        $net(couple_n)   $column_out \
    $net(gate_p)   -$column_in       $net(couple_p)   -$column_out \
    $net(p_gate_n) $column_p_in      $net(p_couple_n) $column_p_out \
    $net(p_gate_p) -$column_p_in     $net(p_couple_p) -$column_p_out]

lassign $size(tail)   tail_w   tail_l   tail_nf
lassign $size(mirror) mirror_w mirror_l mirror_nf
set tail_finger [expr {double($tail_w) / $tail_nf}]
array set t [geometry $mfet $tail_finger $tail_l [expr {$tail_nf / 2}]]
array set m [geometry $mfet $mirror_w $mirror_l $mirror_nf]
set mirror_x  [expr {$m(ring_side) + 0.4 + $t(ring_side) + 0.17}]
set tail_half [expr {$mirror_x + $t(ring_side) + 0.085}]

lassign $size(res_cross)  res_in_w  res_in_l
lassign $size(res_couple) res_out_w res_out_l
lassign $size(cap_cross)  cap_in_w  cap_in_l
lassign $size(cap_couple) cap_out_w cap_out_l
set res_w     [expr {max($res_in_w, $res_out_w, 1.0)}]
# The resistors stand 1.2 um further out than the pairs need, so that 5 um
# coupling plates keep 1.2 um from the output trunk's metal3 (capm.2b_a).
set res_x     [expr {$column_p_out + 0.6 + $res_w / 2 + 1.85}]
set vss_x     [expr {max($res_x + $res_w / 2 + 1.15, $tail_half + 0.6)}]
set edge_x    [expr {$vss_x + 1.0}]

# ------------------------------------------------------------------- cell ---
load gm_cell
units internal
snap internal

# tail mirror
set tail_y    [expr {1.0 + $t(ring)}]
set mirror_y  [expr {$tail_y + $t(pad) - $m(pad)}]
set gate_y    [expr {$tail_y + $t(pad)}]
set tail_top  [expr {$tail_y + $t(ring) + 0.085}]
set bus_y0    [expr {$tail_top + 0.4}]
set bus_y1    [expr {$bus_y0 + 1.5}]
set tails {}
foreach side {-1 1} name {M10a M10b} {
    lappend tails {*}[piece $name $mfet $tail_finger $tail_l [expr {$tail_nf / 2}] \
        [expr {$side * $mirror_x}] $tail_y $side 1 $bus_y1 0.3 0 {jumper 0 straps 1}]
}
lassign [piece M9 $mfet $mirror_w $mirror_l $mirror_nf 0 $mirror_y -1 1 \
    [expr {$gate_y + 0.19}] 0.3 0 {jumper 0 straps 1}] mdx0 mdx1
area m1 [expr {-$mirror_x - $t(ring_side)}] [expr {$gate_y - 0.13}] \
        [expr {$mirror_x + $t(ring_side)}]  [expr {$gate_y + 0.13}]
cut via1 [expr {$mdx0 + 0.03}] [expr {$gate_y - 0.1}] [expr {$mdx1 - 0.03}] [expr {$gate_y + 0.16}]

# mirror ring tied through its source tab
set mirror_ring [expr {$mirror_y - $m(ring)}]
set msx [expr {$m(pitch) / 2}]
cut via1 [expr {$msx - 0.13}] [expr {$mirror_ring - 0.13}] [expr {$msx + 0.13}] [expr {$mirror_ring + 0.13}]

# bias input from the bottom edge
area m2 [expr {$mdx0 - 0.2}] [expr {$mirror_y + 0.25}] $mdx1 [expr {$mirror_y + 1.6}]
area m3 [expr {$mdx0 - 0.2}] 0 $mdx1 [expr {$mirror_y + 1.6}]
cut via2 [expr {$mdx0 - 0.155}] [expr {$mirror_y + 0.3}] [expr {$mdx1 - 0.045}] [expr {$mirror_y + 1.555}]

# ground rail with the mirror's ring ties
area m2 -$edge_x 0 $edge_x [expr {1.0 + 0.16}]
cut via1 [expr {-$mirror_x - $t(ring_side) + 0.3}] 0.87 [expr {-$mirror_x + $t(ring_side) - 0.3}] 1.13
cut via1 [expr { $mirror_x - $t(ring_side) + 0.3}] 0.87 [expr { $mirror_x + $t(ring_side) - 0.3}] 1.13

# tail bus above the mirror
area m2 [lindex $tails 0] $bus_y0 [lindex $tails 6] $bus_y1

# ------------------------------------------------------------ pair blocks ---
set n_upper {{M5a couple_n outp couple_p} {M1a cross_n outp gate_n} {M2a cross_n outn gate_p} {M6a couple_n outn couple_n}}
set n_lower {{M6b couple_n outn couple_n} {M2b cross_n outn gate_p} {M1b cross_n outp gate_n} {M5b couple_n outp couple_p}}
set p_upper {{M7a couple_p outp p_couple_p} {M3a cross_p outp p_gate_n} {M4a cross_p outn p_gate_p} {M8a couple_p outn p_couple_n}}
set p_lower {{M8b couple_p outn p_couple_n} {M4b cross_p outn p_gate_p} {M3b cross_p outp p_gate_n} {M7b couple_p outp p_couple_p}}

set nmos_y [expr {$bus_y1 + 0.6 + [reach $nfet {cross_n couple_n} 2 3]}]
set pmos_y [expr {$nmos_y + [reach $nfet {cross_n couple_n} 1 3] + 1.0 + [reach $pfet {cross_p couple_p} 2 3]}]
set top_y  [expr {$pmos_y + [reach $pfet {cross_p couple_p} 1 3] + 0.5}]

lassign [block n $nmos_y $n_upper $n_lower \
    [list {{outp outn}} [list [list $net(couple_p) $net(couple_n)] [list $net(gate_n)] [list $net(gate_p)]]] \
    [list {{outp} {outn}} [list [list $net(gate_p) $net(gate_n)] [list $net(couple_p)] [list $net(couple_n)]]]] \
    nx0 nx1 nring
lassign [block p $pmos_y $p_upper $p_lower \
    [list {{outp outn}} [list [list $net(p_couple_p) $net(p_couple_n)] [list $net(p_gate_n)] [list $net(p_gate_p)]]] \
    [list {{outn} {outp}} [list [list $net(p_gate_p) $net(p_gate_n)] [list $net(p_couple_n)] [list $net(p_couple_p)]]]] \
    px0 px1 pring

# tail bus between the n rows and its drop
set half_bus [expr {$row_gap / 2 - 0.345}]
area m2 $nx0 [expr {$nmos_y - $half_bus}] $nx1 [expr {$nmos_y + $half_bus}]
set hw [expr {$tail_width / 2}]
area m4 -$hw [expr {($bus_y0 + $bus_y1) / 2 - 0.5}] $hw [expr {$nmos_y + 0.5}]
stack [expr {-$hw + 0.05}] [expr {$bus_y0 + 0.2}] [expr {$hw - 0.05}] [expr {$bus_y1 - 0.2}] m2 m4
stack [expr {-$hw + 0.05}] [expr {$nmos_y - 0.45}] [expr {$hw - 0.05}] [expr {$nmos_y + 0.45}] m2 m4

# supply bus between the p rows and the supply rail
set ring_y [expr {$row_gap / 2}]
area m2 $px0 [expr {$pmos_y - $half_bus}] $px1 [expr {$pmos_y + $half_bus}]
area m3 -$edge_x [expr {$pmos_y - 0.7}] $edge_x [expr {$pmos_y + 0.7}]
for {set x [expr {$px0 + 0.1}]} {$x + 1.2 < $px1} {set x [expr {$x + 1.6}]} {
    cut via2 $x [expr {$pmos_y - 0.6}] [expr {$x + 1.2}] [expr {$pmos_y + 0.6}]
}

# ground ties of the n rows, joined at the row ends and taken to the sides
foreach s {-1 1} {
    foreach e {-1 1} {
        area m1 [expr {$s * $nring}] [expr {$nmos_y + $e * $ring_y - 0.16}] \
                [expr {$s * ($nring + 0.6)}] [expr {$nmos_y + $e * $ring_y + 0.16}]
    }
    area m1 [expr {$s * ($nring + 0.3)}] [expr {$nmos_y - $ring_y - 0.16}] \
            [expr {$s * ($nring + 0.6)}] [expr {$nmos_y + $ring_y + 0.16}]
    area m1 [expr {$s * ($nring + 0.3)}] [expr {$nmos_y - 0.3}] [expr {$s * $vss_x}] [expr {$nmos_y + 0.3}]
    area m1 [expr {$s * $vss_x}] 0 [expr {$s * ($vss_x + 1.0)}] [expr {$nmos_y + 0.3}]
    cut via1 [expr {$s * ($vss_x + 0.1)}] 0.1 [expr {$s * ($vss_x + 0.9)}] 1.03
}

# ------------------------------------------------ gate resistors and caps ---
# Beside the n block, the cross resistor sits above the ground line and the
# coupling resistor below it.  Each has its driven terminal at the bottom and
# its capacitor above that terminal.  With no resistors (W = 0) the gate
# columns join the trunks and the inputs directly on the same wires.
proc xhigh {w} { return sky130_fd_pr__res_xhigh_po_[string map {. p} [format %.2f $w]] }

foreach l {res_in_l res_out_l} { if {[set $l] <= 0} { set $l 1.0 } }
set res_in_y  [expr {$nmos_y + 0.5 + $res_in_l / 2 + 2.73}]
set res_out_y [expr {$nmos_y - 0.5 - $res_out_l / 2 - 2.73}]
set y_in      [expr {$res_in_y - $res_in_l / 2 - 1.9}]
set y_out     [expr {$res_out_y - $res_out_l / 2 - 1.9}]
foreach s {-1 1} {
    set rx [expr {$s * $res_x}]
    set tx [expr {$s * $trunk_x}]
    set cpl_y($s) $y_out
    lappend span(trunk) [expr {$y_in - 0.1}]

    # output trunk and coupling input
    area m3 $tx [expr {$y_in - 0.045}] $rx [expr {$y_in + 0.745}]
    cut via3 [expr {$tx - $trunk_width / 2 + 0.03}] $y_in [expr {$tx + $trunk_width / 2 - 0.03}] [expr {$y_in + 0.7}]
    area m3 $rx [expr {$y_out - 0.045}] [expr {$s * $edge_x}] [expr {$y_out + 0.745}]

    # pfet gate columns onto the trunk's strap and the coupling input
    area m3 [expr {$s * $column_p_out}] [expr {$y_out - 0.045}] $rx [expr {$y_out + 0.745}]
    set direct [expr {$s < 0 ? [list $net(p_gate_p) $net(p_couple_p)] : [list $net(p_gate_n) $net(p_couple_n)]}]
    foreach cx [list $column_p_in $column_p_out] y [list $y_in $y_out] gnet $direct {
        cut via2 [expr {$s * $cx - 0.14}] [expr {$y + 0.025}] [expr {$s * $cx + 0.14}] [expr {$y + 0.675}]
        lappend span(column,$gnet) $y [expr {$y + 0.7}]
    }
    if {!$resistors} { continue }

    foreach name [expr {$s < 0 ? {R2 R3} : {R1 R4}}] cap [expr {$s < 0 ? {C2 C3} : {C1 C4}}] \
            w [list $res_in_w $res_out_w] l [list $res_in_l $res_out_l] \
            cw [list $cap_in_w $cap_out_w] cl [list $cap_in_l $cap_out_l] \
            ry [list $res_in_y $res_out_y] y [list $y_in $y_out] col [list $column_in $column_out] \
            gnet [expr {$s < 0 ? [list $net(gate_p) $net(couple_p)] : [list $net(gate_n) $net(couple_n)]}] {
        device $name [xhigh $w] $rx $ry 0 w $w l $l

        # ring tie onto the ground line
        set e [expr {$ry > $nmos_y ? -1 : 1}]
        set yr [expr {$ry + $e * ($l / 2 + 2.645)}]
        area mcon [expr {$rx - $w / 2 - 0.1}] [expr {$yr - 0.085}] [expr {$rx + $w / 2 + 0.1}] [expr {$yr + 0.085}]
        area m1   [expr {$rx - $w / 2 - 0.2}] [expr {$yr - $e * 0.145}] [expr {$rx + $w / 2 + 0.2}] $nmos_y

        # driven terminal up to the bottom plate
        set h [expr {$w / 2 - 0.2}]
        stack [expr {$rx - $h}] $y [expr {$rx + $h}] [expr {$y + 0.7}] m1 m3
        set cy [expr {$y + 1.1 + $cl / 2}]
        area m3 [expr {$rx - $cw / 2 - 0.93}] [expr {$y - 0.045}] [expr {$rx + $cw / 2 + 0.93}] [expr {$cy - $cl / 2}]
        device $cap $mim $rx $cy [expr {-$s}] w $cw l $cl

        # gate terminal and top plate to the gate column
        set yg [expr {$ry + $l / 2 + 1.3}]
        area m1 [expr {$s * ($col - 0.16)}] $yg $rx [expr {$yg + 0.32}]
        cut via1 [expr {$s * $col - 0.13}] [expr {$yg + 0.03}] [expr {$s * $col + 0.13}] [expr {$yg + 0.29}]
        area m4 [expr {$s * ($col - 0.3)}] [expr {$cy - 0.4}] [expr {$rx - $s * ($cw / 2 + 0.3)}] [expr {$cy + 0.4}]
        stack [expr {$s * $col - 0.2}] [expr {$cy - 0.35}] [expr {$s * $col + 0.2}] [expr {$cy + 0.35}] m2 m4
        lappend span(column,$gnet) [expr {$yg - 0.1}] [expr {$yg + 0.4}] [expr {$cy - 0.45}] [expr {$cy + 0.45}]
    }
}

# -------------------------------------------------------- trunks, columns ---
set ty0 [tcl::mathfunc::min {*}$span(trunk)]
foreach s {-1 1} {
    set tx [expr {$s * $trunk_x}]
    area m4 [expr {$tx - $trunk_width / 2}] $ty0 [expr {$tx + $trunk_width / 2}] $top_y
}
foreach gnet [array names column] {
    set cx $column($gnet)
    set cy0 [tcl::mathfunc::min {*}$span(column,$gnet)]
    set cy1 [tcl::mathfunc::max {*}$span(column,$gnet)]
    area m2 [expr {$cx - 0.16}] $cy0 [expr {$cx + 0.16}] $cy1
}

# ------------------------------------------------------------------ ports ---
pin vdd   m3 [expr {-$edge_x}] [expr {$pmos_y - 0.7}] [expr {-$edge_x + 1}] [expr {$pmos_y + 0.7}] 1
pin vss   m2 [expr {-$edge_x}] 0 [expr {-$edge_x + 1}] 1.16 2
pin outp  m4 [expr {-$trunk_x - $trunk_width / 2}] [expr {$top_y - 1}] [expr {-$trunk_x + $trunk_width / 2}] $top_y 3
pin outn  m4 [expr {$trunk_x - $trunk_width / 2}] [expr {$top_y - 1}] [expr {$trunk_x + $trunk_width / 2}] $top_y 4
pin cplp  m3 [expr {-$edge_x}] [expr {$cpl_y(-1) - 0.045}] [expr {-$edge_x + 1}] [expr {$cpl_y(-1) + 0.745}] 5
pin cpln  m3 [expr {$edge_x - 1}] [expr {$cpl_y(1) - 0.045}] $edge_x [expr {$cpl_y(1) + 0.745}] 6
pin itail m3 [expr {$mdx0 - 0.2}] 0 $mdx1 1 7
foreach gnet [array names column] {
    if {$gnet in {outp outn cplp cpln}} { continue }
    set cx $column($gnet)
    pin $gnet m2 [expr {$cx - 0.16}] [expr {$nmos_y - 0.5}] [expr {$cx + 0.16}] [expr {$nmos_y + 0.5}]
}
pin tail  m2 [expr {$nx0}] [expr {$nmos_y - 0.3}] [expr {$nx0 + 1}] [expr {$nmos_y + 0.3}]

# ------------------------------------------------------------------ write ---
select top cell
puts "gm_cell bbox [box values]"
gds write gm_cell
quit -noprompt
