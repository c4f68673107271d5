# Gruldo core layout

# Device sizes (W, L in um), one finger each; a device of several fingers is drawn as
# repeated fingers that LVS merges
array set size {
    unit       {4 4}
    pair       {10 1.5}
    tap_dummy  {2.5 1.5}
    mirror_up  {15 4}
    sink       {2 1}
    mirror_low {5 10}
    cascode    {10 1}
    bias_n     {5 1}
    start_n    {4 1}
    small_n    {0.42 1}
    por_n      {2 0.15}
    replica    {4 1}
    pull       {0.42 10}
    delay      {1 12}
    por_p1     {1 1}
    por_p3     {0.42 0.5}
    sw_n       {0.42 0.15}
    sw_p       {0.84 0.15}
    tg_n       {1 0.15}
    tg_p       {2 0.15}
    leak       {2 0.15}
    res        {0.69 11.75}
    cc         {18.5 18.5}
    delay_cap  {15 15.5}
}

# Unit counts
set tail_units 14
set fold_units 10
set bias_ratio 8
set pull_units 8
set cc_units 6
set r1_segments 12
set r2_segments 49

# Rules and pitches (um)
set bus_pitch 0.7
set bus_height 0.34
set trunk_pitch 0.8
set band_min 2.4
set band_margin 0.7
set quiet_gap 2.0

