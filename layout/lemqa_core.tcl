# =============================================================================
# lemqa_core.tcl  --  Magic script of the drawn regenerative core
# =============================================================================

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------
# The kit's npn13G2 cell comes from its own GDS, read only, because Magic's
# npn generator draws a device that the KLayout deck refuses.
set out_dir [lindex $argv end]
file mkdir $out_dir

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
snap internal

# -----------------------------------------------------------------------------
# Drawing helpers, all in um
# -----------------------------------------------------------------------------
proc um {value} { return "[format %.3f $value]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts from metal$low up to metal$high on one box. Each metal is drawn
# 0.06 um past the cut area, since Magic's contact layer alone leaves 5 nm.
proc stack {low high x1 y1 x2 y2} {
    global landings
    if {$low <= 4 && $high >= 4} {
        lappend landings [list $x1 $y1 $x2 $y2]
    }
    set metals {- metal1 metal2 metal3 metal4 metal5 metal6}
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 6 ? 0.32 : ($level == 5 && $high == 6 ? 0.1 : 0.06)}]
        rect [lindex $metals $level] [expr {$x1-$grow}] [expr {$y1-$grow}] \
            [expr {$x2+$grow}] [expr {$y2+$grow}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# A kit cell or a generated device with its origin at (x, y).
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Generated devices are made once a size and placed as cells.
array set generated {}
proc device {kind args} {
    global generated
    set key "$kind $args"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind scratch {*}$args
        select cell scratch
        set generated($key) [instance list celldef scratch]
        delete
    }
    return $generated($key)
}

