source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The kit's generators always draw around the origin, so the cell is built this far
# to the east, each device is moved into place as soon as it is drawn, and the whole
# cell comes back at the end.
set ox 100.0
set oy 0.0
set gate_contact 0.3
set extblock {}

proc rule {name} {
    dict get $sg13g2::ruleset $name
}

# rectangle and its mirror image about x = 0
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [- $x2] $y1 [- $x1] $y2
}

# new device to x y, by the centre of its ref layer
proc place {ref x y {turn 0}} {
    box -40um -40um 40um 40um
    select area
    if {$turn} {clockwise 90}
    select clear
    box -40um -40um 40um 40um
    select area $ref
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box -40um -40um 40um 40um
    select area
    # One move only. A second move of the same selection erases what the first landed on.
    move to [g [- [+ $x $::ox] [/ [+ $x1 $x2] 2.0] 40]]um [g [- $y [/ [+ $y1 $y2] 2.0] 40]]um
    select clear
}

# nMOS island, diffusion centred on x y
# The via arguments give the kit's via1 cover of the even and odd columns in percent,
# a leading + keeping them at the bottom of the column and a leading - at the top.
proc nmos {w l nf x y contacts {via_even 100} {via_odd 100}} {
    set p [sg13g2::sg13_lv_nmos_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p doports 0
    dict set p viagate 0
    dict set p viadrn $via_even
    dict set p viasrc $via_odd
    dict set p gate_to_polycont $::gate_contact
    dict set p topc [expr {$contacts in {top both}}]
    dict set p botc [expr {$contacts in {bottom both}}]
    sg13g2::sg13_lv_nmos_draw $p
    place ndiff $x $y
}

proc rppd {w l x y {turn 0}} {
    set p [sg13g2::rppd_defaults]
    dict set p w $w
    dict set p l $l
    dict set p doports 0
    dict set p guard 0
    dict set p bar 0
    sg13g2::rppd_draw $p
    place ppolyres $x $y $turn
}

proc mim {w l x y} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w $w
    dict set p l $l
    dict set p doports 0
    sg13g2::cap_cmim_draw $p
    place mimcap $x $y
}

# substrate tap bar
proc ptap_bar {x1 y1 x2 y2} {
    set c [/ [rule contact_size] 2.0]
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set xm [/ [+ $x1 $x2] 2.0]
    set ym [/ [+ $y1 $y2] 2.0]
    if {[- $x2 $x1] > [- $y2 $y1]} {
        set e [- $ym $y1 $c]
        rect psc [+ $x1 $e] [- $ym $c] [- $x2 $e] [+ $ym $c]
    } else {
        set e [- $xm $x1 $c]
        rect psc [- $xm $c] [+ $y1 $e] [+ $xm $c] [- $y2 $e]
    }
}

# via stack from metal lo to metal hi
proc stack_area {lo hi x1 y1 x2 y2 {e 0.05}} {
    for {set m $lo} {$m < $hi} {incr m} {
        rect metal$m [- $x1 $e] [- $y1 $e] [+ $x2 $e] [+ $y2 $e]
        rect metal[+ $m 1] [- $x1 $e] [- $y1 $e] [+ $x2 $e] [+ $y2 $e]
        rect via$m $x1 $y1 $x2 $y2
    }
}

# Magic writes no EXTBlock over rppd resistors, so it goes out as a mask hint of the
# cell, set in internal units once the cell is in its final place.
proc extblock {x1 y1 x2 y2} {
    foreach v [list $x1 $y1 $x2 $y2] {lappend ::extblock [expr {round($v / 0.005)}]}
}

proc pin {name layer x y index} {
    box [g [+ $x $::ox]]um [g $y]um [g [+ $x $::ox]]um [g $y]um
    label $name c $layer
    port make $index
}

# islands of a pattern such as ABBAABBA, equal neighbours merged
proc islands {pattern fingers} {
    set out {}
    foreach c [split $pattern ""] {
        if {[llength $out] && [lindex $out end-1] eq $c} {
            lset out end [+ [lindex $out end] $fingers]
        } else {
            lappend out $c $fingers
        }
    }
    return $out
}