# Output and generator state, in the working folder
drc off
cellname create gruldo_core
load gruldo_core
set generated [dict create]
set points {}
set bars {}
set quiet {gate}
set labelled {vin vss vref vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly}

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
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Queue a via, tall or wide
# Vias are painted last, because metal painted over a contact cuts it.
set vias {}
proc via {layer x y {dx 0.13} {dy 0.17}} {
    global vias
    set x [grid $x]
    set y [grid $y]
    lappend vias [list $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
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

# Record a strap end for a net
proc point {net band x y side} {
    global points
    lappend points [list $net $band $x $y $side]
}

# Place one MOS row, its body ties and jumpers
# Each entry is {name kind size left gate right ?flag?}; kind n, p or lvt.
# Source and drain straps run to the band on side sd, gates to the other, or
# along with them (flag along) for a long device that has room between its straps.
# Flag double draws two fingers with left on both outer stripes and right at the centre.
proc mos_row {row x0 base body sd entries draw} {
    global bars
    set device(n) sky130_fd_pr__nfet_01v8
    set device(p) sky130_fd_pr__pfet_01v8
    set device(lvt) sky130_fd_pr__pfet_01v8_lvt
    set x $x0
    set top $base
    set previous {}
    set last_w 0
    set gate_band [expr {$sd eq "down" ? $row : $row - 1}]
    set sd_band [expr {$sd eq "down" ? $row - 1 : $row}]
    set first 1
    foreach entry $entries {
        lassign $entry name kind key left gate right flag
        lassign [sizes $key] w l
        set fingers [expr {$flag eq "double" ? 2 : 1}]
        set geo [mos_geometry [expr {$kind eq "n" ? "n" : "p"}] $w $l $fingers]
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
        if {$draw} {
            place $name $device($kind) [list w $w l $l nf $fingers viagb 100] $x $y

            # Grow short gates' contact pads outwards to the minimum metal 1 area
            if {$l < 0.3} {
                set pad [dict get $geo pad]
                foreach side {-1 1} {
                    set inner [expr {$y + $side * ($pad - 0.115)}]
                    set outer [expr {$y + $side * ($pad + 0.185)}]
                    rect metal1 [expr {$x - 0.145}] [expr {min($inner, $outer)}] [expr {$x + 0.145}] [expr {max($inner, $outer)}]
                }
            }
        }

        # Tie body terminals to the ring in local interconnect
        set outer_right [expr {$fingers == 2 ? $left : $right}]
        set stripes [list $left -1 $outer_right 1]
        if {$fingers == 2} { lappend stripes $right 0 }
        foreach {net side} $stripes {
            set xs [expr {$x + $side * $stripe}]
            if {$net eq $body && $side != 0} {
                if {$draw} {
                    set x_ring [expr {$x + $side * ($half - 0.085)}]
                    rect locali [expr {min($xs, $x_ring)}] [expr {$y - min(0.3, $w / 2 - 0.05)}] \
                        [expr {max($xs, $x_ring)}] [expr {$y + min(0.3, $w / 2 - 0.05)}]
                }
                continue
            }
            # Join facing drains of neighbours in metal 1
            if {$side < 0 && $previous ne "" && [lindex $previous 0] eq $net} {
                if {$draw} {
                    rect metal1 [lindex $previous 1] [expr {$diff_bottom + 0.095}] $xs [expr {$diff_bottom + 0.325}]
                }
                continue
            }
            if {$sd eq "down"} {
                set yv [expr {$diff_bottom + 0.17}]
            } else {
                set yv [expr {$diff_bottom + $w - 0.17}]
            }
            if {$draw} { via via1 $xs $yv }
            point $net $sd_band $xs $yv $sd
        }
        set previous [list $outer_right [expr {$x + $stripe}]]
        if {$outer_right eq $body} { set previous {} }

        # Gate to its band, or to the ring when it is the body
        set gate_side [expr {$sd eq "down" ? 1 : -1}]
        set band $gate_band
        if {$flag eq "along"} {
            set gate_side [expr {-$gate_side}]
            set band $sd_band
        }
        set yp [expr {$y + $gate_side * [dict get $geo pad]}]
        if {$gate eq $body} {
            if {$draw} {
                rect locali [expr {$x - 0.085}] [expr {min($yp, $y + $gate_side * ([dict get $geo ring_in] + 0.085))}] \
                    [expr {$x + 0.085}] [expr {max($yp, $y + $gate_side * ([dict get $geo ring_in] + 0.085))}]
            }
        } else {
            if {$draw} {
                via via1 $x $yp 0.17 0.13
                if {$fingers == 2} {
                    set reach [dict get $geo finger]
                    rect metal1 [expr {$x - $reach}] [expr {$yp - 0.115}] [expr {$x + $reach}] [expr {$yp + 0.115}]
                }
            }
            point $gate $band $x $yp [expr {$gate_side > 0 ? "up" : "down"}]
        }
        set x [expr {$x + $half}]
    }

    # Body bar along the ring bottoms, wells joined over the row
    if {$draw} {
        rect metal1 $x0 [expr {$base + 0.085 - 0.115}] $x [expr {$base + 0.085 + 0.115}]
        if {[lindex [lindex $entries 0] 1] ne "n"} {
            rect nwell [expr {$x0 - 0.18}] [expr {$base - 0.18}] [expr {$x + 0.18}] [expr {$top + 0.18}]
        }
    }
    lappend bars [list $body [expr {$base + 0.085}] $x0 $x]
    return [list $top $x]
}

# Place the resistor array, chained by head jumpers
# Each entry is {name bottom top}; a dummy has both ends on the body.
proc res_row {row x0 base body entries draw} {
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
        if {!$first} { set x [expr {$x + $half - 0.17}] } else { set x [expr {$x + $half}] }
        set first 0
        if {$draw} {
            place $name sky130_fd_pr__res_high_po_0p69 [list w $w l $l viagb 100] $x $y
        }
        foreach {net side} [list $bottom -1 $top 1] {
            set yh [expr {$y + $side * $head}]
            if {$net eq $body} {
                if {$draw} {
                    set yr [expr {$y + $side * ($ring_out - 0.085)}]
                    rect locali [expr {$x - 0.2}] [expr {min($yh, $yr)}] [expr {$x + 0.2}] [expr {max($yh, $yr)}]
                }
                continue
            }
            if {[dict exists $previous $side] && [dict get $previous $side] eq $net} {
                if {$draw} {
                    rect metal1 [expr {$x - 1.7}] [expr {$yh - 0.25}] $x [expr {$yh + 0.25}]
                }
                continue
            }
            # Straps leave upwards, over the body where they start at the bottom head
            if {$draw} { via via1 $x $yh }
            point $net $row $x $yh up
        }
        set previous [dict create -1 $bottom 1 $top]
        set x [expr {$x + $half}]
    }
    if {$draw} {
        rect metal1 $x0 [expr {$base + 0.085 - 0.115}] $x [expr {$base + 0.085 + 0.115}]
    }
    lappend bars [list $body [expr {$base + 0.085}] $x0 $x]
    return [list [expr {$base + 2 * $ring_out}] $x]
}

# Place the MIM capacitors, plates strapped down into the band below
# Each entry is {name size top_plate bottom_plate}.
proc cap_row {row x0 base entries draw} {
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
        if {$draw} {
            place $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $y

            # Top plate: metal 4 down past the bottom plate, then to metal 2
            rect metal4 [expr {$x_top - 1.0}] [expr {$base + 0.75}] [expr {$x_top + 1.0}] $y
            via via3 $x_top [expr {$base + 1.0}] 0.25 0.25
            rect metal3 [expr {$x_top - 0.25}] [expr {$y_via - 0.25}] [expr {$x_top + 0.25}] [expr {$base + 1.25}]
            via via2 $x_top $y_via 0.25 0.25

            # Bottom plate: metal 3 down to metal 2
            rect metal3 [expr {$x_bottom - 0.5}] [expr {$y_via - 0.25}] [expr {$x_bottom + 0.5}] [expr {$base + 4.0}]
            via via2 $x_bottom $y_via 0.25 0.25
        }
        point $top_net [expr {$row - 1}] $x_top $y_via down
        point $bottom_net [expr {$row - 1}] $x_bottom $y_via down
        set x [expr {$x + $half + 2.0}]
    }
    return [list $top $x]
}

