snap internal

# units and paint

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

set wires {}

# every metal piece is kept with its net, so that two nets that touch stop the build
proc wire {layer net x1 y1 x2 y2 {draw 1}} {
    global wires
    set gap [dict get {metal2 0.15 metal3 0.31 metal4 0.31} $layer]
    foreach item $wires {
        lassign $item other_layer other_net a1 b1 a2 b2
        if {$other_layer ne $layer || $other_net eq $net} continue
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            error "$layer of $net at ($x1 $y1 $x2 $y2) is too near $other_net at ($a1 $b1 $a2 $b2)"
        }
    }
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
    if {$net ne "keepout" && $draw} { rect $layer $x1 $y1 $x2 $y2 }
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [u [expr {$x - $half}]] [u [expr {$y - $half}]] [u [expr {$x + $half}]] [u [expr {$y + $half}]]
    sky130::via${level}_draw
}

# device cells from the kit generators

set gate_type {n nmos nlvt nmoslvt p pmos plvt pmoslvt phvt pmoshvt}
set device_name {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt phvt pfet_01v8_hvt}
set centre {}

proc finger {flavour w l side} {
    global gate_type device_name centre top_cell
    set name [string map {. p} "f_${flavour}_${w}_${l}_$side"]
    if {[dict exists $centre $name]} { return $name }
    set type sky130_fd_pr__[dict get $device_name $flavour]
    set top [expr {$side eq "t"}]
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {1 - $top}]]]
    select top cell
    select area [dict get $gate_type $flavour]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    dict set centre $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    load $top_cell
    return $name
}

proc place {cell x y} {
    global centre top_cell
    load $top_cell
    lassign [dict get $centre $cell] cx cy
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child $cx $cy parent [u $x] [u $y]
}

proc kit {name type params x y {orient 0}} {
    global top_cell
    load $name
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    select top cell
    select area metal1
    set pads [select bbox]
    select clear
    load $top_cell
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name $orient child 0 0 parent [u $x] [u $y]
    return [lmap v $pads { expr {$v / 200.0} }]
}

# a poly resistor with a short metal2 landing over each end
proc resistor {name w l x y top bottom {orient 0}} {
    set type sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    lassign [kit $name $type [list w $w l $l guard 0] $x $y $orient] x1 y1 x2 y2
    set half [expr {$w / 2.0 + 1.0}]
    if {$orient == 0} {
        set ends [list $top [expr {$y + $y2 - 0.2}] $bottom [expr {$y + $y1 + 0.2}]]
        foreach {net ye} $ends {
            via 1 $x $ye
            track $name $net metal2 $ye [expr {$x - $half}] [expr {$x + $half}]
        }
    } else {
        foreach {net xe} [list $top [expr {$x - $y2 + 0.2}] $bottom [expr {$x - $y1 - 0.2}]] {
            via 1 $xe $y
            track $name $net metal2 $y [expr {$xe - 1.0}] [expr {$xe + 1.0}]
        }
    }
}

# tracks: horizontal metal2 (rows, rings) and metal4 (trunks) that drops can land on

set tracks {}

proc track {key net layer y x1 x2} {
    global tracks
    wire $layer $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    lappend tracks [list $key $net $layer $y $x1 $x2]
}


