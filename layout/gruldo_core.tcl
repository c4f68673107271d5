# Gruldo core layout

# Device sizes (W, L in um), one finger each; a device of several fingers is drawn as
# repeated fingers that LVS merges
array set size {
    unit {4 4}          pair {10 1.5}      tap_dummy {2.5 1.5}  mirror_up {15 4}
    mirror_low {5 10}   cascode {10 1}     sink {2 1}           bias_n {5 1}
    start_n {4 1}       small_n {0.42 1}   por_n {2 0.15}       replica {4 1}
    pull {0.42 10}      delay {1 12}       por_p1 {1 1}         por_p3 {0.42 0.5}
    sw_n {0.42 0.15}    sw_p {0.84 0.15}   tg_n {1 0.15}        tg_p {2 0.15}
    leak {2 0.15}       res {0.69 11.75}   cc {18.5 18.5}       delay_cap {15 15.5}
    clamp {0.42 0.5}    pulse_n {4 0.15}   pulse_cap {7 7}
}

# Bus pitch, bus height and margin in a band, and the riser pitch at the west edge (um)
set pitch 0.7
set bus_h 0.34
set margin 0.7
set riser_pitch 0.8

drc off
cellname create gruldo_core
load gruldo_core
set generated [dict create]
set pins {}
set bars {}
set drops {}
set vias {}

# Nets whose 0.2 mA offset-mode current needs two via cuts at every via
set wide {vout}

# Sizes as real numbers
proc sizes {key} {
    global size
    return [lmap value $size($key) {expr {double($value)}}]
}

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Queue a via, tall or wide; vias are painted last, because metal painted over a contact cuts it
proc via {layer x y {dx 0.13} {dy 0.17}} {
    global vias
    lappend vias [list $layer [expr {[grid $x] - $dx}] [expr {[grid $y] - $dy}] [expr {[grid $x] + $dx}] [expr {[grid $y] + $dy}]]
}