# Rows, bottom to top
set rows {}

# Beta multiplier resistors, one device per segment, a dummy at each end
# Each chain turns at alternate heads. R1 starts at a top head, so that nres, after an
# even count, ends at a top head too.
set entries [list [list rdummy_left vss vss]]
for {set i 0} {$i < $r1_segments} {incr i} {
    set a [expr {$i == 0 ? "vss" : "core_mid_[expr {$i - 1}]"}]
    set b [expr {$i == $r1_segments - 1 ? "nres" : "core_mid_$i"}]
    lappend entries [expr {$i % 2 ? [list r1_$i $a $b] : [list r1_$i $b $a]}]
}
for {set i 0} {$i < $r2_segments} {incr i} {
    set a [expr {$i == 0 ? "replica_source" : "drop_mid_[expr {$i - 1}]"}]
    set b [expr {$i == $r2_segments - 1 ? "vin" : "drop_mid_$i"}]
    lappend entries [expr {$i % 2 ? [list r2_$i $a $b] : [list r2_$i $b $a]}]
}
lappend entries [list rdummy_right vss vss]
lappend rows [list res vss $entries]

# Start-up and power-on reset nfets, then the beta multiplier's
set entries {{ms1 n small_n vss start vbp along} {ms3 n start_n start vgn vss}}
lappend entries {mi2 n small_n vss pordly por_b} {mi4 n por_n vss por_b por_n} {mn3 n bias_n vss vgn vbpc}
lappend entries {mn_dummy_left n bias_n vss vss vss}
for {set i 0} {$i < $bias_ratio} {incr i} {
    if {$i == $bias_ratio / 2} { lappend entries {mn1 n bias_n vgn vgn vss} }
    lappend entries [expr {$i % 2 ? [list mn2_$i n bias_n vbp vgn nres] : [list mn2_$i n bias_n nres vgn vbp]}]
}
lappend entries {mn_dummy_right n bias_n vss vss vss}
lappend rows [list mos vss up $entries]

# Start-up pull at the left, so that the start node stays short and in one band with its nfets
# The start-up leg's current is tiny, and every fF on its node delays the bias.
set entries {}
for {set i 0} {$i < $pull_units} {incr i} {
    set a [expr {$i == 0 ? "start" : "pull_mid_[expr {$i - 1}]"}]
    set b [expr {$i == $pull_units - 1 ? "vin" : "pull_mid_$i"}]
    lappend entries [list ms2_$i p pull $a vgn $b]
}

# Bias units: tail and bias mirror interdigitated, a dummy at each end
lappend entries {mt_dummy_left p unit vin vin vin}
set half [expr {$tail_units / 2}]
set order [lrepeat $tail_units t]
set order [linsert $order [expr {$half + $half / 2}] p2]
set order [linsert $order [expr {$half / 2}] p1]
set t 0
foreach unit $order {
    switch $unit {
        t { lappend entries [list mt_[incr t] p unit vin vbp tail] }
        p1 { lappend entries {mp1 p unit vin vbp vbp} }
        p2 { lappend entries {mp2 p unit vin vbp vgn} }
    }
}
lappend entries {mt_dummy_right p unit vin vin vin}
lappend rows [list mos vin down $entries]

# Cascode bias, power-on delay and inverters
set entries [list {mc1 p replica replica_source vbpc vbpc}]
lappend entries {md1_1 p delay vin vbp delay_mid_0} {md1_0 p delay delay_mid_0 vbp pordly}
lappend entries {mi1 p por_p1 vin pordly por_b} {mi3 p por_p3 vin por_b por_n}
lappend rows [list mos vin down $entries]