# a row of single fingers of one size that share diffusion; a "|" in the column list starts a
# new island. gates holds "net side" for each finger, or "= side" for a dummy tied to its outer column.
proc row {key flavour w l x0 yc cols gates sd top bottom} {
    global margin gap
    set pitch [expr {$l + 0.29}]
    set g2p [expr {[string index $flavour 0] eq "p" ? 0.32 : 0.275}]
    set ytop [expr {$yc + $w / 2.0}]
    set ybot [expr {$yc - $w / 2.0}]

    # columns and fingers
    set x $x0
    set columns {}
    set fingers {}
    set previous ""
    set island 0
    foreach net $cols {
        if {$net eq "|"} {
            set x [expr {$x + $gap - $pitch}]
            set previous ""
            incr island
            continue
        }
        if {$previous ne ""} {
            lappend fingers [list [expr {$x - $pitch / 2.0}] [expr {[llength $columns] - 1}]]
        }
        lappend columns [list $x $net $island]
        set previous $net
        set x [expr {$x + $pitch}]
    }
    if {[llength $fingers] != [llength $gates]} {
        error "$key: [llength $fingers] fingers, [llength $gates] gates"
    }
    set xl [expr {[lindex $columns 0 0] - 0.6 - $margin}]
    set xr [expr {[lindex $columns end 0] + 0.6 + $margin}]

    # source and drain tracks, in the diffusion or, for narrow fingers, below it; nets that share
    # a level ("a/b") keep to their own columns
    set below [expr {[lindex $sd 0] eq "below"}]
    if {$below} { set sd [lrange $sd 1 end] }
    set n [llength $sd]
    set span [expr {$w - 0.9}]
    set step [expr {$n > 1 ? $span / ($n - 1) : 0}]
    if {!$below && $n > 1 && $step < 0.6} { error "$key: $n tracks in w = $w" }
    set ylist {}
    for {set i 0} {$i < $n} {incr i} {
        if {$below} {
            set y [expr {$ybot - 0.85 - 0.6 * $i}]
        } else {
            set y [expr {$n > 1 ? $ybot + 0.45 + $i * $step : $yc}]
        }
        set y [expr {round($y * 200) / 200.0}]
        set level [split [lindex $sd $i] /]
        foreach net $level {
            set a1 $xl
            set a2 $xr
            if {[llength $level] > 1} {
                set xs [lmap c $columns { if {[lindex $c 1] ne $net} continue; lindex $c 0 }]
                set a1 [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
                set a2 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
            }
            track $key $net metal2 $y $a1 $a2
            dict set ylist $net $y
        }
    }
    foreach column $columns {
        lassign $column cx net
        if {![dict exists $ylist $net]} { error "$key: no track for $net" }
        set y [dict get $ylist $net]
        if {$below} {
            rect metal1 [expr {$cx - 0.115}] [expr {$y - 0.13}] [expr {$cx + 0.115}] [expr {$ybot + 0.1}]
        }
        via 1 $cx $y
    }
    if {$below} { set bottom [lrepeat $n -] }

    # gate tracks
    set gy {}
    set i 0
    foreach net $top {
        set y [expr {$ytop + 0.85 + 0.6 * $i}]
        track $key $net metal2 $y $xl $xr
        dict set gy t,$net $y
        incr i
    }
    set i 0
    foreach net $bottom {
        set y [expr {$ybot - 0.85 - 0.6 * $i}]
        if {$net ne "-"} {
            track $key $net metal2 $y $xl $xr
            dict set gy b,$net $y
        }
        incr i
    }

    # fingers, gate stubs and dummy ties
    foreach finger $fingers gate $gates {
        lassign $finger fx left
        lassign $gate net side
        place [finger $flavour $w $l $side] $fx $yc
        set pad [expr {$side eq "t" ? $ytop + $g2p : $ybot - $g2p}]
        if {$net eq "="} {
            set outer [expr {$left == 0 || [lindex $columns [expr {$left - 1}] 2] != [lindex $columns $left 2] ? $left : $left + 1}]
            set ox [lindex $columns $outer 0]
            if {$side eq "t"} {
                rect metal1 [expr {$ox - 0.115}] [expr {$ytop - 0.1}] [expr {$ox + 0.115}] [expr {$pad + 0.115}]
            } else {
                rect metal1 [expr {$ox - 0.115}] [expr {$pad - 0.115}] [expr {$ox + 0.115}] [expr {$ybot + 0.1}]
            }
            rect metal1 [expr {min($ox, $fx) - 0.115}] [expr {$pad - 0.115}] [expr {max($ox, $fx) + 0.115}] [expr {$pad + 0.115}]
            continue
        }
        if {![dict exists $gy $side,$net]} { error "$key: no gate track for $net on side $side" }
        set y [dict get $gy $side,$net]
        rect metal1 [expr {$fx - 0.115}] [expr {min($pad, $y)}] [expr {$fx + 0.115}] [expr {max($pad, $y)}]
        via 1 $fx $y
    }

    set yt [expr {$ytop + 0.85 + 0.6 * max([llength $top] - 1, 0) + 0.2}]
    set yb [expr {$ybot - 0.85 - 0.6 * max([llength $bottom] - 1, 0) - 0.2}]
    if {[llength $top] == 0} { set yt [expr {$ytop + 0.5}] }
    if {[llength $bottom] == 0} { set yb [expr {$ybot - 0.5}] }
    return [list $xl $yb $xr $yt]
}

set margin 0.8
set gap 1.0

# guard rings: substrate taps (p) or a well with its taps (n), metal1 over the ring and metal2
# along its top and bottom sides for drops
proc ring {key kind net x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        set horizontal [expr {$b1 == $b2}]
        if {$horizontal} {
            box values [u [expr {$a1 + 0.4}]] [u [expr {$b1 - 0.085}]] [u [expr {$a2 - 0.4}]] [u [expr {$b1 + 0.085}]]
            sky130::mcon_draw horz
        } else {
            box values [u [expr {$a1 - 0.085}]] [u [expr {$b1 + 0.4}]] [u [expr {$a1 + 0.085}]] [u [expr {$b2 - 0.4}]]
            sky130::mcon_draw vert
        }
    }
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    foreach y [list $y1 $y2] {
        track $key $net metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.5} {set x [expr {$x + 4.0}]} {
            via 1 $x $y
        }
    }
}

# a straight tap line (p: substrate, n: well) with metal1 and a metal2 track over it
proc tapline {key kind net x1 x2 y} {
    box values [u $x1] [u [expr {$y - 0.085}]] [u $x2] [u [expr {$y + 0.085}]]
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsd
        paint li
        box values [u [expr {$x1 + 0.4}]] [u [expr {$y - 0.085}]] [u [expr {$x2 - 0.4}]] [u [expr {$y + 0.085}]]
        paint nsc
    }
    box values [u [expr {$x1 + 0.5}]] [u [expr {$y - 0.085}]] [u [expr {$x2 - 0.5}]] [u [expr {$y + 0.085}]]
    sky130::mcon_draw horz
    track $key $net metal2 $y [expr {$x1 - 0.1}] [expr {$x2 + 0.1}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 4.0}]} {
        via 1 $x $y
    }
}

# a mim capacitor with metal4 stubs out of its metal3 keep-out: top plate to the left, bottom
# plate to the right
proc capacitor {name w x y top bottom} {
    global top_cell
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    select top cell
    select area mimcap
    lassign [lmap v [select bbox] { expr {$v / 200.0} }] m1 n1 m2 n2
    select clear
    select top cell
    select area metal4
    lassign [lmap v [select bbox] { expr {$v / 200.0} }] a1 b1 a2 b2
    select clear
    load $top_cell
    getcell $name child 0 0 parent [u $x] [u $y]
    set m1 [expr {$x + $m1}]; set m2 [expr {$x + $m2}]; set n1 [expr {$y + $n1}]; set n2 [expr {$y + $n2}]
    set a2 [expr {$x + $a2}]
    wire metal4 $top $m1 $n1 [expr {$a2 - 0.8}] $n2 0
    wire metal4 $bottom [expr {$a2 - 0.4}] $n1 $a2 $n2 0
    wire metal3 keepout [expr {$m1 - 1.35}] [expr {$n1 - 1.35}] [expr {$m2 + 1.35}] [expr {$n2 + 1.35}]
    rect metal4 [expr {$m1 - 2.6}] [expr {$y - 0.2}] [expr {$m1 + 0.5}] [expr {$y + 0.2}]
    track $name $top metal4 $y [expr {$m1 - 2.6}] [expr {$m1 - 1.6}]
    rect metal4 [expr {$a2 - 0.3}] [expr {$y - 0.2}] [expr {$a2 + 2.6}] [expr {$y + 0.2}]
    track $name $bottom metal4 $y [expr {$a2 + 1.6}] [expr {$a2 + 2.6}]
}