# Metal4 lines drawn only as far as the contacts that land on them
set landings {}
proc draw_lines {lines} {
    global landings
    foreach {net span} $lines {
        lassign $span y1 y2
        set left {}
        set right {}
        foreach landing $landings {
            lassign $landing x1 ly1 x2 ly2
            if {$ly1 >= $y1 && $ly2 <= $y2} {
                if {$left eq "" || $x1 < $left} { set left $x1 }
                if {$right eq "" || $x2 > $right} { set right $x2 }
            }
        }
        if {$left ne ""} {
            rect metal4 [expr {$left-0.5}] $y1 [expr {$right+0.5}] $y2
        }
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Terminals of a generated rppd of length l, with its origin at (x, y): the
# first terminal is on top. Both carry Metal2 over a via row.
# A terminal at (x, y) tied on Metal3 to a Metal4 line that spans y1 to y2.
proc tie {x y line} {
    lassign $line y1 y2
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    stack 2 3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    if {$y < $y1} {
        rect metal3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] $y2
    } else {
        rect metal3 [expr {$x-0.16}] $y1 [expr {$x+0.16}] [expr {$y+0.16}]
    }
    stack 3 4 [expr {$x-0.1}] [expr {$y1+0.2}] [expr {$x+0.1}] [expr {$y2-0.2}]
}

# The same, with the riser moved sideways by dx on a Metal2 jog, so the two
# terminals of one resistor can rise side by side.
proc tie_aside {x y dx line} {
    set xr [expr {$x + $dx}]
    rect metal2 [expr {min($x,$xr)-0.2}] [expr {$y-0.2}] [expr {max($x,$xr)+0.2}] [expr {$y+0.2}]
    tie $xr $y $line
}

proc rppd_top {x y l} { return [list $x [expr {$y + $l/2.0 + 0.24}]] }
proc rppd_bottom {x y l} { return [list $x [expr {$y - $l/2.0 - 0.24}]] }

# =============================================================================
# sro_pair: cross-coupled pair, feedback and tank capacitors, damper, bias
# =============================================================================
proc draw_sro_pair {} {
    global landings pair_tank_pin pair_tail
    set landings {}
    cellname create sro_pair
    load sro_pair
    set pitch 7.5
    set sides {P N N P}
    set count [llength $sides]
    set half_row [expr {($count - 1)/2.0*$pitch}]

    # bus heights: collectors, then bases, on Metal4 over the pair, 1.5 um
    # apart so that the collector-base coupling stays small
    array set bus {TP {5.0 6.0} TN {7.5 8.5} BP {10.5 11.1} BN {12.6 13.2}}
    set left  [expr {-$half_row - 3.0}]
    set right 58.0
    foreach net {TP TN BP BN} {
        lassign $bus($net) y1 y2
        rect metal4 $left $y1 [expr {$half_row + 3.0}] $y2
    }

    # -------------------------------------------------------------------------
    # Pair, common centroid in one row
    # -------------------------------------------------------------------------
    # Each emitter resistor is two 32 um halves in series. The eight halves
    # are stacked under the row, each device's pair together, and the
    # emitters reach them on Metal3 over the halves above.
    set half [device rppd w 32 l 0.5 bar 0]
    set tail_x 15.0
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$i*$pitch - $half_row}]
        set side [lindex $sides $i]
        place npn13G2 $x 0

        # collector up to its bus
        lassign $bus(T$side) y1 y2
        rect metal1 [expr {$x-0.5}] 1.01 [expr {$x+0.5}] 1.75
        stack 1 3 [expr {$x-0.4}] 1.35 [expr {$x+0.4}] 1.65
        rect metal3 [expr {$x-0.4}] 1.35 [expr {$x+0.4}] $y2
        stack 3 4 [expr {$x-0.4}] [expr {$y1+0.2}] [expr {$x+0.4}] [expr {$y2-0.2}]

        # base out to the right, then up to its bus
        lassign $bus(B$side) y1 y2
        rect metal1 [expr {$x+0.9}] -1.26 [expr {$x+2.3}] -1.02
        stack 1 3 [expr {$x+1.7}] -1.45 [expr {$x+2.2}] -0.95
        rect metal3 [expr {$x+1.7}] -1.45 [expr {$x+2.2}] $y2
        stack 3 4 [expr {$x+1.7}] [expr {$y1+0.2}] [expr {$x+2.2}] [expr {$y2-0.2}]

        # emitter down to the top of its first half; the second half ends on
        # the tail strap at the right
        set y_first  [expr {-6.0 - 6.4*$i}]
        set y_second [expr {$y_first - 3.2}]
        place $half 0 $y_first
        place $half 0 $y_second
        stack 2 3 [expr {$x-0.4}] -0.3 [expr {$x+0.4}] 0.3
        rect metal3 [expr {$x-0.46}] [expr {$y_first+0.39}] [expr {$x+0.46}] 0.36
        stack 2 3 [expr {$x-0.4}] [expr {$y_first+0.39}] [expr {$x+0.4}] [expr {$y_first+0.59}]
        rect metal2 -16.0 [expr {$y_second+0.6}] -14.0 [expr {$y_first-0.6}]
        stack 2 3 [expr {$tail_x-0.4}] [expr {$y_second-0.59}] [expr {$tail_x+0.4}] [expr {$y_second-0.39}]
    }
    set tail_bottom [expr {-6.0 - 6.4*($count-1) - 3.2 - 0.9}]
    rect metal3 [expr {$tail_x-0.46}] $tail_bottom [expr {$tail_x+0.46}] -8.5
    set pair_tail [list $tail_x $tail_bottom]

    # -------------------------------------------------------------------------
    # Capacitors over the buses, mirrored about the pair's centre
    # -------------------------------------------------------------------------
    # Each bottom plate (Metal5) drops to its bus through Via4; the top plates
    # (TopMetal1) of one tank side are bridged, and each side reaches its
    # collector bus through TopVia1 in the gap next to the centre capacitor.
    set gap 3.0
    set floor 17.0
    set x_cx 0.0
    set cx_w 5.75
    set cf_w 5.4
    set cd_w 14.1
    set x_cf [expr {$cx_w/2 + 0.6 + $gap + $cf_w/2 + 0.6}]
    set x_cd [expr {$x_cf + $cf_w/2 + 0.6 + $gap + $cd_w/2 + 0.6}]
    # name  x         width  top bottom  bus of the bottom plate
    set capacitors [list \
        [list  CX  $x_cx            $cx_w  TP  TN  TN] \
        [list  CFN $x_cf            $cf_w  TP  BN  BN] \
        [list  CFP [expr {-$x_cf}]  $cf_w  TN  BP  BP] \
        [list  CDP $x_cd            $cd_w  TP  DP  DP] \
        [list  CDN [expr {-$x_cd}]  $cd_w  TN  DN  DN]]
    set bus(DN) {15.0 15.6}
    set bus(DP) {16.2 16.8}
    foreach cap $capacitors {
        lassign $cap name x width top bottom target
        set half [expr {$width/2 + 0.6}]
        place [device cap_cmim w $width l $width] $x [expr {$floor + $half}]
        lassign $bus($target) y1 y2
        rect metal5 [expr {$x-1.0}] [expr {$y1+0.1}] [expr {$x+1.0}] $floor
        stack 4 5 [expr {$x-0.8}] [expr {$y1+0.2}] [expr {$x+0.8}] [expr {$y2-0.2}]
    }
    foreach net {DN DP} {
        lassign $bus($net) y1 y2
        rect metal4 [expr {-$x_cd - 1.0}] $y1 $right $y2
    }

    # top-plate bridges and the drops to the collector buses
    set plate_bottom [expr {$floor + 0.8}]
    set bridge_top   [expr {$plate_bottom + 3.0}]
    set cx_edge [expr {$cx_w/2 - 0.2}]
    set cf_edge [expr {$x_cf - $cf_w/2 + 0.2}]
    set cf_far  [expr {$x_cf + $cf_w/2 - 0.2}]
    set cd_edge [expr {$x_cd - $cd_w/2 + 0.2}]
    set pair_tank_pin [list $cf_far $plate_bottom $cd_edge $bridge_top]
    foreach sign {1 -1} net {TP TN} {
        set via_x1 [expr {$cx_edge + 2.305}]
        set via_x2 [expr {$via_x1 + 0.62}]
        set inner [expr {$sign > 0 ? $cx_edge : $via_x1 - 0.32}]
        set edges [list [list $inner $cf_edge] [list $cf_far $cd_edge]]
        foreach span $edges {
            lassign $span a b
            set a [expr {$sign*$a}]
            set b [expr {$sign*$b}]
            rect metal6 [expr {min($a,$b)}] $plate_bottom [expr {max($a,$b)}] $bridge_top
        }
        set v1 [expr {$sign > 0 ? $via_x1 : -$via_x2}]
        set v2 [expr {$sign > 0 ? $via_x2 : -$via_x1}]
        stack 5 6 $v1 [expr {$plate_bottom + 0.7}] $v2 [expr {$plate_bottom + 1.32}]
        lassign $bus($net) y1 y2
        rect metal5 [expr {$v1-0.1}] [expr {$y1+0.1}] [expr {$v2+0.1}] [expr {$plate_bottom + 1.42}]
        stack 4 5 $v1 [expr {$y1+0.2}] $v2 [expr {$y2-0.2}]
        pin $net metal6 [expr {$sign > 0 ? $cf_far : -$cd_edge}] $plate_bottom \
            [expr {$sign > 0 ? $cd_edge : -$cf_far}] $bridge_top
    }

    # -------------------------------------------------------------------------
    # Bias divider and damper, right of the pair
    # -------------------------------------------------------------------------
    set bus(VSS) {18.0 18.8}
    set bus(VB)  {20.0 20.8}
    set bus(VDB) {22.0 22.8}
    set bus(VCC) {24.0 24.8}
    foreach net {VSS VB VDB VCC} {
        lassign $bus($net) y1 y2
        rect metal4 31.0 $y1 $right $y2
    }
    foreach net {BP BN} {
        lassign $bus($net) y1 y2
        rect metal4 [expr {$half_row + 3.0}] $y1 $right $y2
    }

    # name  x     length  lower terminal at  top net  bottom net  turned
    set resistors {
        {RBP  33  3.85   11.5   VB   BP   0}
        {RBN  36  3.85   13.5   VB   BN   0}
        {RB1  39  3.85   21.2   VCC  VB   0}
        {RB2  42  18.14  5.0    VDB  VB   180}
        {RB3  45  6.59   12.3   VDB  VSS  0}
        {RDP  48  20.0   -3.0   VDB  DP   0}
        {RDN  51  20.0   -3.5   VDB  DN   0}
    }
    foreach resistor $resistors {
        lassign $resistor name x length low top bottom turned
        set y [expr {$low + $length/2.0 + 0.24}]
        place [device rppd w 0.5 l $length bar 0] $x $y $turned
        tie $x $low $bus($bottom)
        tie $x [expr {$low + $length + 0.48}] $bus($top)
    }

    # substrate tie of the divider: the guard ring of RB3 to the VSS line
    lassign $bus(VSS) y1 y2
    rect metal1 43.6 $y1 44.27 $y2
    stack 1 4 43.65 [expr {$y1+0.2}] 44.05 [expr {$y2-0.2}]

    # damper channel between DP and DN, gate on Metal3 to the DMP pin
    set xm 55.0
    set ym 8.0
    place [device sg13_lv_nmos w 6 l 0.13 nf 1] $xm $ym
    stack 2 3 [expr {$xm-0.355}] [expr {$ym-2.8}] [expr {$xm-0.155}] [expr {$ym-2.5}]
    rect metal3 [expr {$xm-2.0}] [expr {$ym-2.86}] [expr {$xm-0.095}] [expr {$ym-2.44}]
    rect metal3 [expr {$xm-2.0}] [expr {$ym-2.86}] [expr {$xm-1.6}] [lindex $bus(DP) 1]
    stack 3 4 [expr {$xm-1.95}] [expr {[lindex $bus(DP) 0]+0.2}] [expr {$xm-1.65}] [expr {[lindex $bus(DP) 1]-0.2}]
    stack 2 3 [expr {$xm+0.155}] [expr {$ym+2.4}] [expr {$xm+0.355}] [expr {$ym+2.7}]
    rect metal3 [expr {$xm+0.095}] [expr {$ym+2.34}] [expr {$xm+2.0}] [expr {$ym+2.76}]
    rect metal3 [expr {$xm+1.6}] [expr {$ym+2.34}] [expr {$xm+2.0}] [lindex $bus(DN) 1]
    stack 3 4 [expr {$xm+1.65}] [expr {[lindex $bus(DN) 0]+0.2}] [expr {$xm+1.95}] [expr {[lindex $bus(DN) 1]-0.2}]
    rect metal2 [expr {$xm-0.1}] [expr {$ym-3.9}] [expr {$xm+0.1}] [expr {$ym-3.075}]
    rect metal2 [expr {$xm-0.1}] [expr {$ym+3.075}] [expr {$xm+0.1}] [expr {$ym+3.9}]
    stack 2 3 [expr {$xm-0.1}] [expr {$ym+3.55}] [expr {$xm+0.1}] [expr {$ym+3.75}]
    rect metal3 [expr {$xm-0.16}] [expr {$ym+3.49}] [expr {$xm+0.16}] 26.0
    pin DMP metal3 [expr {$xm-0.16}] 25.0 [expr {$xm+0.16}] 26.0

    # bias capacitors above the lines: bottom plates to VSS, top plates down
    # through TopVia1 beside the plate
    foreach name {CB CDB} x {38.0 51.0} net {VB VDB} {
        set floor_b 27.0
        place [device cap_cmim w 10 l 10] $x [expr {$floor_b + 5.6}]
        lassign $bus(VSS) y1 y2
        rect metal5 [expr {$x-1.0}] [expr {$y1+0.1}] [expr {$x+1.0}] $floor_b
        stack 4 5 [expr {$x-0.8}] [expr {$y1+0.2}] [expr {$x+0.8}] [expr {$y2-0.2}]
        rect metal6 [expr {$x+2.0}] 24.4 [expr {$x+4.0}] 28.5
        stack 5 6 [expr {$x+2.69}] 25.0 [expr {$x+3.31}] 25.62
        lassign $bus($net) y1 y2
        rect metal5 [expr {$x+2.59}] [expr {$y1+0.1}] [expr {$x+3.41}] 25.72
        stack 4 5 [expr {$x+2.69}] [expr {$y1+0.2}] [expr {$x+3.31}] [expr {$y2-0.2}]
    }
    lassign $bus(VCC) y1 y2
    pin VCC metal4 31.0 $y1 32.0 $y2
    lassign $bus(VSS) y1 y2
    pin VSS metal4 31.0 $y1 32.0 $y2

    pin TAIL metal3 [expr {$tail_x-0.46}] $tail_bottom [expr {$tail_x+0.46}] [expr {$tail_bottom+1.0}]
}