# Test switches, nfets
set entries {
    {mnoi n sw_n vss offset_en offset_n} {mnli n sw_n vss loop_en loop_n} {mnki n sw_n vss leak_en leak_n}
    {mnn1 n sw_n vss offset_en normal} {mnn2 n sw_n normal loop_en vss} {mnni n sw_n vss normal normal_n}
    {mnfb n tg_n fb normal g1} {mnofs n tg_n vout offset_en g1} {mnato n tg_n vout offset_en atest}
    {msink n sink vss offset_en vout}
    {mnatg n tg_n atest loop_en g1} {mndfb n tg_n fb loop_en g1_dummy} {mndofs n tg_n vin vss g1_dummy}
    {mndatg n tg_n g1_dummy vss vin}
}
lappend rows [list mos vss down $entries]

# Test switches, pfets, and the tap dummy drawn like the input device
set entries {
    {mpoi p sw_p vin offset_en offset_n} {mpli p sw_p vin loop_en loop_n} {mpki p sw_p vin leak_en leak_n}
    {mpn1 p sw_p vin offset_en nor_mid} {mpn2 p sw_p nor_mid loop_en normal} {mpni p sw_p vin normal normal_n}
    {mpfb p tg_p g1 normal_n fb} {mpofs p tg_p g1 offset_n vout} {mpato p tg_p atest offset_n vout}
    {mpatg p tg_p g1 loop_n atest} {mpdfb p tg_p g1_dummy loop_n fb} {mpdofs p tg_p g1_dummy vin vin}
    {mpdatg p tg_p vin vin g1_dummy}
    {mdum_0 lvt tap_dummy vin g1_dummy vin} {mdum_1 lvt tap_dummy vin g1_dummy vin}
    {mdum_2 lvt tap_dummy vin g1_dummy vin} {mdum_3 lvt tap_dummy vin g1_dummy vin}
}
lappend rows [list mos vin up $entries]

# Input pair, ABBA with end dummies, in its own well on the tail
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
lappend rows [list mos tail up $entries]

# Split-length mirror, lower halves
lappend rows [list mos vss down {
    {ml_dummy_left n mirror_low vss vss vss}
    {ml1_0 n mirror_low vss d1 s1} {ml2_0 n mirror_low s2 d1 vss}
    {ml2_1 n mirror_low vss d1 s2} {ml1_1 n mirror_low s1 d1 vss}
    {ml_dummy_right n mirror_low vss vss vss}
}]

# Split-length mirror, upper halves, centred under the fold sources
lappend rows [list mos vss up {
    {mu_dummy_left n mirror_up vss vss vss}
    {mu1_0 n mirror_up s1 d1 d1 double} {mu2_0 n mirror_up s2 d1 gate double}
    {mu2_1 n mirror_up s2 d1 gate double} {mu1_1 n mirror_up s1 d1 d1 double}
    {mu_dummy_right n mirror_up vss vss vss}
} centred]

# Fold sources in common centroid, the output side clustered at the centre with the
# leakage switch, so that the gate net stays short; the cascode at both ends
set entries {{mc_0 p cascode c1 vbpc d1} {mc_1 p cascode d1 vbpc c1} {mf_dummy_left p unit vin vin vin}}
# The output side is drawn in pairs of fingers around a shared drain, which keeps gate off the rings.
set n 0
set quarter [lrepeat [expr {$fold_units / 2}] 1]
set pairs [lrepeat [expr {$fold_units / 4}] double]
set single [lrepeat [expr {$fold_units / 2 % 2}] 2]
foreach unit [concat $quarter $pairs $single leak $single $pairs $quarter] {
    incr n
    switch $unit {
        leak { lappend entries {mlk p leak gate leak_n vin} }
        double { lappend entries [list mf2_$n p unit vin vbp gate double] }
        2 { lappend entries [expr {$n < $fold_units ? [list mf2_$n p unit vin vbp gate] : [list mf2_$n p unit gate vbp vin]}] }
        1 { lappend entries [expr {$n % 2 ? [list mf1_$n p unit c1 vbp vin] : [list mf1_$n p unit vin vbp c1]}] }
    }
}
lappend entries {mf_dummy_right p unit vin vin vin} {mc_2 p cascode c1 vbpc d1} {mc_3 p cascode d1 vbpc c1}
lappend rows [list mos vin down $entries]