# trunks on metal4 and drops on metal3; a drop lands with via2 on every metal2 track and with via3
# on every trunk of its own net that it crosses
proc trunk {net y x1 x2} {
    track trunk $net metal4 $y $x1 $x2
}

proc drop {net x y1 y2} {
    global tracks
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    set landed 0
    foreach item $tracks {
        lassign $item key n layer y a1 a2
        if {$n ne $net || $y < $y1 - 0.01 || $y > $y2 + 0.01 || $x < $a1 + 0.2 || $x > $a2 - 0.2} continue
        via [expr {$layer eq "metal2" ? 2 : 3}] $x $y
        incr landed
    }
    if {$landed < 2} { error "drop of $net at $x lands on $landed track(s)" }
    if {$y2 - $y1 < 0.2} {
        set y1 [expr {$y1 - 0.1}]
        set y2 [expr {$y2 + 0.1}]
    }
    wire metal3 $net [expr {$x - 0.22}] [expr {$y1 - 0.22}] [expr {$x + 0.22}] [expr {$y2 + 0.22}]
}

proc pin {net layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

proc above {y w nbottom} {
    return [expr {$y + ($nbottom > 0 ? 1.05 + 0.6 * ($nbottom - 1) : 0.5) + $w / 2.0}]
}

proc repeat {pattern count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} { lappend out {*}$pattern }
    return $out
}

set top_cell core_draft
load core_draft

# tiamp tails, common centroid over four rows, rows ring by pairs
set order {{A B C D E E D C B A} {B C D E A A E D C B} {C D E A B B A E D C} {D E A B C C B A E D}}
set drain {A tail_g B src_a1 C src_a2 D src_b1 E src_b2}
set y 0.0
foreach pattern $order index {1 2 3 4} {
    if {$index % 2} {
        set ring_bottom $y
        set y [expr {$y + 0.6}]
    }
    set cols {VSS VSS}
    foreach letter $pattern { lappend cols [dict get $drain $letter] VSS }
    lappend cols VSS
    set gates [list {= b} {*}[repeat {{tail_g t}} 20] {= b}]
    lassign [row tail$index n 10 5 [expr {1.5 + $margin}] [above $y 10 0] $cols $gates {VSS tail_g src_a1 src_a2 src_b1 src_b2} {tail_g} {}] xl yb xr y
    if {$index % 2 == 0} {
        set y [expr {$y + 0.6}]
        ring tail_ring$index p VSS 0.3 $ring_bottom [expr {$xr + 0.6}] $y
    }
}
set tails_right [expr {$xr + 0.6}]
set tails_top $y

# tiamp input quad, common centroid: D B B D | C A A C under A C C A | B D D B
set base [expr {$tails_top + 1.5}]
set y [expr {$base + 0.6}]
set quad_rows {
    {src_b2 src_b2 fold_m src_a2 fold_m src_b2 src_b2 | src_b1 src_b1 fold_p src_a1 fold_p src_b1 src_b1}
    {src_a1 src_a1 fold_p src_b1 fold_p src_a1 src_a1 | src_a2 src_a2 fold_m src_b2 fold_m src_a2 src_a2}
}
set quad_gates {
    {{= t} {FB b} {FB t} {FB t} {FB b} {= t} {= t} {VBT b} {VPK t} {VPK t} {VBT b} {= t}}
    {{= b} {VPK t} {VBT b} {VBT b} {VPK t} {= b} {= b} {FB t} {FB b} {FB b} {FB t} {= b}}
}
foreach cols $quad_rows gates $quad_gates index {1 2} {
    lassign [row quad$index nlvt 12 0.5 [expr {1.5 + $margin}] [above [expr {$y + 0.3}] 12 2] $cols $gates \
        {src_a1 fold_p src_b1 src_a2 fold_m src_b2} {VPK FB} {VBT FB}] xl yb quad_right y
}
set quad_top $y

# tiamp mirror, cascodes, bias and the source-grounded switches, two shelves right of the quad
set x0 [expr {$quad_right + 1.8}]
set y [expr {$base + 0.6}]
set cols [list VSS VSS {*}[repeat {catch_n VSS} 17] THR VSS VSS]
set gates [list {= b} {*}[repeat {{tail_g t}} 34] {stage1 t} {stage1 t} {= b}]
lassign [row grounded1 nlvt 10 0.5 $x0 [above $y 10 0] $cols $gates {VSS catch_n THR} {tail_g stage1} {}] xl yb x1 shelf
set cols {mirror_s1 mirror | VSS casc_n_low VSS | stage1 mirror_s2}
set gates {{casc_n t} {casc_n_low t} {casc_n_low t} {casc_n t}}
lassign [row cascode nlvt 10 1 [expr {$x1 + 1.7 + $margin}] [above $y 10 0] $cols $gates \
    {mirror_s1 mirror VSS casc_n_low stage1 mirror_s2} {casc_n casc_n_low} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
set cols {kick_s kick_p | bias_p catch_p | catch_p bias_p | catch_n tail_g | tail_g catch_n}
set gates {{KICK t} {KICK t} {KICK t} {KICK t} {KICK t}}
lassign [row kick_switch nlvt 10 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 10 0] $cols $gates \
    {kick_s kick_p bias_p catch_p catch_n tail_g} {KICK} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
lassign [row precharge nlvt 4 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 4 0] {THR rest} {{KICK t}} {THR rest} {KICK} {}] xl yb x1 top
set gap 2.0
lassign [row kick_end n 1 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 1 2] {kick_n VSS | VSS stage1} {{KICK_B t} {PD t}} \
    {below VSS kick_n/stage1} {KICK_B PD} {}] xl yb x1 top