# =============================================================================
# injection_balun: common-base and common-emitter npn under common gates
# =============================================================================
# Kit npn13G2 with its emitter at (x, 0): the collector goes up on Metal3 at
# its centre, the base leaves to the right on Metal1 and goes up beside it.
proc npn_collector {x width line {y 0}} {
    lassign $line y1 y2
    set centre [expr {$x + $width/2.0}]
    rect metal1 [expr {$centre-0.2}] [expr {$y+1.01}] [expr {$centre+0.8}] [expr {$y+1.75}]
    stack 1 3 [expr {$centre-0.1}] [expr {$y+1.35}] [expr {$centre+0.7}] [expr {$y+1.65}]
    rect metal3 [expr {$centre-0.1}] [expr {$y+1.35}] [expr {$centre+0.7}] $y2
    stack 3 4 [expr {$centre-0.1}] [expr {$y1+0.2}] [expr {$centre+0.7}] [expr {$y2-0.2}]
}

proc npn_base {x width line {y 0}} {
    lassign $line y1 y2
    set edge [expr {$x + $width + 0.9}]
    rect metal1 [expr {$edge}] [expr {$y-1.26}] [expr {$edge+1.4}] [expr {$y-1.02}]
    stack 1 3 [expr {$edge+0.8}] [expr {$y-1.45}] [expr {$edge+1.3}] [expr {$y-0.95}]
    rect metal3 [expr {$edge+0.8}] [expr {$y-1.45}] [expr {$edge+1.3}] $y2
    stack 3 4 [expr {$edge+0.8}] [expr {$y1+0.2}] [expr {$edge+1.3}] [expr {$y2-0.2}]
}

# emitter up to a line on Metal3 at the left of the pad
proc npn_emitter_up {x line {y 0}} {
    lassign $line y1 y2
    stack 2 3 [expr {$x-0.9}] [expr {$y-0.3}] [expr {$x-0.5}] [expr {$y+0.3}]
    rect metal3 [expr {$x-0.96}] [expr {$y-0.36}] [expr {$x-0.44}] $y2
    stack 3 4 [expr {$x-0.9}] [expr {$y1+0.2}] [expr {$x-0.5}] [expr {$y2-0.2}]
}

# emitter down to the top of a resistor of width w and length l; the
# resistor's bottom gets a Metal3 landing, and its height is returned
proc npn_emitter_down {x centre w l {y 0}} {
    set top [expr {$y - 5.5}]
    place [device rppd w $w l $l bar 0] $centre [expr {$top - $l/2.0 - 0.24}]
    rect metal2 [expr {$x-0.5}] $top [expr {$x+0.5}] [expr {$y-0.7}]
    set half [expr {$w/2.0 - 0.15}]
    set bottom [expr {$top - $l - 0.48}]
    set pad [expr {max($half + 0.06, 0.2)}]
    rect metal2 [expr {$centre-$pad}] [expr {$bottom-0.2}] [expr {$centre+$pad}] [expr {$bottom+0.2}]
    stack 2 3 [expr {$centre-$half}] [expr {$bottom-0.1}] [expr {$centre+$half}] [expr {$bottom+0.1}]
    return $bottom
}