# Place a kit device with its origin at x, y
proc place {name device params x y} {
    global generated
    set key [list $device $params]
    if {![dict exists $generated $key]} {
        set before [cellname list children gruldo_core]
        box 0 0 0 0
        magic::gencell sky130::$device gen_$name {*}[dict merge [sky130::${device}_defaults] $params]
        foreach cell [cellname list children gruldo_core] {
            if {[lsearch $before $cell] < 0} { dict set generated $key $cell }
        }
        delete
    }
    select clear
    getcell [dict get $generated $key] child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# MOS geometry from the kit generator, relative to the device centre
# The offsets were read from the generator's output for this kit; DRC and LVS fail if it changes.
# Two fingers share the drain stripe at the centre, with a gate pad over each finger.
proc mos_geometry {kind w l fingers} {
    set pad [expr {$kind eq "n" ? 0.275 : 0.32}]
    set ring [expr {$kind eq "n" ? 0.70 : 0.745}]
    set outer [expr {$fingers == 2 ? $l + 0.29 : $l / 2 + 0.145}]
    return [dict create \
        stripe $outer \
        finger [expr {$fingers == 2 ? $l / 2 + 0.145 : 0}] \
        pad [expr {$w / 2 + $pad}] \
        ring_x [expr {$outer + 0.655}] \
        ring_in [expr {$w / 2 + $ring}] \
        ring_out [expr {$w / 2 + $ring + 0.17}]]
}

# Record a terminal that drops to a band: the band above its row (up) or below (down)
proc pin {net row x y side} {
    global pins
    lappend pins [list $net [expr {$side eq "up" ? $row : $row - 1}] $x $y $side]
}

# One via, with two cuts one above the other on the nets in wide
proc net_via {net x y} {
    global wide
    if {[lsearch $wide $net] < 0} {
        via via1 $x $y
    } else {
        via via1 $x $y 0.13 0.32
    }
}

# Place one MOS row from x0, with its body ties and jumpers; returns {top right}
# Each entry is {name kind size left gate right ?flag?}; kind n, nlvt, p or lvt.
# Source and drain terminals drop to the band on side sd, gates to the other, or with them
# (flag along). Flag double draws two fingers with left on both outer stripes and right at the centre.
# A terminal on the body net is tied to the ring in local interconnect, and facing terminals of
# neighbours on one net are joined in metal 1.
proc mos_row {row x0 base body sd entries draw} {
    global bars wide
    set device(n) sky130_fd_pr__nfet_01v8
    set device(nlvt) sky130_fd_pr__nfet_01v8_lvt
    set device(p) sky130_fd_pr__pfet_01v8
    set device(lvt) sky130_fd_pr__pfet_01v8_lvt
    set x $x0
    set top $base
    set previous {}
    set last_w 0
    set first 1
    foreach entry $entries {
        lassign $entry name kind key left gate right flag
        lassign [sizes $key] w l
        set fingers [expr {$flag eq "double" ? 2 : 1}]
        set geo [mos_geometry [expr {$kind in {n nlvt} ? "n" : "p"}] $w $l $fingers]
        set half [dict get $geo ring_x]
        # Neighbours of one width share a ring side, others keep apart
        if {$first} {
            set x [expr {$x + $half}]
        } elseif {$w == $last_w} {
            set x [expr {$x + $half - 0.17}]
        } else {
            set x [expr {$x + $half + 0.4}]
            set previous {}
        }
        set first 0
        set last_w $w
        set y [expr {$base + [dict get $geo ring_out]}]
        set diff_bottom [expr {$y - $w / 2}]
        set top [expr {max($top, $y + [dict get $geo ring_out])}]
        set stripe [dict get $geo stripe]
        if {!$draw} {
            set x [expr {$x + $half}]
            continue
        }
        place $name $device($kind) [list w $w l $l nf $fingers viagb 100] $x $y

        # Grow short gates' contact pads outwards to the minimum metal 1 area
        if {$l < 0.3} {
            set pad [dict get $geo pad]
            foreach side {-1 1} {
                rect metal1 [expr {$x - 0.145}] [expr {$y + $side * ($pad - 0.115)}] [expr {$x + 0.145}] [expr {$y + $side * ($pad + 0.185)}]
            }
        }

        # Source and drain stripes
        set outer_right [expr {$fingers == 2 ? $left : $right}]
        set stripes [list $left -1 $outer_right 1]
        if {$fingers == 2} { lappend stripes $right 0 }
        foreach {net side} $stripes {
            set xs [expr {$x + $side * $stripe}]
            if {$net eq $body && $side != 0} {
                set x_ring [expr {$x + $side * ($half - 0.085)}]
                rect locali $xs [expr {$y - min(0.3, $w / 2 - 0.05)}] $x_ring [expr {$y + min(0.3, $w / 2 - 0.05)}]
                continue
            }
            if {$side < 0 && $previous ne "" && [lindex $previous 0] eq $net} {
                rect metal1 [lindex $previous 1] [expr {$diff_bottom + 0.095}] $xs [expr {$diff_bottom + 0.325}]
                continue
            }
            set inset [expr {[lsearch $wide $net] < 0 ? 0.17 : 0.32}]
            set yv [expr {$sd eq "down" ? $diff_bottom + $inset : $diff_bottom + $w - $inset}]
            net_via $net $xs $yv
            pin $net $row $xs $yv $sd
        }
        set previous [list $outer_right [expr {$x + $stripe}]]
        if {$outer_right eq $body} { set previous {} }

        # Gate to the band away from the stripes, or to the ring when it is the body
        set gate_side [expr {$sd eq "down" ? 1 : -1}]
        if {$flag eq "along"} { set gate_side [expr {-$gate_side}] }
        set yp [expr {$y + $gate_side * [dict get $geo pad]}]
        if {$gate eq $body} {
            rect locali [expr {$x - 0.085}] $yp [expr {$x + 0.085}] [expr {$y + $gate_side * ([dict get $geo ring_in] + 0.085)}]
        } else {
            via via1 $x $yp 0.17 0.13
            if {$fingers == 2} {
                set reach [dict get $geo finger]
                rect metal1 [expr {$x - $reach}] [expr {$yp - 0.115}] [expr {$x + $reach}] [expr {$yp + 0.115}]
            }
            pin $gate $row $x $yp [expr {$gate_side > 0 ? "up" : "down"}]
        }
        set x [expr {$x + $half}]
    }

    # Body bar along the ring bottoms, wells joined over the row
    if {$draw} {
        rect metal1 $x0 [expr {$base - 0.03}] $x [expr {$base + 0.2}]
        if {[lindex [lindex $entries 0] 1] ni {n nlvt}} {
            rect nwell [expr {$x0 - 0.18}] [expr {$base - 0.18}] [expr {$x + 0.18}] [expr {$top + 0.18}]
        }
        lappend bars [list $body $row [expr {$base + 0.085}] $x0 $x]
    }
    return [list $top $x]
}

# Place the resistor array, chained by head jumpers; returns {top right}
# Each entry is {name bottom top}; a dummy has both ends on the body. Terminals drop upwards,
# over the body where they start at the bottom head.
proc res_row {row x0 base body entries} {
    global bars
    lassign [sizes res] w l
    set half 0.995
    set ring_out [expr {$l / 2 + 2.73}]
    set head [expr {$l / 2 + 0.9975}]
    set y [expr {$base + $ring_out}]
    set x $x0
    set first 1
    set previous {}
    foreach entry $entries {
        lassign $entry name bottom top
        set x [expr {$x + $half - ($first ? 0 : 0.17)}]
        set first 0
        place $name sky130_fd_pr__res_high_po_0p69 [list w $w l $l viagb 100] $x $y
        foreach {net side} [list $bottom -1 $top 1] {
            set yh [expr {$y + $side * $head}]
            if {$net eq $body} {
                set yr [expr {$y + $side * ($ring_out - 0.085)}]
                rect locali [expr {$x - 0.2}] $yh [expr {$x + 0.2}] $yr
            } elseif {[dict exists $previous $side] && [dict get $previous $side] eq $net} {
                rect metal1 [expr {$x - 1.7}] [expr {$yh - 0.25}] $x [expr {$yh + 0.25}]
            } else {
                via via1 $x $yh
                pin $net $row $x $yh up
            }
        }
        set previous [dict create -1 $bottom 1 $top]
        set x [expr {$x + $half}]
    }
    rect metal1 $x0 [expr {$base - 0.03}] $x [expr {$base + 0.2}]
    lappend bars [list $body $row [expr {$base + 0.085}] $x0 $x]
    return [list [expr {$base + 2 * $ring_out}] $x]
}

# Place MIM capacitors from x0, plates strapped down to metal 2 under the row; returns {top right}
# Each entry is {name size top_plate bottom_plate}.
proc cap_row {row x0 base entries} {
    set x $x0
    set top $base
    foreach entry $entries {
        lassign $entry name key top_net bottom_net
        lassign [sizes $key] w l
        set half [expr {$w / 2 + 0.93}]
        set x [expr {$x + $half}]
        set y [expr {$base + 3.5 + $l / 2 + 0.2}]
        set top [expr {max($top, $y + $l / 2 + 0.2)}]
        set x_top [expr {$x - 0.73}]
        set x_bottom [expr {$x + $w / 2 - 2.0}]
        set y_via [expr {$base + 0.3}]
        place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $y

        # Top plate: metal 4 down past the bottom plate, then to metal 2
        rect metal4 [expr {$x_top - 1.0}] [expr {$base + 0.75}] [expr {$x_top + 1.0}] $y
        via via3 $x_top [expr {$base + 1.0}] 0.25 0.25
        rect metal3 [expr {$x_top - 0.25}] [expr {$y_via - 0.25}] [expr {$x_top + 0.25}] [expr {$base + 1.25}]
        via via2 $x_top $y_via 0.25 0.25

        # Bottom plate: metal 3 down to metal 2
        rect metal3 [expr {$x_bottom - 0.5}] [expr {$y_via - 0.25}] [expr {$x_bottom + 0.5}] [expr {$base + 4.0}]
        via via2 $x_bottom $y_via 0.25 0.25
        pin $top_net $row $x_top $y_via down
        pin $bottom_net $row $x_bottom $y_via down
        set x [expr {$x + $half + 2.0}]
    }
    return [list $top $x]
}

# Height of track t in the band above row
proc track {band t} {
    global tops margin bus_h pitch
    return [expr {[lindex $tops $band] + $margin + $bus_h / 2 + $t * $pitch}]
}

# A metal 1 bus of net at track t of a band, with each terminal of the net that faces the band
# dropped to it in metal 2; the bus reaches out to each x in reach. Returns the bus height.
proc strap {net band t {reach {}}} {
    global pins drops bus_h bus_y
    set y [track $band $t]
    set xs {}
    foreach p $pins {
        lassign $p name b x yp side
        if {$name ne $net || $b != $band} { continue }
        rect metal2 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] $y
        lappend drops [list $net $band $x $y $side]
        lappend xs $x
    }
    if {$xs eq {}} { error "$net has no terminal in band $band" }
    set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.5, [tcl::mathfunc::min {*}[concat $reach 1e9]])}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, [tcl::mathfunc::max {*}[concat $reach -1e9]])}]
    rect metal1 $left [expr {$y - $bus_h / 2}] $right [expr {$y + $bus_h / 2}]

    # One via for each drop, or one across drops too close to keep apart
    set xs [lsort -real $xs]
    set start [lindex $xs 0]
    set end $start
    foreach x [concat [lrange $xs 1 end] 1e9] {
        if {$x - $end < 0.6} {
            set end $x
            continue
        }
        rect metal2 [expr {$start - 0.13}] [expr {$y - 0.17}] [expr {$end + 0.13}] [expr {$y + 0.17}]
        if {$start == $end} {
            net_via $net $start $y
        } else {
            via via1 [expr {($start + $end) / 2}] $y [expr {($end - $start) / 2 + 0.13}]
        }
        set start $x
        set end $x
    }
    dict set bus_y $net $band $y
    return $y
}