set gap 1.0
set shelf_right $x1
set tap_y [expr {$shelf + 0.6}]
set y [expr {$tap_y + 0.6}]
set cols [list VSS VSS {*}[repeat {catch_n VSS} 10] {*}[repeat {bias_p VSS} 5] kick_n VSS kick_s VSS VSS]
set gates [list {= b} {*}[repeat {{tail_g t}} 20] {*}[repeat {{kick_n t}} 12] {IB_TI t} {IB_TI t} {= b}]
lassign [row grounded2 nlvt 10 0.5 $x0 [above $y 10 0] $cols $gates {VSS catch_n bias_p kick_n kick_s} {tail_g kick_n IB_TI} {}] xl yb x1 shelf
set cols {VSS VSS mirror_s1 | mirror_s2 VSS mirror_s2 | mirror_s1 VSS VSS}
set gates {{= b} {mirror t} {mirror t} {mirror t} {mirror t} {= b}}
lassign [row mirror nlvt 6 6 [expr {$x1 + 1.7 + $margin}] [above $y 6 0] $cols $gates {VSS mirror_s1 mirror_s2} {mirror} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
set cols {IB_TI IB_TI VSS bias_p VSS bias_p VSS casc_p casc_p | VSS own_p own_p}
set gates {{= t} {IB_TI b} {IB_TI b} {IB_TI b} {IB_TI b} {IB_TI b} {IB_TI b} {= t} {IB_TI b} {= t}}
lassign [row bias nlvt 2.5 1 [expr {$x1 + 1.7 + $margin}] [above $y 2.5 1] $cols $gates {VSS bias_p IB_TI/casc_p/own_p} {} {IB_TI}] xl yb x1 top
set shelf [expr {max($shelf, $top, $quad_top)}]
set nfet_right [expr {max($x1, $shelf_right) + 0.6}]
ring tiamp_nfet p VSS 0.3 $base $nfet_right [expr {$shelf + 0.6}]
tapline tiamp_nfet_tap p VSS [expr {$quad_right + 0.9}] $nfet_right $tap_y
set nfet_top [expr {$shelf + 0.6}]

# tiamp pmos in one well: fold and tail sources interdigitated over two rows, then the bias and kick devices
set pbase [expr {$nfet_top + 1.5}]
set y [expr {$pbase + 0.6}]
set fold_rows {{A B A C B A} {B A C B A B}}
set drain {A fold_p B fold_m C tail_g}
foreach pattern $fold_rows index {1 2} {
    set cols {VDD VDD}
    foreach letter $pattern { lappend cols [dict get $drain $letter] VDD }
    lappend cols VDD
    set gates [list {= b} {*}[repeat {{bias_p t}} 12] {= b}]
    lassign [row fold$index p 8 5 [expr {1.5 + $margin}] [above $y 8 0] $cols $gates {VDD fold_p fold_m tail_g} {bias_p} {}] xl yb fold_right y
}
set fold_top $y
set y [expr {$pbase + 0.6}]
lassign [row catch_source p 10 1 [expr {$fold_right + 1.7 + $margin}] [above $y 10 0] [list VDD {*}[repeat {catch_p VDD} 5]] \
    [repeat {{bias_p t}} 10] {VDD catch_p} {bias_p} {}] xl yb x1 top
set shelf $top
# two fingers of the tail kick and six dummies, in the footprint of the earlier eight-finger kick; one
# metal1 bar joins the dummies' gate ties, which would otherwise sit closer than metal1 spacing
set kick_x0 [expr {$x1 + 1.7 + $margin}]
set kick_yc [above $y 12 0]
lassign [row kick_tail p 12 0.5 $kick_x0 $kick_yc [list VDD tail_g {*}[repeat VDD 7]] \
    [list {kick_p t} {kick_p t} {*}[repeat {{= t}} 6]] {VDD tail_g} {kick_p} {}] xl yb x1 top
set kick_pad [expr {$kick_yc + 6 + 0.32}]
rect metal1 [expr {$kick_x0 + 2.5 * 0.79 - 0.115}] [expr {$kick_pad - 0.115}] [expr {$kick_x0 + 8 * 0.79 + 0.115}] [expr {$kick_pad + 0.115}]
set shelf [expr {max($shelf, $top)}]
set pmos_right [expr {$x1 + 0.6}]

tapline tiamp_pmos_tap n VDD 0.3 $fold_right [expr {$fold_top + 0.6}]
set y [expr {$fold_top + 1.2}]
set x [expr {$fold_right - 40.0}]
lassign [row kick_mirror p 6 0.5 $x [above $y 6 0] {VDD kick_p VDD kick_n VDD} [repeat {{kick_p t}} 4] \
    {VDD kick_p kick_n} {kick_p} {}] xl yb x1 top
set upper $top
lassign [row bias_diode p 5.3 1 [expr {$x1 + 1.7 + $margin}] [above $y 5.3 0] {VDD bias_p VDD} {{bias_p t} {bias_p t}} \
    {VDD bias_p} {bias_p} {}] xl yb x1 top
set upper [expr {max($upper, $top)}]
lassign [row cascode_source p 2.7 1 [expr {$x1 + 1.7 + $margin}] [above $y 2.7 0] {VDD casc_n VDD} {{bias_p t} {bias_p t}} \
    {VDD casc_n} {bias_p} {}] xl yb x1 top
set upper [expr {max($upper, $top)}]
lassign [row output_source p 8 1 [expr {$x1 + 1.7 + $margin}] [above $y 8 0] {VDD THR VDD} {{load_g t} {load_g t}} \
    {VDD THR} {load_g} {}] xl yb x1 top
set upper [expr {max($upper, $top)}]
lassign [row kick_end_p p 1 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 1 2] {VDD kick_p} {{KICK t}} \
    {below VDD kick_p} {KICK} {}] xl yb x1 top
set upper [expr {max($upper, $top)}]
lassign [row precharge_p plvt 2 0.35 [expr {$x1 + 1.7 + $margin}] [above $y 2 0] {THR rest} {{KICK_B t}} \
    {THR rest} {KICK_B} {}] xl yb x1 top