# MOS with nf fingers of w and its origin at (x, y), on lines above it: the
# drains (even strips) are joined under the device and rise at its left, the
# sources (odd strips) are joined on Metal3 across its middle and rise at its
# right, the gates rise from the top bar. The strip ends and the finger pitch
# are those of the kit's Magic generator.
proc mosfet {kind x y w l nf drain source gate} {
    # The gate bar carries no Metal2 of its own: on thick-oxide devices the
    # generator puts it 0.15 um from the strips' Metal2 (M2.b). A p-channel
    # device keeps its bottom gate contacts, so that its pSD encloses the gate
    # ends, and its drains are joined on Metal3 above the middle instead.
    set p_channel [string match *pmos* $kind]
    set cell [device $kind w $w l $l nf $nf conn_gates 1 botc $p_channel viagate 0]
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    if {[string match *lv* $kind]} {
        set low  [expr {$y - $w/2.0 + 0.04}]
    } else {
        set low  [expr {$y - $w/2.0 - 0.065}]
    }
    set span [expr {$nf*$pitch/2.0}]
    if {$p_channel} {
        set bar_y [expr {$y + 2.5}]
    } else {
        set bar_y [expr {$low - 1.0}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $span + $k*$pitch}]
        if {$k % 2 == 1} {
            stack 2 3 [expr {$xs-0.1}] [expr {$y-0.3}] [expr {$xs+0.1}] [expr {$y+0.3}]
        } elseif {$p_channel} {
            stack 2 3 [expr {$xs-0.1}] [expr {$bar_y-0.3}] [expr {$xs+0.1}] [expr {$bar_y+0.3}]
        } else {
            rect metal2 [expr {$xs-0.1}] $bar_y [expr {$xs+0.1}] $low
        }
    }

    # drains
    lassign $drain y1 y2
    if {$p_channel} {
        rect metal3 [expr {$x-$span-1.5}] [expr {$bar_y-0.36}] [expr {$x+$span+0.16}] [expr {$bar_y+0.36}]
    } else {
        rect metal2 [expr {$x-$span-0.1}] [expr {$bar_y-0.4}] [expr {$x+$span+0.1}] $bar_y
        stack 2 3 [expr {$x-$span}] [expr {$bar_y-0.35}] [expr {$x-$span+0.4}] [expr {$bar_y-0.05}]
        rect metal3 [expr {$x-$span-1.5}] [expr {$bar_y-0.41}] [expr {$x-$span+0.46}] [expr {$bar_y+0.01}]
    }
    rect metal3 [expr {$x-$span-1.5}] [expr {$bar_y-0.41}] [expr {$x-$span-1.1}] $y2
    stack 3 4 [expr {$x-$span-1.45}] [expr {$y1+0.2}] [expr {$x-$span-1.15}] [expr {$y2-0.2}]

    # sources
    rect metal3 [expr {$x-$span+$pitch-0.16}] [expr {$y-0.36}] [expr {$x+$span+1.5}] [expr {$y+0.36}]
    lassign $source y1 y2
    rect metal3 [expr {$x+$span+1.1}] [expr {$y-0.36}] [expr {$x+$span+1.5}] $y2
    stack 3 4 [expr {$x+$span+1.15}] [expr {$y1+0.2}] [expr {$x+$span+1.45}] [expr {$y2-0.2}]

    # gates
    set top [expr {$y + $w/2.0 + ($p_channel ? 0.14 : 0.02)}]
    rect metal1 [expr {$x-$span+$pitch/2.0}] $top [expr {$x+$span-$pitch/2.0}] [expr {$top+0.7}]
    stack 1 3 [expr {$x-0.3}] [expr {$top+0.4}] [expr {$x+0.3}] [expr {$top+0.6}]
    lassign $gate y1 y2
    rect metal3 [expr {$x-0.36}] [expr {$top+0.34}] [expr {$x+0.36}] $y2
    stack 3 4 [expr {$x-0.3}] [expr {$y1+0.2}] [expr {$x+0.3}] [expr {$y2-0.2}]

    # n-well ties of a p-channel device at both ends, to its source
    if {$p_channel} {
        rect metal3 [expr {$x-$span-1.56}] [expr {$y-0.36}] [expr {$x-$span+$pitch}] [expr {$y+0.36}]
        foreach xt [list [expr {$x + $span + 1.2}] [expr {$x - $span - 1.3}]] {
            rect nwell [expr {min($xt, $x) - ($xt < $x ? 0.8 : 0)}] [expr {$y-$w/2.0-0.5}] \
                [expr {max($xt, $x) + ($xt > $x ? 0.9 : 0)}] [expr {$y+$w/2.0+0.5}]
            rect ntap [expr {$xt-0.4}] [expr {$y-1.9}] [expr {$xt+0.4}] [expr {$y-0.9}]
            rect ntapc [expr {$xt-0.2}] [expr {$y-1.7}] [expr {$xt+0.2}] [expr {$y-1.1}]
            rect metal1 [expr {$xt-0.26}] [expr {$y-1.76}] [expr {$xt+0.26}] [expr {$y+0.36}]
            stack 1 3 [expr {$xt-0.2}] [expr {$y-0.3}] [expr {$xt+0.2}] [expr {$y+0.3}]
        }
    }
}

# bottom plate (Metal5) down to a line through Via4
proc plate_down {x floor line} {
    lassign $line y1 y2
    rect metal5 [expr {$x-1.0}] [expr {$y1+0.1}] [expr {$x+1.0}] $floor
    stack 4 5 [expr {$x-0.8}] [expr {$y1+0.2}] [expr {$x+0.8}] [expr {$y2-0.2}]
}

# top plate (TopMetal1) down to a line through TopVia1 at (x, y)
proc top_down {x y line} {
    stack 5 6 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    lassign $line y1 y2
    rect metal5 [expr {$x-0.41}] [expr {$y1+0.1}] [expr {$x+0.41}] [expr {$y+0.41}]
    stack 4 5 [expr {$x-0.31}] [expr {$y1+0.2}] [expr {$x+0.31}] [expr {$y2-0.2}]
}