# A bus of net with no terminal, from x1 to x2 at track t of a band
proc shield {net band t x1 x2} {
    global bus_h bus_y
    set y [track $band $t]
    rect metal1 $x1 [expr {$y - $bus_h / 2}] $x2 [expr {$y + $bus_h / 2}]
    dict set bus_y $net $band $y
    return $y
}

# A metal 2 riser of net at x, through its buses in the listed bands and its body bars in the
# listed rows, and on to the cell's south or north edge where asked
proc riser {net x bands {rows {}} {edges {}}} {
    global bus_y bars south north
    set ys {}
    foreach band $bands { lappend ys [dict get $bus_y $net $band] }
    foreach bar $bars {
        lassign $bar name row y
        if {$name eq $net && [lsearch $rows $row] >= 0} { lappend ys $y }
    }
    foreach y $ys { net_via $net $x $y }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    if {[lsearch $edges south] >= 0} { set low $south }
    if {[lsearch $edges north] >= 0} { set high $north }
    rect metal2 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
}

# Body bars of net in the listed rows, drawn on from x1 to x2
proc bar_reach {net rows x1 x2} {
    global bars
    foreach bar $bars {
        lassign $bar name row y
        if {$name eq $net && [lsearch $rows $row] >= 0} {
            rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        }
    }
}