# Compensation and power-on delay capacitors
set entries {}
for {set i 0} {$i < $cc_units} {incr i} { lappend entries [list cc_$i cc vout s2] }
lappend entries {cd1 delay_cap pordly vss}
lappend rows [list cap $entries]

# Lay out every row once to find the bands, then for real
proc lay_rows {rows x0 bases shifts draw} {
    set extents {}
    set row 0
    foreach spec $rows {
        set base [lindex $bases $row]
        set x [expr {$x0 + [lindex $shifts $row]}]
        switch [lindex $spec 0] {
            res { set result [res_row $row $x $base [lindex $spec 1] [lindex $spec 2] $draw] }
            mos { set result [mos_row $row $x $base [lindex $spec 1] [lindex $spec 2] [lindex $spec 3] $draw] }
            cap { set result [cap_row $row $x $base [lindex $spec 1] $draw] }
        }
        lappend extents $result
        incr row
    }
    return $extents
}

# Dry run at zero bases gives the row heights and the nets of each band
puts "gruldo_core: sizing [llength $rows] rows"
set count [llength $rows]
set bases [lrepeat $count 0]
set extents [lay_rows $rows 0 $bases [lrepeat $count 0] 0]
set heights [lmap extent $extents {lindex $extent 0}]

# Rows marked centred share their centre with the row above
set shifts {}
set row 0
foreach spec $rows {
    set shift 0
    if {[lindex $spec 0] eq "mos" && [lindex $spec 4] eq "centred"} {
        set shift [expr {([lindex $extents $row+1 1] - [lindex $extents $row 1]) / 2}]
    }
    lappend shifts $shift
    incr row
}

# Nets that need a bus: more than one strap, or a label
set uses [dict create]
foreach p $points {
    dict lappend uses [lindex $p 0] [lindex $p 1]
}
foreach bar $bars { dict lappend uses [lindex $bar 0] bar bar }
set trunks {}
foreach net [lsort [dict keys $uses]] {
    if {[llength [lsort -unique [dict get $uses $net]]] > 1} { lappend trunks $net }
}

# Buses in each band: nets from below, then shared, then from above
set band_nets [dict create]
for {set band 0} {$band < $count - 1} {incr band} {
    set low {}
    set high {}
    foreach p $points {
        lassign $p net b x y side
        if {$b != $band} { continue }
        if {[llength [dict get $uses $net]] < 2 && [lsearch $labelled $net] < 0} { continue }
        if {$side eq "up"} { lappend low $net } else { lappend high $net }
    }
    set low [lsort -unique $low]
    set high [lsort -unique $high]
    set shared {}
    foreach net $low { if {[lsearch $high $net] >= 0} { lappend shared $net } }
    set order {}
    foreach net $low { if {[lsearch $shared $net] < 0 && [lsearch $quiet $net] < 0} { lappend order $net } }
    foreach net $shared { if {[lsearch $quiet $net] < 0} { lappend order $net } }
    foreach net $high { if {[lsearch $shared $net] < 0 && [lsearch $quiet $net] < 0} { lappend order $net } }
    foreach net $quiet { if {[lsearch $low $net] >= 0 || [lsearch $high $net] >= 0} { lappend order $net } }
    dict set band_nets $band $order
}

# Row bases from the heights and band sizes
set bases {}
set y 0
for {set row 0} {$row < $count} {incr row} {
    lappend bases $y
    set height [lindex $heights $row]
    if {$row < $count - 1} {
        set nets [dict get $band_nets $row]
        set n [llength $nets]
        foreach net $quiet { if {[lsearch $nets $net] >= 0} { incr n [expr {round($quiet_gap / $bus_pitch)}] } }
        set band [expr {max($band_min, 2 * $band_margin + $n * $bus_pitch)}]
        set y [expr {$y + $height + $band}]
    }
}

# Trunk channel on the left, then the rows
set x0 [expr {[llength $trunks] * $trunk_pitch + 3.0}]
puts "gruldo_core: placing devices"
set points {}
set bars {}
set tops [lmap extent [lay_rows $rows $x0 $bases $shifts 1] {lindex $extent 0}]