proc draw_injection_balun {} {
    global landings
    set landings {}
    cellname create injection_balun
    load injection_balun

    # TP and TN at the heights of the pair's collector buses, so the two
    # cells join side by side, and 1.5 um clear of the other lines
    array set line {
        TP {5.0 6.0}     TN {7.5 8.5}     CB {10.0 10.8}   CI {11.4 12.2}
        VBB {12.8 13.6}  BI {14.2 15.0}   EI {15.6 16.4}   EE {17.0 18.0}
        VCC {18.6 19.4}  RFIN {20.0 20.8} VSS {21.4 22.2}
    }

    # -------------------------------------------------------------------------
    # Replica, common base and common emitter
    # -------------------------------------------------------------------------
    place npn13G2 0 0
    npn_collector 0 0 $line(VBB)
    npn_base 0 0 $line(VBB)
    npn_emitter_down 0 0 0.5 1.19

    place npn13G2 9 0
    npn_collector 9 0 $line(CB)
    npn_base 9 0 $line(VBB)
    npn_emitter_up 9 $line(EI)
    npn_emitter_down 9 9 1 0.8

    place npn13G2_nx2 18 0
    npn_collector 18 1.85 $line(CI)
    npn_base 18 1.85 $line(BI)
    npn_emitter_up 18 $line(EE)
    npn_emitter_down 18 18.925 4 0.75

    # ground bus under the emitter resistors, up to the VSS line at the left
    rect metal3 -4.0 -7.5 24.0 -6.45
    rect metal3 -4.0 -7.5 -3.6 [lindex $line(VSS) 1]
    stack 3 4 -3.95 [expr {[lindex $line(VSS) 0]+0.2}] -3.65 [expr {[lindex $line(VSS) 1]-0.2}]
    rect metal1 -1.6 -7.3 -0.73 -6.7
    stack 1 3 -1.5 -7.2 -1.1 -6.8

    # -------------------------------------------------------------------------
    # Common gates at VCC, then the bias resistors
    # -------------------------------------------------------------------------
    mosfet sg13_lv_nmos 62 -3 4 0.13 4 $line(TN) $line(CB) $line(VCC)
    mosfet sg13_lv_nmos 68 -3 4 0.13 4 $line(TP) $line(CI) $line(VCC)
    rect ptap 58.0 -8.4 72.0 -7.6
    rect ptapc 58.2 -8.2 71.8 -7.8

    # name  x     length  lower terminal  top net  bottom net  turned
    set resistors {
        {XRR1 41  4.79  14.0   VCC   VBB   0}
        {XRBI 44  7.5   6.62   BI    VBB   180}
        {XRT  47  10.0  11.32  VSS   RFIN  180}
    }
    foreach resistor $resistors {
        lassign $resistor name x length low top bottom turned
        set y [expr {$low + $length/2.0 + 0.24}]
        place [device rppd w 0.5 l $length bar 0] $x $y $turned
        tie $x $low $line($bottom)
        tie $x [expr {$low + $length + 0.48}] $line($top)
    }

    # -------------------------------------------------------------------------
    # Capacitors
    # -------------------------------------------------------------------------
    set floor 24.0
    # name  x     width  bottom plate to
    set capacitors {
        {XCCE 6.6   12  EI}
        {XCCB 22.8  12  BI}
        {XCBB 39.0  12  VSS}
        {XCE1 56.2  14  VSS}
        {XCE2 74.4  14  VSS}
    }
    foreach cap $capacitors {
        lassign $cap name x width target
        place [device cap_cmim w $width l $width] $x [expr {$floor + $width/2.0 + 0.6}]
        plate_down $x $floor $line($target)
    }
    set plate_bottom [expr {$floor + 0.8}]
    rect metal6 12.4 $plate_bottom 17.0 [expr {$plate_bottom + 3.0}]
    top_down 14.7 [expr {$plate_bottom + 1.0}] $line(RFIN)
    rect metal6 63.0 $plate_bottom 67.6 [expr {$plate_bottom + 3.0}]
    top_down 65.3 [expr {$plate_bottom + 1.0}] $line(EE)
    rect metal6 41.0 [expr {$floor - 2.9}] 43.0 [expr {$plate_bottom + 1.5}]
    top_down 42.0 [expr {$floor - 1.69}] $line(VBB)

    # -------------------------------------------------------------------------
    # Pins
    # -------------------------------------------------------------------------
    foreach {net x} {TP 79.0 TN 79.0 VCC -5.0 VSS -5.0} {
        lassign $line($net) y1 y2
        lappend landings [list [expr {$x+0.5}] $y1 [expr {$x+1.0}] $y2]
    }
    draw_lines [array get line]
    pin RFIN metal6 12.4 $plate_bottom 17.0 [expr {$plate_bottom + 3.0}]
    foreach {net x} {TP 79.0 TN 79.0 VCC -5.0 VSS -5.0} {
        lassign $line($net) y1 y2
        pin $net metal4 $x $y1 [expr {$x+1.0}] $y2
    }
}

# =============================================================================
# tail_dac: reference with hot boost, segmented DAC, steering pair
# =============================================================================
# Unit groups of the fine array: name, units, and the net of their drains
set unit_groups {
    {bit0  1  B0}
    {bit1  2  B1}
    {bit2  4  B2}
    {bit3  8  B3}
}

# Positions of a rows x columns array in mirror pairs about its centre,
# nearest the centre first.
proc centroid_pairs {rows columns} {
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows-1-$r}]
            set mc [expr {$columns-1-$c}]
            if {$r*$columns + $c < $mr*$columns + $mc} {
                set dr [expr {$r - ($rows-1)/2.0}]
                set dc [expr {$c - ($columns-1)/2.0}]
                lappend pairs [list [expr {$dr*$dr + $dc*$dc}] $r $c $mr $mc]
            }
        }
    }
    return [lsort -real -index 0 $pairs]
}

# Lines of one band from y0 upwards, 1.2 um apart
proc band {nets y0} {
    set lines {}
    set index 0
    foreach net $nets {
        set y1 [expr {$y0 + 1.2*$index}]
        lappend lines $net [list $y1 [expr {$y1 + 0.8}]]
        incr index
    }
    return $lines
}

# A row of MOS side by side from x, each on the lines of its band, with a
# substrate tie strip under the row and one over it; returns the end of the
# row. The upper strip lies under the band's VSS line, clear of the tallest
# gate line, so that every part of the 15 to 20 um wide nMOS is within the
# 20 um of LU.b. It is tied to the VSS line above each nMOS, midway between
# the drain and gate risers, where no other Metal2 or Metal3 crosses.
proc mos_row {row y x lines tie_y} {
    upvar placed placed
    array set line $lines
    set start $x
    lassign $line(VSS) v1 v2
    foreach device $row {
        lassign $device kind w l nf drain source gate
        set half [expr {$nf*($l + 0.38)/2.0 + 1.5}]
        set x [expr {$x + $half}]
        set placed($drain) $x
        mosfet $kind $x $y $w $l $nf $line($drain) $line($source) $line($gate)
        if {![string match *pmos* $kind]} {
            # tie, midway between the drain riser and the gate riser
            set xt [expr {$x - ($nf*($l + 0.38)/2.0 + 1.46)/2.0}]
            stack 1 4 [expr {$xt-0.2}] [expr {$v1+0.2}] [expr {$xt+0.2}] [expr {$v2-0.2}]
        }
        set x [expr {$x + $half + ([string match *pmos* $kind] ? 1.2 : 0.5)}]
    }
    foreach {y1 y2} [list $tie_y [expr {$tie_y + 0.8}] $v1 $v2] {
        rect ptap [expr {$start + 1.2}] $y1 [expr {$x - 0.5}] $y2
        rect ptapc [expr {$start + 1.4}] [expr {$y1 + 0.2}] [expr {$x - 0.7}] [expr {$y2 - 0.2}]
    }
    return $x
}