# A port label on metal at x, y
proc port {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# Rows, bottom to top, and the number of tracks in the band above each
set tops {}
set ends {}
set base 0
set bands {6 9 16 8 11 7 3 1 7 6}
proc next_base {row} {
    global tops bands margin pitch
    return [expr {[lindex $tops $row] + max(2.4, 2 * $margin + [lindex $bands $row] * $pitch)}]
}
proc add_row {result} {
    global tops ends
    lappend tops [lindex $result 0]
    lappend ends [lindex $result 1]
}

# Riser positions at the west edge, outermost first, and the rows' left edge
set west {g1 {} fb por_n vbp nres pordly atest offset_en loop_en leak_en vout leak_n vbpc vgn por_b
          replica_source offset_n loop_n normal normal_n g1_dummy vss vin}
set i 0
foreach net $west {
    if {$net ne ""} { set x_west($net) [expr {1.0 + $i * $riser_pitch}] }
    incr i
}
set x0 [expr {$x_west(vin) + 1.5}]

puts "gruldo_core: placing devices"

# Row 0: the beta multiplier's resistors, one device per segment, a dummy at each end
# Each chain turns at alternate heads. R1 starts at a top head, so that nres, after an even
# count, ends at a top head too.
set entries [list {rdummy_left vss vss}]
for {set i 0} {$i < 12} {incr i} {
    set a [expr {$i == 0 ? "vss" : "core_mid_[expr {$i - 1}]"}]
    set b [expr {$i == 11 ? "nres" : "core_mid_$i"}]
    lappend entries [expr {$i % 2 ? [list r1_$i $a $b] : [list r1_$i $b $a]}]
}
for {set i 0} {$i < 49} {incr i} {
    set a [expr {$i == 0 ? "replica_source" : "drop_mid_[expr {$i - 1}]"}]
    set b [expr {$i == 48 ? "vin" : "drop_mid_$i"}]
    lappend entries [expr {$i % 2 ? [list r2_$i $a $b] : [list r2_$i $b $a]}]
}
lappend entries {rdummy_right vss vss}
add_row [res_row 0 $x0 $base vss $entries]

# Row 1: start-up and power-on reset nfets, then the beta multiplier's with end dummies, then the
# power-up pulse's
set entries {{ms1 n small_n vss start vbp along} {ms3 n start_n start vgn vss} {mi2 n small_n vss pordly por_b}
             {mi4 n por_n vss por_b por_n} {mn3 n bias_n vss vgn vbpc} {mn_dummy_left n bias_n vss vss vss}}
for {set i 0} {$i < 8} {incr i} {
    if {$i == 4} { lappend entries {mn1 n bias_n vgn vgn vss} }
    lappend entries [expr {$i % 2 ? [list mn2_$i n bias_n vbp vgn nres] : [list mn2_$i n bias_n nres vgn vbp]}]
}
lappend entries {mn_dummy_right n bias_n vss vss vss}
# The power-up pulse's nfets at the east end: the por_n pull-down, then the clamp and the bleed
# sharing their pup stripe
lappend entries {mpr nlvt pulse_n vss pup por_n} {mdr n small_n vss pup pordly}
lappend entries {mb n small_n vss vgn pup} {mr n clamp pup vss vss}
add_row [mos_row 1 $x0 [next_base 0] vss up $entries 1]

# Row 2: start-up pull chain at the left, over the start-up nfets, then the cascode bias,
# the power-on delay and its inverters
set entries {}
for {set i 0} {$i < 8} {incr i} {
    set a [expr {$i == 0 ? "start" : "pull_mid_[expr {$i - 1}]"}]
    set b [expr {$i == 7 ? "vin" : "pull_mid_$i"}]
    lappend entries [list ms2_$i p pull $a vgn $b]
}
lappend entries {mc1 p replica replica_source vbpc vbpc} {md1_1 p delay vin vbp delay_mid_0}
lappend entries {md1_0 p delay delay_mid_0 vbp pordly} {mi1 p por_p1 vin pordly por_b} {mi3 p por_p3 vin por_b por_n}
add_row [mos_row 2 $x0 [next_base 1] vin down $entries 1]

# Row 3: test switches, nfets
set entries {
    {mnoi n sw_n vss offset_en offset_n} {mnli n sw_n vss loop_en loop_n} {mnki n sw_n vss leak_en leak_n}
    {mnn1 n sw_n vss offset_en normal} {mnn2 n sw_n normal loop_en vss} {mnni n sw_n vss normal normal_n}
    {mnfb n tg_n fb normal g1} {mnofs n tg_n vout offset_en g1} {mnato n tg_n vout offset_en atest}
    {msink n sink vss offset_en vout}
    {mnatg n tg_n atest loop_en g1} {mndfb n tg_n fb loop_en g1_dummy} {mndofs n tg_n vin vss g1_dummy}
    {mndatg n tg_n g1_dummy vss vin}
}
add_row [mos_row 3 $x0 [next_base 2] vss down $entries 1]

# Row 4: test switches, pfets, and the tap dummy drawn like the input device
set entries {
    {mpoi p sw_p vin offset_en offset_n} {mpli p sw_p vin loop_en loop_n} {mpki p sw_p vin leak_en leak_n}
    {mpn1 p sw_p vin offset_en nor_mid} {mpn2 p sw_p nor_mid loop_en normal} {mpni p sw_p vin normal normal_n}
    {mpfb p tg_p g1 normal_n fb} {mpofs p tg_p g1 offset_n vout} {mpato p tg_p atest offset_n vout}
    {mpatg p tg_p g1 loop_n atest} {mpdfb p tg_p g1_dummy loop_n fb} {mpdofs p tg_p g1_dummy vin vin}
    {mpdatg p tg_p vin vin g1_dummy}
    {mdum_0 lvt tap_dummy vin g1_dummy vin} {mdum_1 lvt tap_dummy vin g1_dummy vin}
    {mdum_2 lvt tap_dummy vin g1_dummy vin} {mdum_3 lvt tap_dummy vin g1_dummy vin}
}
add_row [mos_row 4 $x0 [next_base 3] vin up $entries 1]

# The amplifier's rows share one centre line, that of the fold sources' common centroid
set fold_left {{mc_0 p cascode c1 vbpc d1} {mc_1 p cascode d1 vbpc c1} {mc_2 p cascode c1 vbpc d1}
               {mc_3 p cascode d1 vbpc c1} {mf_dummy_left p unit vin vin vin}}
set fold {}
foreach unit {a b b a a b b a a b b a a b b a a b b a} {
    lappend fold [list mf[expr {$unit eq "a" ? 1 : 2}]_[llength $fold] p unit vin vbp [expr {$unit eq "a" ? "c1" : "gate"}]]
}
set x_fold [expr {$x0 + 1.0}]
set centre [expr {([lindex [mos_row 9 $x_fold 0 vin down [concat $fold_left $fold] 0] 1] \
    + [lindex [mos_row 9 $x_fold 0 vin down $fold_left 0] 1]) / 2}]
proc centred {entries} {
    global centre
    return [expr {$centre - [lindex [mos_row 0 0 0 x up $entries 0] 1] / 2}]
}

# Row 5: tail units and the bias mirror units, copies of one unit with their drains to the
# right, the mirror units symmetric about the tail's centre, a dummy at each end
set entries {{mt_dummy_left p unit vin vin vin}}
set t 0
foreach unit {t t t t p1 t t t t t t p2 t t t t} {
    switch $unit {
        t  { lappend entries [list mt_[incr t] p unit vin vbp tail] }
        p1 { lappend entries {mp1 p unit vin vbp vbp} }
        p2 { lappend entries {mp2 p unit vin vbp vgn} }
    }
}
lappend entries {mt_dummy_right p unit vin vin vin}
add_row [mos_row 5 [centred $entries] [next_base 4] vin up $entries 1]

# Row 6: input pair over the tail units, ABBA with end dummies, in its own well on the tail
set a {lvt pair tail g1 s1}
set b {lvt pair s2 vref tail}
set entries [list [list m_dummy_left lvt pair tail tail tail]]
set n 0
foreach finger {a b b a a b b a} {
    set spec [set $finger]
    if {$n % 2} { set spec [list [lindex $spec 0] [lindex $spec 1] [lindex $spec 4] [lindex $spec 3] [lindex $spec 2]] }
    lappend entries [list m[expr {$finger eq "a" ? 1 : 2}]_$n {*}$spec]
    incr n
}
lappend entries [list m_dummy_right lvt pair tail tail tail]
set x_pair [centred $entries]
add_row [mos_row 6 $x_pair [next_base 5] tail up $entries 1]

# Row 7: split-length mirror, lower halves, ABBA with end dummies
set entries {
    {ml_dummy_left n mirror_low vss vss vss}
    {ml1_0 n mirror_low vss d1 s1} {ml2_0 n mirror_low s2 d1 vss}
    {ml2_1 n mirror_low vss d1 s2} {ml1_1 n mirror_low s1 d1 vss}
    {ml_dummy_right n mirror_low vss vss vss}
}
set x_ml [centred $entries]
add_row [mos_row 7 $x_ml [next_base 6] vss down $entries 1]

# Row 8: split-length mirror, upper halves, ABBA with end dummies
set entries {
    {mu_dummy_left n mirror_up vss vss vss}
    {mu1_0 n mirror_up s1 d1 d1 double} {mu2_0 n mirror_up s2 d1 gate double}
    {mu2_1 n mirror_up s2 d1 gate double} {mu1_1 n mirror_up s1 d1 d1 double}
    {mu_dummy_right n mirror_up vss vss vss}
}
set x_mu [centred $entries]
add_row [mos_row 8 $x_mu [next_base 7] vss up $entries 1]

# Row 9: the fold sources, one finger each with their drains to the right, ABBA five times with
# a dummy at each end; the cascode at the left, the leakage switch at the right beside the gate exit
add_row [mos_row 9 $x_fold [next_base 8] vin down [concat $fold_left $fold {{mf_dummy_right p unit vin vin vin}
    {mlk p leak gate leak_n vin}}] 1]

# Row 10: Cc
set entries {}
for {set i 0} {$i < 6} {incr i} { lappend entries [list cc_$i cc vout s2] }
add_row [cap_row 10 $x0 [next_base 9] $entries]

# The power-on delay capacitor east of the switches, over the bias pfets' band and far from
# Cc and s2, its plates strapped down into that band
cap_row 3 [expr {$x0 + 52.0}] [track 2 6] {{cd1 delay_cap pordly vss}}

# The power-up pulse's capacitor east of its nfets, low in band 0 and no taller than row 1,
# its plates strapped up into band 0; its pup riser between the two
set x_pup [expr {[lindex $ends 1] + 0.7}]
cap_row 1 [expr {$x_pup + 0.5}] [expr {[lindex $tops 0] + 0.2}] {{cp pulse_cap pup vin}}

# Cell edges: the devices' extent, 3 um more at the east for the supply risers
select top cell
lassign [box values] x1 y1 x2 y2
set south [expr {$y1 * 0.005}]
set north [expr {$y2 * 0.005}]
set east [expr {[tcl::mathfunc::max {*}$ends] + 3.0}]
set x_east(vss) [expr {$east - 2.2}]
set x_east(vin) [expr {$east - 1.4}]
puts "gruldo_core: strapping [llength $pins] terminals"

# Each net's buses, risers and labels
# vss: body bars of the nfet and resistor rows joined at both sides; Cd's bottom plate
bar_reach vss {0 1 3 7 8} $x_west(vss) $x_east(vss)
strap vss 2 5 [list $x_east(vss)]
riser vss $x_west(vss) {} {0 1 3 7 8} {south}
riser vss $x_east(vss) {2} {0 1 3 7 8} {south north}
bar_reach vss {8} $x_east(vss) $east
port vss metal2 $x_east(vss) [expr {$south + 0.2}]
port vss metal2 $x_east(vss) [expr {$north - 0.2}]
port vss metal1 [expr {$east - 0.2}] [lindex [lindex $bars [lsearch -index 1 $bars 8]] 2]

# vin: body bars of the pfet rows joined at both sides; the replica's supply end and the
# switches' vin terminals; shields on each side of gate out to the east edge
bar_reach vin {2 4 5 9} $x_west(vin) $x_east(vin)
strap vin 0 2 [list $x_east(vin)]
strap vin 2 15 [list $x_west(vin)]
riser vin $x_west(vin) {2} {2 4 5 9}
foreach t {3 5} {
    net_via vin $x_east(vin) [shield vin 8 $t [expr {[lindex $ends 9] + 0.5}] $east]
}
riser vin $x_east(vin) {0} {2 4 5 9} {south north}
bar_reach vin {9} $x_east(vin) $east
port vin metal2 $x_east(vin) [expr {$south + 0.2}]
port vin metal2 $x_east(vin) [expr {$north - 0.2}]
port vin metal1 [expr {$east - 0.2}] [dict get $bus_y vin 8]

# Bias
strap nres 0 0 [list $x_west(nres)]
strap nres 1 2 [list $x_west(nres)]
riser nres $x_west(nres) {0 1} {} {north}
port nres metal2 $x_west(nres) [expr {$north - 0.2}]

strap replica_source 0 1 [list $x_west(replica_source)]
strap replica_source 1 7 [list $x_west(replica_source)]
riser replica_source $x_west(replica_source) {0 1}

strap vgn 0 5 [list $x_west(vgn)]
strap vgn 1 1 [list $x_west(vgn)]
strap vgn 2 0 [list $x_west(vgn)]
strap vgn 5 2 [list $x_west(vgn)]
riser vgn $x_west(vgn) {0 1 2 5}

strap por_b 0 3 [list $x_west(por_b)]
strap por_b 1 5 [list $x_west(por_b)]
strap por_b 2 4 [list $x_west(por_b)]
riser por_b $x_west(por_b) {0 1 2}

strap pordly 0 4 [list $x_west(pordly)]
strap pordly 1 8 [list $x_west(pordly)]
strap pordly 2 3 [list $x_west(pordly)]
riser pordly $x_west(pordly) {0 1 2} {} {north}
port pordly metal2 $x_west(pordly) [expr {$north - 0.2}]

strap start 1 3

# pup: the pulse capacitor's top plate and the nfets' gates in band 0, the clamp's drain in band 1
strap pup 0 4 [list $x_pup]
strap pup 1 3 [list $x_pup]
riser pup $x_pup {0 1}

strap por_n 1 6 [list $x_west(por_n)]
riser por_n $x_west(por_n) {1} {} {south}
port por_n metal2 $x_west(por_n) [expr {$south + 0.2}]

strap vbpc 1 4 [list $x_west(vbpc)]
strap vbpc 2 1 [list $x_west(vbpc)]
strap vbpc 9 1 [list $x_west(vbpc)]
riser vbpc $x_west(vbpc) {1 2 9}

strap vbp 1 0 [list $x_west(vbp)]
strap vbp 2 2 [list $x_west(vbp)]
strap vbp 4 10 [list $x_west(vbp)]
strap vbp 5 1 [list $x_west(vbp)]
strap vbp 9 0 [list $x_west(vbp)]
riser vbp $x_west(vbp) {1 2 4 5 9} {} {south}
port vbp metal2 $x_west(vbp) [expr {$south + 0.2}]

# Test switches and their enables, which leave by the north edge
foreach {net tracks} {offset_n {5 5 0} loop_n {6 6 1} normal {8 3 3} normal_n {9 4 4} g1_dummy {14 7 9}} {
    foreach band {2 3 4} t $tracks { strap $net $band $t [list $x_west($net)] }
    riser $net $x_west($net) {2 3 4}
}
foreach {net t} {offset_en 0 loop_en 1 leak_en 2} {
    strap $net 3 $t [list $x_west($net)]
    riser $net $x_west($net) {3} {} {north}
    port $net metal2 $x_west($net) [expr {$north - 0.2}]
}
strap leak_n 2 7 [list $x_west(leak_n)]
strap leak_n 4 2 [list $x_west(leak_n)]
strap leak_n 9 2 [list $x_west(leak_n)]
riser leak_n $x_west(leak_n) {2 4 9}

strap fb 2 10 [list $x_west(fb)]
strap fb 4 6 [list $x_west(fb)]
riser fb $x_west(fb) {2 4} {} {south}
port fb metal2 $x_west(fb) [expr {$south + 0.2}]

strap atest 2 13 [list $x_west(atest)]
strap atest 4 8 [list $x_west(atest)]
riser atest $x_west(atest) {2 4} {} {north}
port atest metal2 $x_west(atest) [expr {$north - 0.2}]

# g1: the switches to the pair's gates, and on to the north edge
strap g1 2 11 [list $x_west(g1)]
strap g1 4 5 [list $x_west(g1)]
strap g1 5 4 [list $x_west(g1)]
riser g1 $x_west(g1) {2 4 5} {} {north}
port g1 metal2 $x_west(g1) [expr {$north - 0.2}]

# vref: the pair's other gates, out to the west edge
set y [strap vref 5 6 {0}]
port vref metal1 0.2 $y

# vout: the offset-mode switches and sink, Cc's top plates, and the east edge
strap vout 2 12 [list $x_west(vout)]
strap vout 4 7 [list $x_west(vout)]
set y [strap vout 9 5 [list $x_west(vout) $east]]
riser vout $x_west(vout) {2 4 9}
port vout metal1 [expr {$east - 0.2}] $y

# tail: the tail units' drains to the pair's well and sources, its ring bar over them
set y [strap tail 5 0]
foreach x [list [expr {$x_pair + 1.55}] [expr {[lindex $ends 6] - 1.55}]] {
    set bar [lindex [lindex $bars [lsearch -index 1 $bars 6]] 2]
    rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $bar
    via via1 $x $y
    via via1 $x $bar
    lappend drops [list tail 5 $x $y down]
}

# The split nodes and the mirror's gates, each with its riser beside the mirror rows: s1 at the
# left, s2 at the right and on up to Cc's bottom plates, d1 at the left of the upper halves
set x_s1 [expr {min($x_ml, $x_mu) - 1.0}]
set x_d1 [expr {$x_mu - 2.2}]
strap s1 6 0 [list $x_s1]
strap s1 8 0 [list $x_s1]
riser s1 $x_s1 {6 8}
strap d1 7 0 [list $x_d1]
strap d1 8 1 [list $x_d1]
riser d1 $x_d1 {7 8}
# s2 rises over a fold source, beside its gate terminal and clear of its stripes
set x_s2 [expr {max([lindex $ends 7], [lindex $ends 8]) + 1.0}]
foreach p [lsort -real -index 2 $pins] {
    lassign $p net band x
    if {$net eq "vbp" && $band == 9 && $x + 1.07 >= $x_s2} { set x_s2 [expr {$x + 1.07}]; break }
}
strap s2 6 2 [list $x_s2]
strap s2 8 2 [list $x_s2]
strap s2 9 4 [list $x_s2]
riser s2 $x_s2 {6 8 9}

# The fold's nodes and the amplifier output, gate, out to the east edge between vin shields
strap c1 8 6
set y [strap gate 8 4 [list $east]]
port gate metal1 [expr {$east - 0.2}] $y

# Check that drops from both sides of a band do not meet
foreach p $drops {
    lassign $p net band x y side
    if {$side ne "up"} { continue }
    foreach q $drops {
        lassign $q net2 band2 x2 y2 side2
        if {$band2 != $band || $side2 ne "down" || $net2 eq $net || abs($x2 - $x) >= 0.42} { continue }
        if {$y + 0.5 > $y2} { error "drops of $net and $net2 meet in band $band near x = $x" }
    }
}

# Vias over the finished metal
foreach v $vias { rect {*}$v }

# Save the cells and the GDS
select top cell
puts "gruldo_core: done, [format %.1f $east] by [format %.1f $north] um"
writeall force
gds write gruldo_core.gds
quit -noprompt