# Bus heights in each band
set bus_y [dict create]
for {set band 0} {$band < $count - 1} {incr band} {
    set y [expr {[lindex $tops $band] + $band_margin + $bus_height / 2}]
    set first 1
    foreach net [dict get $band_nets $band] {
        # Keep the amplifier output last in its band and clear of the other buses
        if {[lsearch $quiet $net] >= 0 && !$first} { set y [expr {$y + $quiet_gap}] }
        dict set bus_y $band $net $y
        set y [expr {$y + $bus_pitch}]
        set first 0
    }
}

# Check that straps from both sides of a band do not meet
foreach p $points {
    lassign $p net band x y side
    if {![dict exists $bus_y $band $net]} { continue }
    set yb [dict get $bus_y $band $net]
    foreach q $points {
        lassign $q net2 band2 x2 y2 side2
        if {$band2 != $band || $side2 eq $side || $net2 eq $net || abs($x2 - $x) >= 0.42} { continue }
        if {![dict exists $bus_y $band $net2]} { continue }
        set yb2 [dict get $bus_y $band $net2]
        if {$side eq "up" && $yb + 0.5 > $yb2} {
            error "straps of $net and $net2 meet in band $band near x = $x"
        }
    }
}

# Straps from each point to its bus
puts "gruldo_core: strapping [llength $points] terminals"
set spans [dict create]
foreach p $points {
    lassign $p net band x y side
    if {![dict exists $bus_y $band $net]} { continue }
    set yb [dict get $bus_y $band $net]
    rect metal2 [expr {$x - 0.13}] [expr {min($y, $yb)}] [expr {$x + 0.13}] [expr {max($y, $yb)}]
    dict lappend spans [list $band $net] $x
}

# Trunk positions
set trunk_x [dict create]
set i 0
foreach net $trunks {
    dict set trunk_x $net [expr {1.0 + $i * $trunk_pitch}]
    incr i
}

# Buses, reaching their trunk where the net has one
set trunk_y [dict create]
dict for {key xs} $spans {
    lassign $key band net
    set yb [dict get $bus_y $band $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[dict exists $trunk_x $net]} {
        set xt [dict get $trunk_x $net]
        set left [expr {$xt - 0.2}]
        via via1 $xt $yb
        dict lappend trunk_y $net $yb
    }
    rect metal1 $left [expr {$yb - $bus_height / 2}] $right [expr {$yb + $bus_height / 2}]

    # One via for each strap, or one across straps too close to keep apart
    set xs [lsort -real $xs]
    set start [lindex $xs 0]
    set end $start
    foreach x [concat [lrange $xs 1 end] 1e9] {
        if {$x - $end < 0.6} {
            set end $x
            continue
        }
        set middle [expr {($start + $end) / 2}]
        rect metal2 [expr {$start - 0.13}] [expr {$yb - 0.17}] [expr {$end + 0.13}] [expr {$yb + 0.17}]
        via via1 $middle $yb [expr {($end - $start) / 2 + 0.13}]
        set start $x
        set end $x
    }
}

# Body bars to their trunks
foreach bar $bars {
    lassign $bar net y left right
    set xt [dict get $trunk_x $net]
    rect metal1 [expr {$xt - 0.2}] [expr {$y - 0.115}] $left [expr {$y + 0.115}]
    via via1 $xt $y
    dict lappend trunk_y $net $y
}

# Trunks in metal 2
dict for {net ys} $trunk_y {
    set xt [dict get $trunk_x $net]
    rect metal2 [expr {$xt - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] \
        [expr {$xt + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# Vias over the finished metal
foreach v $vias { rect {*}$v }

# Labels on the trunk, or on the bus where the net has no trunk
foreach net $labelled {
    if {[dict exists $trunk_y $net]} {
        set xt [dict get $trunk_x $net]
        set ys [lsort -real [dict get $trunk_y $net]]
        set yt [expr {([lindex $ys 0] + [lindex $ys 1]) / 2}]
        box values [grid $xt]um [grid $yt]um [grid $xt]um [grid $yt]um
        label $net c metal2
    } else {
        set found 0
        dict for {key xs} $spans {
            lassign $key band name
            if {$name ne $net} { continue }
            set yb [dict get $bus_y $band $net]
            set xl [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
            box values [grid $xl]um [grid $yb]um [grid $xl]um [grid $yb]um
            label $net c metal1
            set found 1
            break
        }
        if {!$found} { error "no shape to label $net" }
    }
}

# Save the cells and the GDS
select top cell
puts "gruldo_core: done, [llength $trunks] trunks"
writeall force
gds write gruldo_core.gds
quit -noprompt