proc clk_buf {pair_w pair_l pair_pattern pair_fingers tail_w tail_l tail_rows load_w load_l degen_w degen_l cap_side} {
    load clk_buf -force
    set gate $::gate_contact
    set column [+ [/ [tech drc width via2] 2.0] 0.05]
    set diff_end [+ [/ [rule contact_size] 2.0] [rule diff_surround]]
    set head [+ $gate $diff_end]
    set bar 0.13
    set ring 0.5
    set clear 0.6
    set rail 1.6
    set res_end 0.43
    set strap_w 1.0
    set half_pair [/ $pair_w 2.0]

    # FLOOR PLAN
    # From the bottom: ground rail, tail array under the MIM, degeneration resistor,
    # input pair, loads, supply rail. One ring of substrate taps with cross bars. The bar
    # over the tail array keeps the middle of its 34 um tall N+ diffusion within the 20 um
    # of the kit's latch-up rule LU.b.
    set rows [llength $tail_rows]
    set y_tail [+ $rail 1.0]
    set y_tail_top [+ $y_tail [* $rows $tail_w] [* [- $rows 1] 2 $gate]]
    set y_cap [/ [+ $y_tail $y_tail_top] 2.0]
    set y_bar_tail [+ $y_tail_top $head $clear]
    set y_degen [+ $y_bar_tail $ring $clear $res_end [/ $degen_w 2.0]]
    set y_bar_pair [+ $y_degen [/ $degen_w 2.0] $res_end $clear]
    set y_pair [+ $y_bar_pair $ring $clear $head $half_pair]
    set y_bar_load [+ $y_pair $half_pair $head $clear]
    set y_load [+ $y_bar_load $ring $clear $res_end [/ $load_l 2.0]]
    set y_bar_top [+ $y_load [/ $load_l 2.0] $res_end $clear]
    set y_vdd [+ $y_bar_top $ring 0.3]

    # pair columns, one empty slot between islands
    set pair_pitch [+ $pair_l [* 2 [rule gate_to_diffcont]]]
    set plan {}
    set k 0
    foreach {c nf} [concat {D 2} [islands $pair_pattern $pair_fingers] {D 2}] {
        lappend plan $c $nf $k
        set last [+ $k $nf]
        set k [+ $last 1]
    }
    set pair_mid [/ $last 2.0]

    # tail columns, the bias diode on the two middle ones
    set n [/ [string length [lindex $tail_rows 0]] 2]
    set columns [expr {4 * $n + 6}]
    set tail_pitch [+ $tail_l [* 2 [rule gate_to_diffcont]]]
    set xt {}
    for {set k 0} {$k < $columns} {incr k} {
        lappend xt [* [- $k [/ [- $columns 1] 2.0]] $tail_pitch]
    }
    set drains {}
    for {set k 1} {$k <= $n} {incr k} {lappend drains [* 2 $k]}
    for {set k 1} {$k <= $n} {incr k} {lappend drains [+ [* 2 $n] 3 [* 2 $k]]}
    set sources {0}
    for {set k 0} {$k <= $n} {incr k} {lappend sources [+ [* 2 $k] 1] [+ [* 2 $n] 4 [* 2 $k]]}
    lappend sources [- $columns 1]
    set x_first [lindex $xt 0]
    set x_second [lindex $xt 1]
    set x_island_end [lindex $xt [+ [* 2 $n] 1]]
    set x_diode_source [lindex $xt [+ [* 2 $n] 2]]
    set x_diode_drain [lindex $xt [+ [* 2 $n] 3]]
    set x_strap [- [lindex $xt 2] 0.3]
    set x_bias [+ [- $x_first] $column [tech drc spacing metal1] 0.27]
    set x_node [+ [/ $degen_l 2.0] 0.24]

    # ring around the wider of the pair and the tail array
    set x_ring [g [max [+ [* $pair_mid $pair_pitch] $diff_end $clear] [+ $x_bias 0.15 $clear]]]
    set x_edge [+ $x_ring $ring]

    # TAIL ARRAY
    # Rows 1 and 2 share one gate bar, rows 3 and 4 another. The dummies have their gate
    # contacts on the free side, tied to their own source columns.
    set y_bars {}
    set y_rows {}
    set r 0
    foreach pattern $tail_rows {
        set yb [+ $y_tail [* [- $rows 1 $r] [+ $tail_w [* 2 $gate]]]]
        set yc [+ $yb [/ $tail_w 2.0]]
        if {$r % 2} {
            set side top
            set free bottom
            set tie1 [- $yb $head -0.07]
            set tie2 [+ $yb 0.2]
            lappend y_bars [+ $yb $tail_w $gate]
        } else {
            set side bottom
            set free top
            set tie1 [+ $yb $tail_w -0.2]
            set tie2 [+ $yb $tail_w $head -0.07]
        }
        lappend y_rows $yb
        nmos $tail_w $tail_l 1 [/ [+ $x_first $x_second] 2.0] $yc $free
        nmos $tail_w $tail_l 1 [/ [- [+ $x_first $x_second]] 2.0] $yc $free
        nmos $tail_w $tail_l [* 2 $n] [/ [+ $x_second $x_island_end] 2.0] $yc $side
        nmos $tail_w $tail_l [* 2 $n] [/ [- [+ $x_second $x_island_end]] 2.0] $yc $side
        if {$r == 1} {
            nmos $tail_w $tail_l 1 0 $yc $side
        }
        mirrored metal1 [- $x_first $column] $tie1 [+ $x_second $column] $tie2

        # straps to the tail nodes, via2 on each drain to its own
        set sp1 [+ $yb 0.2]
        set sp2 [+ $sp1 [min $strap_w [- [/ $tail_w 2.0] 0.35]]]
        set sn2 [+ $yb $tail_w -0.2]
        set sn1 [- $sn2 [min $strap_w [- [/ $tail_w 2.0] 0.35]]]
        rect metal3 $x_strap $sp1 [- $x_strap] $sp2
        rect metal3 $x_strap $sn1 [- $x_strap] $sn2
        foreach k $drains unit [split $pattern ""] {
            set x [lindex $xt $k]
            if {$unit eq "A"} {
                rect via2 [- $x 0.1] [+ $sp1 0.05] [+ $x 0.1] [- $sp2 0.05]
            } else {
                rect via2 [- $x 0.1] [+ $sn1 0.05] [+ $x 0.1] [- $sn2 0.05]
            }
        }
        rect via3 [- 0 $x_node 0.15] [+ $sp1 0.1] [- 0.15 $x_node] [- $sp2 0.1]
        rect via3 [- $x_node 0.15] [+ $sn1 0.1] [+ $x_node 0.15] [- $sn2 0.1]
        incr r
    }
    set y_row2 [lindex $y_rows 1]
    set y_row4 [lindex $y_rows end]
    lassign $y_bars y_bar12 y_bar34

    # bias diode drain to the gate bar
    rect metal1 [- $x_diode_drain $column] [+ $y_row2 $tail_w -0.2] [+ $x_diode_drain $column] $y_bar12

    # gate bars and the bias lines at both ends
    foreach y $y_bars {
        rect metal1 [- 0 $x_bias 0.15] [- $y $bar] [+ $x_bias 0.15] [+ $y $bar]
    }
    mirrored metal1 [- $x_bias 0.15] [- $y_bar34 $bar] [+ $x_bias 0.15] [+ $y_bar12 $bar]

    # source columns down to the ground rail
    foreach k $sources {
        set x [lindex $xt $k]
        rect metal2 [- $x 0.1] 1.0 [+ $x 0.1] [- $y_tail_top 0.03]
    }
    rect metal2 [- $x_diode_source 0.1] 1.0 [+ $x_diode_source 0.1] [+ $y_row2 $tail_w -0.03]

    # outer dummies of the top row to the ring, of the bottom row to the rail
    mirrored metal1 [- $x_ring] [+ $y_tail_top $gate -0.08] $x_first [+ $y_tail_top $gate 0.08]
    mirrored metal1 [- $x_first $column] [- $rail 0.1] [+ $x_second $column] [- $y_row4 0.2]

    # BIAS DECOUPLING
    # MIM over the tail array, bottom plate to the ground rail, top plate to both bias lines
    mim $cap_side $cap_side 0 $y_cap
    set plate [+ [/ $cap_side 2.0] 0.6]
    set topmetal [/ [tech drc width metal6] 2.0]
    set topvia [/ [tech drc width via5] 2.0]
    rect metal5 [- $plate] 0 $plate [- $y_cap $plate -0.1]
    stack_area 2 5 [- 0.3 $plate] 0.3 [- $plate 0.3] [- $rail 0.3]
    rect metal6 [- 0 $x_bias 0.82] [- $y_cap $topmetal] [+ $x_bias 0.82] [+ $y_cap $topmetal]
    foreach x [list [- $x_bias] $x_bias] {
        stack_area 1 4 [- $x 0.1] [- $y_cap 0.3] [+ $x 0.1] [+ $y_cap 0.3]
        rect metal5 [- $x 0.5] [- $y_cap 0.5] [+ $x 0.5] [+ $y_cap 0.5]
        rect via4 [- $x 0.1] [- $y_cap 0.3] [+ $x 0.1] [+ $y_cap 0.3]
        rect via5 [- $x $topvia] [- $y_cap $topvia] [+ $x $topvia] [+ $y_cap $topvia]
    }

    # DEGENERATION
    # Turned so that sp is on the left and sn on the right of the axis.
    rppd $degen_w $degen_l 0 $y_degen 1
    set hx [+ [/ $degen_l 2.0] $res_end 0.18]
    set hy [+ [/ $degen_w 2.0] 0.18]
    extblock [- $hx] [- $y_degen $hy] $hx [+ $y_degen $hy]
    set hv [- [/ $degen_w 2.0] 0.5]
    foreach x [list [- $x_node] $x_node] {
        stack_area 2 4 [- $x 0.1] [- $y_degen $hv] [+ $x 0.1] [+ $y_degen $hv]
    }
    mirrored metal4 [- $x_node 0.25] [+ $y_tail 0.2] [+ $x_node 0.25] [+ $y_pair 2.6]

    # INPUT PAIR
    # Metal2 covers only the part of a column under its own strap, so that drain and
    # source columns do not run side by side on metal2.
    set straps {sp 1.9 2.6 outn 0.35 0.95 outp -0.95 -0.35 sn -2.6 -1.9}
    set vias {D {100 100} A {-25 36} B {+25 36}}
    set x_pair [- [* [- 3 $pair_mid] $pair_pitch] 0.1]

    # straps and the islands, a via2 from each column to its own strap
    foreach {net a b} $straps {
        rect metal3 $x_pair [+ $y_pair $a] [- $x_pair] [+ $y_pair $b]
        dict set strap $net [list [+ $y_pair $a 0.05] [+ $y_pair $b -0.05]]
    }
    foreach {c nf k} $plan {
        set x [* [- [+ $k [/ $nf 2.0]] $pair_mid] $pair_pitch]
        set contacts [dict get {D both A bottom B top} $c]
        nmos $pair_w $pair_l $nf $x $y_pair $contacts {*}[dict get $vias $c]
        if {$c eq "D"} continue
        for {set j 0} {$j <= $nf} {incr j} {
            set xc [* [- [+ $k $j] $pair_mid] $pair_pitch]
            set net [dict get {A0 sp A1 outn B0 sn B1 outp} $c[% $j 2]]
            lassign [dict get $strap $net] v1 v2
            rect via2 [- $xc 0.1] $v1 [+ $xc 0.1] $v2
        }
    }
    lassign [dict get $strap sp] v1 v2
    rect via3 [- 0 $x_node 0.15] $v1 [- 0.15 $x_node] $v2
    lassign [dict get $strap sn] v1 v2
    rect via3 [- $x_node 0.15] $v1 [+ $x_node 0.15] $v2

    # gate bars, inp below and inn above, and the dummy gates to the ring
    set x_dummy [+ [* [- 2 $pair_mid] $pair_pitch] $column]
    foreach s {-1 1} {
        set yc [+ $y_pair [* $s [+ $half_pair $gate]]]
        rect metal1 $x_pair [- $yc $bar] [- $x_pair] [+ $yc $bar]
        mirrored metal1 [- $x_ring] [- $yc 0.08] $x_dummy [+ $yc 0.08]
        mirrored metal1 [- $x_dummy $column [* 2 $pair_pitch]] [- $yc 0.08] $x_dummy \
            [+ $y_pair [* $s [- $half_pair 0.2]]]
    }

    # LOADS
    set x_load [+ [/ $load_w 2.0] 0.5]
    set y_low [- $y_load [/ $load_l 2.0] 0.28]
    set y_high [+ $y_load [/ $load_l 2.0] 0.28]
    rppd $load_w $load_l [- $x_load] $y_load
    rppd $load_w $load_l $x_load $y_load
    set hw [- [/ $load_w 2.0] 0.1]
    set hx [+ [/ $load_w 2.0] 0.18]
    set hy [+ [/ $load_l 2.0] $res_end 0.18]
    extblock [- 0 $x_load $hx] [- $y_load $hy] [- $hx $x_load] [+ $y_load $hy]
    extblock [- $x_load $hx] [- $y_load $hy] [+ $x_load $hx] [+ $y_load $hy]
    foreach x [list [- $x_load] $x_load] {
        rect metal2 [- $x $hw] [- $y_low 0.13] [+ $x $hw] [+ $y_low 0.21]
        rect metal3 [- $x $hw] [- $y_low 0.13] [+ $x $hw] [+ $y_low 0.21]
        rect via2 [- $x $hw -0.05] [- $y_low 0.08] [+ $x $hw -0.05] [+ $y_low 0.16]
        rect via3 [- $x 0.15] [- $y_low 0.08] [+ $x 0.15] [+ $y_low 0.16]
        rect metal2 [- $x $hw] [- $y_high 0.1] [+ $x $hw] [+ $y_vdd 0.5]
    }
    mirrored metal4 [- $x_load 0.25] [- $y_pair 0.95] [+ $x_load 0.25] [+ $y_low 0.21]
    lassign [dict get $strap outn] v1 v2
    rect via3 [- 0 $x_load 0.15] $v1 [- 0.15 $x_load] $v2
    lassign [dict get $strap outp] v1 v2
    rect via3 [- $x_load 0.15] $v1 [+ $x_load 0.15] $v2

    # RING AND RAILS
    set y_ring [- [/ $rail 2.0] [/ $ring 2.0]]
    ptap_bar [- $x_edge] $y_ring $x_edge [+ $y_ring $ring]
    ptap_bar [- $x_edge] $y_ring [- $x_ring] [+ $y_bar_top $ring]
    ptap_bar $x_ring $y_ring $x_edge [+ $y_bar_top $ring]
    foreach y [list $y_bar_tail $y_bar_pair $y_bar_load $y_bar_top] {
        ptap_bar [- $x_edge] $y [+ $x_edge] [+ $y $ring]
    }
    foreach y [list 0 $y_vdd] {
        rect metal1 [- $x_edge] $y $x_edge [+ $y $rail]
        rect metal2 [- $x_edge] $y $x_edge [+ $y $rail]
        rect via1 [- 0.2 $x_edge] [+ $y 0.2] [- $x_edge 0.2] [+ $y $rail -0.2]
    }

    # PORTS
    pin inp metal1 0 [- $y_pair $half_pair $gate] 1
    pin inn metal1 0 [+ $y_pair $half_pair $gate] 2
    pin outp metal4 $x_load [- $y_bar_load 0.3] 3
    pin outn metal4 [- $x_load] [- $y_bar_load 0.3] 4
    pin ibias metal1 [- $x_bias] [+ $y_bar34 1.0] 5
    pin vdd metal2 0 [+ $y_vdd 0.1] 6
    pin vss metal2 [- 0 $plate 1.0] 0.1 7

    # back to the origin
    box -40um -10um 200um 80um
    select area
    move to [g [- -40 $::ox]]um -10um
    select clear
    set ::ox 0.0
    property FIXED_BBOX {}
    units internal
    property MASKHINTS_EXTBLOCK {*}$::extblock
    units microns
}

# The degeneration resistor is drawn at the kit's shortest rppd, 0.5 um, widened to
# 4.05 um to keep the 49 ohm of the 4 um by 0.49 um in the schematic.
clk_buf 6.0 0.26 ABBAABBA 4 8.0 2.0 {ABABAABABA BABABBABAB BABABBABAB ABABAABABA} \
    4.0 4.1 4.05 0.5 10.0

# CHECK AND SAVE
drc check
drc catchup
set errors [drc list count total]
puts "clk_buf: $errors errors in Magic's own rules"
if {$errors > 0} {puts [drc listall why]}
save clk_buf
gds write clk_buf
quit -noprompt