proc draw_tail_dac {} {
    global unit_groups landings dac_tail_x dac_top dac_pins
    cellname create tail_dac
    load tail_dac
    set landings {}

    # -------------------------------------------------------------------------
    # Row A: reference, hot boost, base, bit 4 and its gate driver
    # -------------------------------------------------------------------------
    set lines_a [band {VSS ND NG B4 SB C4B C4D CODE4 PD VP YB IREF VCC} 24.0]
    array set line_a $lines_a
    set y_a 13.0
    # kind          w     l     nf  drain  source  gate
    set row_a {
        {sg13_hv_nmos  6     0.5   2   IREF  VSS    IREF}
        {sg13_hv_nmos  12    0.5   8   PD    VSS    IREF}
        {sg13_hv_pmos  10    0.45  16  PD    VCC    PD}
        {sg13_hv_pmos  10    0.45  16  NG    VCC    PD}
        {sg13_hv_pmos  10    0.45  2   VP    VCC    PD}
        {sg13_hv_pmos  10    0.45  4   YB    VCC    YB}
        {sg13_hv_pmos  10    0.45  34  NG    VCC    YB}
        {sg13_hv_nmos  17    0.5   24  NG    VSS    NG}
        {sg13_hv_nmos  12    0.5   58  ND    VSS    NG}
        {sg13_hv_nmos  11.1  0.5   20  B4    VSS    NG}
        {sg13_hv_nmos  11.1  0.5   20  B4    VSS    NG}
        {sg13_hv_nmos  15    0.45  16  ND    B4     C4D}
        {sg13_hv_nmos  12    0.45  4   C4B   VSS    CODE4}
        {sg13_hv_pmos  8     0.45  2   C4B   VCC    CODE4}
        {sg13_hv_nmos  10    0.45  4   C4D   VSS    C4B}
        {sg13_hv_pmos  10    0.45  12  C4D   VCC    C4B}
        {sg13_hv_nmos  20    0.45  16  SB    VSS    C4D}
    }
    set end_a [mos_row $row_a $y_a 10.0 $lines_a -1.6]

    # boost: PTAT level on XRP against the Vbe of XQB over XRE
    set x [expr {$end_a + 3.0}]
    place [device rppd w 0.5 l 15.5 bar 0] $x [expr {$y_a - 2.0}]
    tie_aside $x [expr {$y_a - 2.0 - 7.99}] -1.2 $line_a(VSS)
    tie_aside $x [expr {$y_a - 2.0 + 7.99}] 1.2 $line_a(VP)
    set xq [expr {$x + 8.0}]
    place npn13G2 $xq $y_a
    npn_collector $xq 0 $line_a(YB) $y_a
    npn_base $xq 0 $line_a(VP) $y_a
    set bottom [npn_emitter_down $xq $xq 1 4.2 $y_a]
    rect metal3 [expr {$xq-2.2}] [expr {$bottom-0.16}] [expr {$xq+0.41}] [expr {$bottom+0.16}]
    rect metal3 [expr {$xq-2.2}] [expr {$bottom-0.16}] [expr {$xq-1.8}] [lindex $line_a(VSS) 1]
    stack 3 4 [expr {$xq-2.15}] [expr {[lindex $line_a(VSS) 0]+0.2}] [expr {$xq-1.85}] [expr {[lindex $line_a(VSS) 1]-0.2}]
    set end_a [expr {$xq + 6.0}]

    # -------------------------------------------------------------------------
    # Row B: fine bits, their second unit group, steering pair, replica
    # -------------------------------------------------------------------------
    set lines_b [band {VSS ND NG SB CODE4 B0 B1 B2 B3 CODE0 CODE1 CODE2 CODE3 NR
                       VBR VCC GS GSB SWG SWGB TAIL} 64.0]
    array set line_b $lines_b
    set y_b 52.0
    set row_b {
        {sg13_hv_nmos  11.75 0.5   16  B3    SB     NG}
        {sg13_hv_nmos  11.75 0.5   8   B2    SB     NG}
        {sg13_hv_nmos  11.75 0.5   4   B1    SB     NG}
        {sg13_hv_nmos  11.75 0.5   2   B0    SB     NG}
        {sg13_hv_nmos  15    0.45  10  ND    B3     CODE3}
        {sg13_hv_nmos  19    0.45  4   ND    B2     CODE2}
        {sg13_hv_nmos  20    0.45  2   ND    B1     CODE1}
        {sg13_hv_nmos  10    0.45  2   ND    B0     CODE0}
        {sg13_hv_nmos  10    0.45  32  TAIL  ND     GS}
        {sg13_hv_nmos  10    0.45  32  NR    ND     GSB}
    }
    set end_b [mos_row $row_b $y_b 10.0 $lines_b [expr {$y_b - 12.6}]]

    # gate resistors and the replica divider
    # name   offset  w    length  lower terminal  lower net  upper net
    set resistors {
        {XRGS   4.0   6    0.7    56.0   GS    SWG}
        {XRGSB  12.0  6    0.7    56.0   GSB   SWGB}
        {XRRT   19.0  0.5  7.7    48.0   VCC   VBR}
        {XRRB   24.0  0.5  49.46  42.0   VSS   VBR}
    }
    foreach resistor $resistors {
        lassign $resistor name offset w length low lower upper
        set x [expr {$end_b + $offset}]
        set yc [expr {$low + $length/2.0 + 0.24}]
        place [device rppd w $w l $length bar 0] $x $yc
        set dx [expr {$w > 2 ? $w/2.0 - 0.5 : 1.2}]
        tie_aside $x $low [expr {-$dx}] $line_b($lower)
        tie_aside $x [expr {$low + $length + 0.48}] $dx $line_b($upper)
    }

    # replica of the pair's emitters for the dumped current
    foreach xq [list [expr {$end_b + 46.0}] [expr {$end_b + 82.0}]] {
        place npn13G2_nx2 $xq $y_b
        npn_collector $xq 1.85 $line_b(VCC) $y_b
        npn_base $xq 1.85 $line_b(VBR) $y_b
        set bottom [npn_emitter_down [expr {$xq + 0.925}] [expr {$xq + 0.925}] 32 0.5 $y_b]
        set xr [expr {$xq + 0.925 + 16.2}]
        rect metal3 [expr {$xr-0.4}] [expr {$bottom-0.16}] [expr {$xr}] [lindex $line_b(NR) 1]
        stack 3 4 [expr {$xr-0.35}] [expr {[lindex $line_b(NR) 0]+0.2}] [expr {$xr-0.05}] [expr {[lindex $line_b(NR) 1]-0.2}]
    }

    # -------------------------------------------------------------------------
    # Capacitors over band B
    # -------------------------------------------------------------------------
    set floor 91.0
    # name  near   offset  width  top net  bottom net
    set capacitors {
        {XCNT  TAIL  4.0    6      GSB    TAIL}
        {XCNR  NR    -6.0   6      GS     NR}
        {XCK   ND    0.0    7      CODE4  NG}
        {XCRB  -     34.0   10     VBR    VSS}
    }
    foreach cap $capacitors {
        lassign $cap name near offset cap_width top bottom
        set x [expr {($near eq "-" ? $end_b : $placed($near)) + $offset}]
        place [device cap_cmim w $cap_width l $cap_width] $x [expr {$floor + $cap_width/2.0 + 0.6}]
        plate_down $x $floor $line_b($bottom)
        rect metal6 [expr {$x+2.0}] [expr {$floor - 2.9}] [expr {$x+4.0}] [expr {$floor + 2.3}]
        top_down [expr {$x+3.0}] [expr {$floor - 1.69}] $line_b($top)
    }
    set dac_top [expr {$floor + 11.2}]

    # -------------------------------------------------------------------------
    # Fine unit array, common centroid, under row A
    # -------------------------------------------------------------------------
    set rows 4
    set columns 4
    set x0 14.0
    set pitch 3.4
    set row_pitch 11.0
    set uh 2.5
    set tracks {B3 B2 B1 B0}
    set unit [device sg13_hv_nmos w [expr {2*$uh}] l 0.5 nf 2 conn_gates 1 botc 0 viagate 0]

    set order {}
    foreach group $unit_groups {
        lassign $group name count net
        for {set k 0} {$k < $count} {incr k} { lappend order $net }
    }
    set slots {}
    foreach pair [centroid_pairs $rows $columns] {
        lassign $pair distance r1 c1 r2 c2
        lappend slots [list $r1 $c1] [list $r2 $c2]
    }
    array set assigned {}
    foreach net $order slot [lrange $slots 0 [expr {[llength $order]-1}]] {
        set assigned($slot) $net
    }

    set x_last [expr {$x0 + ($columns-1)*$pitch}]
    set x_riser [expr {$x_last + 3.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set yr [expr {-10.0 - $r*$row_pitch}]

        # gate line, source rail and drain tracks of the row
        rect metal1 [expr {$x0-2.06}] [expr {$yr+$uh+0.02}] [expr {$x_last+0.88}] [expr {$yr+$uh+0.7}]
        stack 1 3 [expr {$x0-2.0}] [expr {$yr+$uh+0.1}] [expr {$x0-1.6}] [expr {$yr+$uh+0.6}]
        rect metal1 [expr {$x0-3.6}] [expr {$yr-$uh-1.6}] [expr {$x_last+1.2}] [expr {$yr-$uh-0.9}]
        foreach c {0 3} {
            set xt [expr {$x0 + $c*$pitch + 1.7}]
            rect ptap [expr {$xt-0.45}] [expr {$yr-$uh-1.7}] [expr {$xt+0.45}] [expr {$yr-$uh-0.9}]
            rect ptapc [expr {$xt-0.25}] [expr {$yr-$uh-1.5}] [expr {$xt+0.25}] [expr {$yr-$uh-1.1}]
        }
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            set t [expr {$yr + $uh + 1.1 + $k*0.7}]
            rect metal4 [expr {$x0-1.2}] $t [expr {$x_riser + [llength $tracks]*1.2}] [expr {$t+0.45}]
            set xk [expr {$x_riser + $k*1.2}]
            stack 4 5 [expr {$xk+0.3}] [expr {$t+0.125}] [expr {$xk+0.5}] [expr {$t+0.325}]
        }

        for {set c 0} {$c < $columns} {incr c} {
            if {![info exists assigned([list $r $c])]} continue
            set net $assigned([list $r $c])
            set x [expr {$x0 + $c*$pitch}]
            place $unit $x $yr
            stack 2 3 [expr {$x-0.98}] [expr {$yr-0.3}] [expr {$x-0.78}] [expr {$yr+0.3}]
            stack 2 3 [expr {$x+0.78}] [expr {$yr-0.3}] [expr {$x+0.98}] [expr {$yr+0.3}]
            rect metal3 [expr {$x-1.04}] [expr {$yr-0.36}] [expr {$x+1.04}] [expr {$yr+0.36}]
            set k [lsearch $tracks $net]
            set t [expr {$yr + $uh + 1.1 + $k*0.7}]
            rect metal3 [expr {$x+0.72}] $yr [expr {$x+1.04}] [expr {$t+0.45}]
            stack 3 4 [expr {$x+0.78}] [expr {$t+0.125}] [expr {$x+0.98}] [expr {$t+0.325}]
            rect metal1 [expr {$x-0.15}] [expr {$yr-$uh-1.1}] [expr {$x+0.15}] [expr {$yr-$uh-0.025}]
        }
    }
    set y_top -10.0
    set y_bottom [expr {-10.0 - ($rows-1)*$row_pitch}]

    # rows joined: gates on Metal3 at the left, rails on Metal1 further left,
    # tracks on Metal5 at the right, each up to its line
    rect metal3 [expr {$x0-2.06}] [expr {$y_bottom+$uh+0.04}] [expr {$x0-1.54}] [expr {$y_top+$uh+0.66}]
    stack 3 5 [expr {$x0-2.0}] [expr {$y_top+$uh+1.0}] [expr {$x0-1.6}] [expr {$y_top+$uh+1.4}]
    rect metal3 [expr {$x0-2.06}] [expr {$y_top+$uh+0.04}] [expr {$x0-1.54}] [expr {$y_top+$uh+1.46}]
    rect metal5 [expr {$x0-2.1}] [expr {$y_top+$uh+0.9}] [expr {$x0-1.5}] [lindex $line_a(NG) 1]
    stack 4 5 [expr {$x0-2.0}] [expr {[lindex $line_a(NG) 0]+0.2}] [expr {$x0-1.6}] [expr {[lindex $line_a(NG) 1]-0.2}]
    rect metal1 [expr {$x0-3.6}] [expr {$y_bottom-$uh-1.6}] [expr {$x0-3.0}] [expr {$y_top-$uh-0.9}]
    stack 1 5 [expr {$x0-3.5}] [expr {$y_top-$uh-1.5}] [expr {$x0-3.1}] [expr {$y_top-$uh-1.0}]
    rect metal5 [expr {$x0-3.66}] [expr {$y_top-$uh-1.56}] [expr {$x0-3.04}] [lindex $line_a(VSS) 1]
    stack 4 5 [expr {$x0-3.5}] [expr {[lindex $line_a(VSS) 0]+0.2}] [expr {$x0-3.1}] [expr {[lindex $line_a(VSS) 1]-0.2}]
    foreach net $tracks k {0 1 2 3} {
        set xk [expr {$x_riser + $k*1.2}]
        rect metal5 $xk [expr {$y_bottom+$uh+1.0}] [expr {$xk+0.8}] [lindex $line_b($net) 1]
        stack 4 5 [expr {$xk+0.2}] [expr {[lindex $line_b($net) 0]+0.2}] [expr {$xk+0.6}] [expr {[lindex $line_b($net) 1]-0.2}]
    }

    # -------------------------------------------------------------------------
    # Bands joined at the left on Metal5, then pins
    # -------------------------------------------------------------------------
    set x 2.0
    foreach net {VSS ND NG SB VCC CODE4} {
        lassign $line_a($net) a1 a2
        lassign $line_b($net) b1 b2
        rect metal5 $x [expr {$a1+0.1}] [expr {$x+0.8}] [expr {$b2-0.1}]
        stack 4 5 [expr {$x+0.2}] [expr {$a1+0.2}] [expr {$x+0.6}] [expr {$a2-0.2}]
        stack 4 5 [expr {$x+0.2}] [expr {$b1+0.2}] [expr {$x+0.6}] [expr {$b2-0.2}]
        set x [expr {$x + 1.2}]
    }

    set dac_tail_x [expr {round($placed(TAIL))}]
    set dac_pins {}
    foreach {net band} {IREF a VCC a VSS a CODE4 a CODE3 b CODE2 b CODE1 b CODE0 b
                        SWG b SWGB b} {
        set span [set line_${band}($net)]
        lappend dac_pins $net 0 $span
    }
    lappend dac_pins TAIL $dac_tail_x $line_b(TAIL)
    foreach {net x span} $dac_pins {
        lassign $span y1 y2
        lappend landings [list [expr {$x+0.5}] $y1 [expr {$x+1.0}] $y2]
    }
    draw_lines $lines_a
    draw_lines $lines_b
    foreach {net x span} $dac_pins {
        lassign $span y1 y2
        pin $net metal4 $x $y1 [expr {$x+1.0}] $y2
    }
}