set upper [expr {max($upper, $top)}]
set pmos_top [expr {max($upper, $shelf) + 0.6}]
ring tiamp_pmos n VDD 0.3 $pbase $pmos_right $pmos_top

# tiamp cascodes, each in its own well tied to its source
set x [expr {$pmos_right + 2.0}]
set margin 2.0
foreach key {cascode_p cascode_m cascode_top} source {fold_p fold_m casc_p_top} drain {stage1 mirror casc_p} {
    set yc [above [expr {$pbase + 0.6}] 10 0]
    lassign [row $key plvt 10 0.5 [expr {$x + 1.2 + $margin}] $yc [list $source $drain] {{casc_p t}} [list $source $drain] {casc_p} {}] xl yb x1 top
    ring ${key}_well n $source $x $pbase [expr {$x1 + 0.6}] [expr {$top + 0.6}]
    set x [expr {$x1 + 0.6 + 2.2}]
}
set cascode_right [expr {$x - 2.2}]
set margin 0.8

# tiamp output load bias, top right: diode in its own well, low-pass resistor and capacitor
set y 72.0
lassign [row load_diode p 2.7 1 151.5 [above $y 2.7 0] {VDD own_p} {{own_p t}} {VDD own_p} {own_p} {}] xl yb x1 top
ring load_diode_well n VDD [expr {$xl - 0.6}] [expr {$y - 0.6}] [expr {$x1 + 0.6}] [expr {$top + 0.6}]
resistor res_load 0.35 32 135.5 112.0 load_g own_p 90
capacitor mim_load 15.8 141.0 100.0 load_g VDD

# tiamp capacitors and resistors below the tails
set mim_bottom_y -18.0
capacitor mim_compensation 31.62 19.0 $mim_bottom_y zero THR
capacitor mim_output 32 58.0 $mim_bottom_y THR VSS
set res_y -14.0
resistor res_degen_dummy1 0.69 20 77.0 $res_y VSS VSS
resistor res_degen_a 0.69 20 80.3 $res_y src_a1 src_a2
resistor res_degen_b 0.69 20 83.6 $res_y src_b2 src_b1
resistor res_degen_dummy2 0.69 20 86.9 $res_y VSS VSS
resistor res_zero 1.41 18 91.0 -13.0 stage1 zero
resistor res_rest 1.41 4.34 95.1 -6.0 rest IN
resistor res_cascode 0.35 15 98.5 -12.0 casc_n casc_n_low
resistor res_top 0.35 45 100.0 -29.0 VDD casc_p_top 90

# comparator first pair (common centroid) and tails
set cx0 [expr {$tails_right + 2.0}]
set cbase 0.0
set y [expr {$cbase + 0.6}]
set pair_rows {
    {n p p n n p p n}
    {p n n p p n n p}
}
set pair_drain {n pre_n p pre_p}
set pair_gate {n {IN t} p {THR b}}
foreach pattern $pair_rows index {1 2} {
    set cols {tail1 tail1}
    set gates {}
    foreach letter $pattern {
        lappend cols [dict get $pair_drain $letter] tail1
        lappend gates [dict get $pair_gate $letter] [dict get $pair_gate $letter]
    }
    lappend cols tail1
    set end [expr {[lindex $pattern 0] eq "n" ? "b" : "t"}]
    set gates [list [list = $end] {*}$gates [list = $end]]
    lassign [row pair$index nlvt 10 0.25 [expr {$cx0 + 1.2 + $margin}] [above [expr {$y + 0.3}] 10 1] $cols $gates {tail1 pre_n pre_p} {IN} {THR}] xl yb pair_right y
}
set pair_top $y
set y [expr {$cbase + 0.6}]
set cols [list VSS VSS IB_CMP VSS {*}[repeat {tail1 VSS} 9] {*}[repeat {tail2 VSS} 6] {*}[repeat {tail3 VSS} 4] VSS]
set gates [list {= b} {*}[repeat {{IB_CMP t}} 40] {= b}]
lassign [row cmp_tail1 nlvt 10 0.5 [expr {$pair_right + 1.7 + $margin}] [above $y 10 0] $cols $gates {VSS tail1 tail2 tail3 IB_CMP} {IB_CMP} {}] xl yb ctail_right y
set y [expr {$y + 0.5}]
set cols [list VSS VSS {*}[repeat {tail3 VSS} 4] {*}[repeat {tail2 VSS} 6] {*}[repeat {tail1 VSS} 9] VSS]
set gates [list {= b} {*}[repeat {{IB_CMP t}} 38] {= b}]
lassign [row cmp_tail2 nlvt 10 0.5 [expr {$pair_right + 1.7 + $margin}] [above $y 10 0] $cols $gates {VSS tail1 tail2 tail3} {IB_CMP} {}] xl yb x1 y
set y [expr {max($y, $pair_top) + 0.6}]
set cmp_tap $y

# second pair and the output stage's nmos on the shelf above, next to the first pair
set y [expr {$y + 0.6}]
set cols {mid_n tail2 | tail2 mid_p | mid_p tail2 | tail2 mid_n | mid_n tail2 | tail2 mid_p | mid_p tail2 | tail2 mid_n}
set gates {{pre_p t} {pre_n b} {pre_n b} {pre_p t} {pre_p t} {pre_n b} {pre_n b} {pre_p t}}
lassign [row second nlvt 8 0.15 [expr {$cx0 + 1.2 + $margin}] [above $y 8 2] $cols $gates \
    {tail2 mid_n mid_p} {pre_p} {pre_n}] xl yb x1 top
set shelf $top
lassign [row output_pair nlvt 8 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 8 2] {diode_p tail3 | tail3 diode_n | diode_n tail3 | tail3 diode_p} \
    {{mid_p t} {mid_n b} {mid_n b} {mid_p t}} {tail3 diode_p diode_n} {mid_p} {mid_n}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