# =============================================================================
# lemqa_core: the three cells and the wiring between them
# =============================================================================
# The DAC lies at the bottom, the pair above its steering switch and the
# balun at the pair's left, so that their collector lines meet end to end.
proc draw_lemqa_core {} {
    global dac_tail_x dac_top dac_pins pair_tank_pin pair_tail
    cellname create lemqa_core
    load lemqa_core
    lassign $pair_tail tail_x tail_bottom
    set pair_x [expr {$dac_tail_x - $tail_x}]
    set pair_y [expr {ceil($dac_top - $tail_bottom + 2.0)}]
    set balun_x [expr {$pair_x - 116.0}]
    set pair_left [expr {$pair_x - 14.25}]

    place tail_dac 0 0
    place sro_pair $pair_x $pair_y
    place injection_balun $balun_x $pair_y

    # collector lines of the balun on to the pair's buses
    foreach span {{5.0 6.0} {7.5 8.5}} {
        lassign $span y1 y2
        rect metal4 [expr {$balun_x+79.0}] [expr {$pair_y+$y1}] [expr {$pair_left+1.0}] [expr {$pair_y+$y2}]
    }

    # tail from the DAC's tail line up to the pair's tail strap
    foreach {net x span} $dac_pins {
        if {$net eq "TAIL"} { set tail_line $span }
    }
    rect metal3 [expr {$dac_tail_x-0.46}] [lindex $tail_line 0] [expr {$dac_tail_x+0.46}] [expr {$pair_y+$tail_bottom+0.5}]
    stack 3 4 [expr {$dac_tail_x-0.4}] [expr {[lindex $tail_line 0]+0.2}] [expr {$dac_tail_x+0.4}] [expr {[lindex $tail_line 1]-0.2}]

    # supplies: Metal5 straps from the pair's and the balun's lines down to
    # the DAC's
    foreach {net x span} $dac_pins {
        if {$net eq "VCC"} { set vcc_low [lindex $span 0] }
        if {$net eq "VSS"} { set vss_low [lindex $span 0] }
    }
    # x      from (height of a line above)   to (DAC line)
    set straps [list \
        [list [expr {$pair_x+44.0}]  [expr {$pair_y+24.0}]  $vcc_low] \
        [list [expr {$pair_x+46.0}]  [expr {$pair_y+18.0}]  $vss_low] \
        [list [expr {$balun_x-4.4}]  [expr {$pair_y+18.6}]  $vcc_low] \
        [list [expr {$balun_x-2.0}]  [expr {$pair_y+21.4}]  $vss_low]]
    foreach {low} [list $vcc_low $vss_low] {
        rect metal4 [expr {$balun_x-5.0}] $low 1.0 [expr {$low+0.8}]
    }
    foreach strap $straps {
        lassign $strap x high low
        rect metal5 [expr {$x-0.4}] [expr {$low+0.1}] [expr {$x+0.4}] [expr {$high+0.7}]
        stack 4 5 [expr {$x-0.2}] [expr {$low+0.2}] [expr {$x+0.2}] [expr {$low+0.6}]
        stack 4 5 [expr {$x-0.2}] [expr {$high+0.2}] [expr {$x+0.2}] [expr {$high+0.6}]
    }

    # -------------------------------------------------------------------------
    # Pins, over the cells' own
    # -------------------------------------------------------------------------
    lassign $pair_tank_pin near low far high
    set pins [list \
        RFIN metal6 [list [expr {$balun_x+12.4}] [expr {$pair_y+24.8}] [expr {$balun_x+17.0}] [expr {$pair_y+27.8}]] \
        TP   metal6 [list [expr {$pair_x+$near}] [expr {$pair_y+$low}] [expr {$pair_x+$far}] [expr {$pair_y+$high}]] \
        TN   metal6 [list [expr {$pair_x-$far}] [expr {$pair_y+$low}] [expr {$pair_x-$near}] [expr {$pair_y+$high}]] \
        DMP  metal3 [list [expr {$pair_x+54.84}] [expr {$pair_y+25.0}] [expr {$pair_x+55.16}] [expr {$pair_y+26.0}]]]
    foreach {net x span} $dac_pins {
        if {$net ne "TAIL"} {
            lassign $span y1 y2
            lappend pins $net metal4 [list $x $y1 [expr {$x+1.0}] $y2]
        }
    }
    foreach {net layer box} $pins {
        lassign $box x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
        pin $net $layer $x1 $y1 $x2 $y2
    }
}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
# One GDS write a session: a second write of the same rppd cells drops the
# pSD over their bodies, and the extraction then finds no resistor.
cd $out_dir
gds read kit_devices.gds
draw_sro_pair
draw_injection_balun
draw_tail_dac
draw_lemqa_core
gds write lemqa_core.gds
quit -noprompt