lassign [row out_sink nlvt 6 0.5 [expr {$x1 + 1.7 + $margin}] [above $y 6 0] {VSS swing VSS sink VSS swing VSS} [repeat {{sink t}} 6] \
    {VSS sink swing} {sink} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
set gap 2.0
lassign [row out_logic_n n 1 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 1 3] {sink VSS | VSS swing | VSS swing_b | DOUT VSS | VSS DOUT} \
    {{PD t} {PD t} {swing t} {swing_b t} {CLR t}} {below VSS sink/swing_b/DOUT swing} {PD swing swing_b CLR} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
set gap 1.0
set cmp_nfet_right [expr {max($ctail_right, $x1) + 0.6}]
set cmp_nfet_top [expr {$shelf + 0.6}]
ring cmp_nfet p VSS $cx0 $cbase $cmp_nfet_right $cmp_nfet_top
tapline cmp_nfet_tap p VSS $cx0 $cmp_nfet_right $cmp_tap

# output stage pmos in one well above, right of the second-stage loads
set ox0 [expr {$cx0 + 17.0}]
set pbase_out [expr {$cmp_nfet_top + 1.5}]
set y [expr {$pbase_out + 0.6}]
set gap 2.0
lassign [row out_mirror_p plvt 4 0.5 [expr {$ox0 + 1.2 + $margin}] [above $y 4 0] {swing VDD swing | diode_p VDD diode_p | swing VDD swing} \
    [repeat {{diode_p t}} 6] {VDD swing diode_p} {diode_p} {}] xl yb x1 top
set shelf $top
lassign [row out_mirror_n plvt 4 0.5 [expr {$x1 + 1.7 + $margin}] [above $y 4 0] {diode_n VDD sink VDD diode_n} \
    [repeat {{diode_n t}} 4] {VDD diode_n sink} {diode_n} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
lassign [row out_inverter phvt 2 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 2 0] {VDD swing_b} {{swing t}} {VDD swing_b} {swing} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
lassign [row out_nor phvt 4 0.15 [expr {$x1 + 1.7 + $margin}] [above $y 4 0] {VDD nor_mid | nor_mid DOUT} {{CLR t} {swing_b t}} \
    {VDD/DOUT nor_mid} {CLR swing_b} {}] xl yb x1 top
set shelf [expr {max($shelf, $top)}]
set gap 1.0
ring out_pmos n VDD $ox0 $pbase_out [expr {$x1 + 0.6}] [expr {$shelf + 0.6}]

# second-stage loads above the second pair
set ry [expr {$pbase_out + 10.0}]
set rx [expr {$cx0 + 1.8}]
foreach name {load2_dummy1 load2_n load2_p load2_dummy2} bottom {VDD mid_n mid_p VDD} {
    resistor $name 1.41 14.5 $rx $ry VDD $bottom
    set rx [expr {$rx + 3.6}]
}

# first-stage loads under the first pair, kickback capacitors under the tails
set ry -9.0
set rx [expr {$cx0 + 3.0}]
foreach name {load1_dummy1 load1_n load1_p load1_dummy2} top {VDD pre_n pre_p VDD} {
    resistor $name 1.41 8 $rx $ry $top VDD
    set rx [expr {$rx + 3.6}]
}
capacitor mim_kick_n 5.5 [expr {$rx + 8.0}] -7.0 THR pre_n
capacitor mim_kick_p 5.5 [expr {$rx + 22.0}] -7.0 IN pre_p

# wiring, one trunk or drop a line
# The tiamp's coordinates were picked once by a throwaway search over the track list for free metal3
# and metal4 paths, and the comparator's by hand. Either way the lines are edited here directly, and
# the spacing check stops the build on a clash. A trunk must come before the drops that land on it.
drop kick_n 30.180 76.000 71.825
drop kick_n 39.460 110.950 76.000
trunk kick_n 61.500 45.150 75.450
drop kick_n 75.150 50.900 61.500
drop kick_n 45.450 71.825 61.500
drop VSS 60.500 1.550 0.000
drop VSS 77.005 -2.150 0.000
drop VSS 86.905 -2.150 0.000
drop VSS 60.500 13.100 1.550
drop VSS 60.500 24.300 13.100
drop VSS 60.500 25.850 24.300
drop VSS 60.500 37.400 25.850
drop VSS 60.500 48.600 37.400
drop VSS 52.200 50.100 48.600
drop VSS 76.850 51.500 50.100
drop VSS 30.930 51.650 50.100
drop VSS 53.600 55.290 50.100
drop VSS 53.600 63.450 55.290
drop VSS 68.270 65.000 63.450
drop VSS 30.330 65.000 63.450
drop VSS 97.160 65.550 63.450
drop VSS 97.160 82.500 65.550
drop VSS 77.005 -25.850 -2.150
drop VSS 86.905 -25.850 -2.150
trunk VSS 0.000 120.150 123.150
drop VSS 122.850 0.000 0.000
drop VSS 120.450 0.000 0.000
drop VDD 64.460 105.700 104.300
drop VDD 38.710 105.850 104.300
drop VDD 46.020 105.850 104.300
drop VDD 52.500 105.850 104.300
drop VDD 58.980 105.850 104.300
drop VDD 38.710 115.050 105.850
drop VDD 40.250 95.100 104.300
drop VDD 38.500 85.550 95.100
drop VDD 38.500 84.000 85.550
drop VDD 86.710 85.550 84.000
drop VDD 100.260 85.550 84.000
drop VDD 76.000 -29.000 84.000
trunk VDD 71.000 104.850 123.150
drop VDD 105.150 84.000 71.000
drop tail_g 59.750 11.950 3.370
drop tail_g 59.750 14.920 11.950
drop tail_g 59.750 23.500 14.920
drop tail_g 59.750 27.670 23.500
drop tail_g 59.750 36.250 27.670
drop tail_g 59.750 39.220 36.250
drop tail_g 59.750 47.800 39.220
drop tail_g 64.160 60.750 47.800
drop tail_g 31.680 62.050 47.800
drop tail_g 29.430 75.400 62.050
drop tail_g 30.930 92.650 75.400
drop tail_g 37.750 102.200 92.650
drop tail_g 99.510 96.650 47.800
drop bias_p 41.000 103.500 93.950
drop bias_p 53.250 108.950 103.500
drop bias_p 46.770 110.250 103.500
drop bias_p 46.020 111.550 110.250
drop bias_p 31.680 69.550 93.950
drop bias_p 63.410 55.290 93.950
trunk bias_p 95.000 77.050 79.500
drop bias_p 79.200 95.950 95.000
drop bias_p 77.350 93.950 95.000
drop bias_p 92.660 66.350 95.950
drop THR 37.920 -18.000 60.750
drop THR 39.270 -18.000 60.750
trunk THR 56.000 46.750 70.300
drop THR 70.000 51.650 56.000
drop THR 47.050 60.750 56.000
drop THR 69.050 105.850 56.000
drop THR 58.230 112.950 56.000
trunk THR 50.000 72.200 121.500
drop THR 72.500 51.650 50.000
drop src_a1 80.305 -2.150 5.190
drop src_a1 61.250 16.740 5.190
drop src_a1 61.250 29.490 16.740
drop src_a1 61.250 41.040 29.490
drop src_a1 7.500 53.100 41.040
drop src_a1 7.500 68.700 53.100
drop src_a2 59.000 18.560 7.010
drop src_a2 59.000 31.310 18.560
drop src_a2 59.000 42.860 31.310
drop src_a2 8.250 59.760 42.860
drop src_a2 8.250 75.360 59.760
drop src_a2 79.555 -25.850 7.010
drop src_b1 62.000 20.380 8.830
drop src_b1 62.000 33.130 20.380
drop src_b1 62.000 44.680 33.130
drop src_b1 6.750 57.540 44.680
drop src_b1 6.750 73.140 57.540
drop src_b1 83.605 -25.850 8.830
drop src_b2 58.250 22.200 10.650
drop src_b2 58.250 34.950 22.200
drop src_b2 58.250 46.500 34.950
drop src_b2 82.855 -2.150 10.650
drop src_b2 6.000 64.200 46.500
drop src_b2 6.000 79.800 64.200
drop fold_p 37.000 97.465 87.915
drop fold_p 7.500 70.920 87.915
drop fold_p 9.250 55.320 70.920
trunk fold_p 97.000 77.050 107.850
drop fold_p 107.550 96.750 97.000
drop fold_p 77.350 97.465 97.000
drop fold_p 111.080 85.550 96.750
drop fold_p 111.080 84.000 85.550
drop fold_m 41.750 99.835 90.285
drop fold_m 8.250 77.580 90.285
drop fold_m 5.250 61.980 77.580
trunk fold_m 98.500 77.050 117.200
drop fold_m 116.900 96.750 98.500
drop fold_m 77.350 99.835 98.500
drop fold_m 120.470 85.550 96.750
drop fold_m 120.470 84.000 85.550
trunk stage1 60.500 45.950 49.150
drop stage1 48.850 58.930 60.500
drop stage1 46.250 62.650 60.500
trunk stage1 55.000 57.150 78.350
drop stage1 78.050 50.900 55.000
drop stage1 57.450 58.930 55.000
trunk stage1 24.500 77.750 89.950
drop stage1 89.650 -2.150 24.500
drop stage1 78.050 50.900 24.500
trunk stage1 75.000 77.000 108.650
drop stage1 108.350 94.650 75.000
drop stage1 77.300 55.000 75.000
trunk kick_p 101.500 65.400 96.300
drop kick_p 65.700 105.100 101.500
drop kick_p 96.000 97.950 101.500
drop kick_p 67.000 53.470 101.500
trunk kick_p 107.000 41.600 63.500
drop kick_p 41.900 108.400 107.000
drop kick_p 63.200 105.100 107.000
drop kick_p 40.210 112.250 108.400
trunk casc_p 96.000 113.250 118.000
drop casc_p 117.700 95.950 96.000
drop casc_p 113.550 95.950 96.000
trunk casc_p 96.000 122.600 127.400
drop casc_p 127.100 95.950 96.000
drop casc_p 122.900 95.950 96.000
drop casc_p 129.860 94.650 95.950
trunk casc_p 81.500 102.150 109.450
drop casc_p 102.450 67.150 81.500
drop casc_p 109.150 95.950 81.500
drop FB 10.250 66.800 66.100
drop FB 10.250 81.700 66.800
drop FB 4.500 51.200 66.100
trunk IN -1.000 96.150 157.000
drop IN 96.450 -10.020 -1.000
drop catch_n 28.680 67.275 56.200
trunk catch_n 57.500 45.950 60.200
drop catch_n 59.900 58.930 57.500
drop catch_n 46.250 56.200 57.500
drop mirror 52.850 53.470 71.400
trunk mirror 83.000 88.750 118.000
drop mirror 117.700 94.650 83.000
drop mirror 89.050 71.400 83.000
drop casc_n_low 54.350 62.650 57.110
trunk casc_n_low 18.000 56.350 98.000
drop casc_n_low 97.700 -21.350 18.000
drop casc_n_low 56.650 57.110 18.000
drop casc_n 51.750 107.650 62.050
trunk casc_n 29.500 55.550 98.750
drop casc_n 98.450 -2.650 29.500
drop casc_n 55.850 62.050 29.500
trunk KICK 59.000 67.900 71.100
drop KICK 70.800 56.050 59.000
drop KICK 68.200 62.050 59.000
trunk KICK 106.000 62.100 65.600
drop KICK 65.300 108.400 106.000
drop KICK 62.400 62.050 106.000
trunk rest 81.000 69.950 71.900
drop rest 71.600 54.750 81.000
drop rest 70.250 106.950 81.000
trunk rest 26.500 71.300 94.050
drop rest 93.750 -1.980 26.500
drop rest 71.600 54.750 26.500
trunk IB_TI 72.000 44.350 92.000
drop IB_TI 91.700 67.150 72.000
drop IB_TI 44.650 76.600 72.000
drop IB_TI 93.460 64.250 67.150
drop VPK 11.250 81.100 65.500
drop VBT 3.750 67.400 51.800
drop mirror_s1 55.100 51.650 67.550
drop mirror_s2 50.850 60.750 70.100
trunk kick_s 63.000 43.550 61.000
drop kick_s 60.700 51.650 63.000
drop kick_s 43.850 74.100 63.000
trunk catch_p 76.000 65.900 80.300
drop catch_p 66.200 57.110 76.000
drop catch_p 80.000 94.650 76.000
trunk KICK_B 82.000 67.950 74.650
drop KICK_B 68.250 108.250 82.000
drop KICK_B 74.350 54.200 82.000
trunk zero -1.000 0.200 90.750
drop zero 0.500 -18.000 -1.000
drop zero 90.450 -23.850 -1.000


# tiamp cascode bias, across the comparator
trunk casc_p_top 43.500 124.700 132.400
drop casc_p_top 125.000 -29.000 43.500
drop casc_p_top 132.100 84.000 43.500
drop casc_p_top 129.860 85.550 84.000
drop casc_p_top 129.110 96.750 85.550

# comparator
drop VSS 170.000 0.000 37.900
drop VSS 147.500 26.000 27.550
drop VSS 155.300 26.000 28.000
trunk VDD 61.000 121.700 152.300
trunk VDD -16.000 121.700 137.000
drop VDD 122.000 71.000 -16.000
drop VDD 125.850 40.300 61.000
drop VDD 128.100 58.500 61.000
drop VDD 130.900 58.500 61.000
drop VDD 135.300 40.300 61.000
drop VDD 150.000 39.400 61.000
drop VDD 156.500 39.400 46.750
drop VDD 162.600 39.400 46.750
drop VDD 165.900 39.400 46.750
drop VDD 126.600 -16.000 -3.150
drop VDD 129.300 -16.000 -14.850
drop VDD 132.900 -16.000 -14.850
drop VDD 136.500 -16.000 -3.150
trunk THR 1.500 120.900 142.800
drop THR 121.200 50.000 1.500
drop THR 129.630 1.100 13.500
drop THR 142.500 -7.000 1.500
drop IN 124.000 -1.000 25.200
drop IN 156.500 -7.000 -1.000
trunk tail1 3.000 134.250 137.550
drop tail1 134.550 2.400 3.000
drop tail1 137.250 3.825 3.000
drop tail1 130.380 14.800 2.400
drop tail1 149.000 16.635 3.825
trunk tail2 21.000 125.900 138.000
drop tail2 147.500 19.665 6.100
drop tail2 137.700 19.665 21.000
drop tail2 126.200 21.000 28.700
drop tail3 146.750 8.375 22.700
drop tail3 138.800 22.700 28.700
drop IB_CMP 150.750 10.650 24.000
trunk pre_n -2.000 128.500 154.100
drop pre_n 128.800 -3.150 27.400
drop pre_n 153.800 -7.000 -2.000
trunk pre_p -3.000 132.000 168.100
drop pre_p 132.300 -3.150 37.100
drop pre_p 167.800 -7.000 -3.000
trunk mid_n 30.000 127.200 139.900
drop mid_n 127.500 30.000 40.300
drop mid_n 139.600 27.400 30.000
trunk mid_p 36.500 131.200 138.500
drop mid_p 131.500 35.800 40.300
drop mid_p 138.200 36.500 37.100
drop diode_p 140.700 32.250 45.350
trunk diode_n 39.800 141.700 153.600
drop diode_n 142.000 35.800 39.800
drop diode_n 153.300 39.800 45.350
trunk swing 35.000 148.200 159.300
trunk swing 44.200 148.200 160.800
drop swing 148.500 32.650 44.200
drop swing 159.000 26.800 35.000
drop swing 160.500 43.350 44.200
trunk sink 36.000 146.700 156.700
drop sink 147.000 30.100 36.000
drop sink 156.400 27.400 36.000
drop sink 154.700 36.000 44.050
trunk swing_b 38.000 161.400 167.300
drop swing_b 161.700 27.400 42.050
drop swing_b 167.000 38.000 45.950
trunk DOUT 37.000 166.500 168.900
drop DOUT 166.800 27.400 37.000
drop DOUT 168.600 37.000 40.950
drop CLR 164.900 32.500 45.350
trunk PD 49.000 78.550 157.900
drop PD 78.850 49.000 54.800
drop PD 157.600 30.700 49.000
# CLR_B reaches no device since the stages run through a clear, so only its port label has metal
wire metal2 CLR_B 169.500 29.800 171.500 30.200

# tiamp output load bias
trunk own_p 73.800 105.700 153.800
drop own_p 106.000 67.150 73.800
drop own_p 153.500 73.800 112.000
drop VDD 152.000 100.000 61.000
trunk load_g 117.000 60.200 130.600
drop load_g 60.500 114.250 117.000
drop load_g 117.600 112.000 117.000
drop load_g 130.300 100.000 117.000

# ports
pin VDD metal2 52.840 84.000
pin VSS metal2 60.490 0.000
pin IB_TI metal2 30.200 76.600
pin IB_CMP metal2 148.965 10.650
pin PD metal2 76.840 54.800
pin KICK metal2 64.060 62.050
pin KICK_B metal2 76.840 54.200
pin CLR metal2 156.000 32.500
pin CLR_B metal2 170.500 30.000
pin IN metal2 95.100 -10.020
pin VPK metal2 7.540 65.500
pin VBT metal2 7.540 51.800
pin FB metal2 7.540 66.100
pin THR metal2 30.990 60.750
pin DOUT metal2 164.000 27.400

# flat copy for the gds, so that shared diffusion between fingers is one shape
load core_draft
flatten core
load core
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
