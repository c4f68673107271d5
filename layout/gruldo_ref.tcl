# Gruldo trimmed reference layout

drc off
cellname create gruldo_ref
load gruldo_ref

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

# Straps of 0.3 um on metal 1, 2 and 3
proc m1h {y x1 x2} { rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m1v {x y1 y2} { rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# Queue vias over metal pads, tall on a vertical strap or wide on a horizontal one
# Vias are painted last, because metal painted over a contact cuts it.
set vias {}
proc via1 {x y {shape tall}} {
    global vias
    lassign [expr {$shape eq "tall" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    lappend vias [list via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]]
}
proc via2 {x y {shape wide}} {
    global vias
    lassign [expr {$shape eq "tall" ? {0.14 0.185} : {0.185 0.14}}] dx dy
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    lappend vias [list via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}
proc stack {x y {shape tall}} {
    via1 $x $y $shape
    via2 $x $y $shape
}

# Place a kit device with its centre at x, y
proc place {name device params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Label a port on metal
proc port {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# ---------------------------------------------------------------- pnp array

# Seven by seven pnp cells at the kit's 6.44 um step: Q1 at the centre, the 24 Q2 units
# around it and a ring of dummies with emitter, base and collector shorted.
set xp 2.0
set yp 2.0
set pnp_step 6.44
proc pnp_x {i} { global xp pnp_step; expr {$xp + $i * $pnp_step + 3.35} }
proc pnp_y {j} { global yp pnp_step; expr {$yp + $j * $pnp_step + 3.35} }
for {set j 0} {$j < 7} {incr j} {
    for {set i 0} {$i < 7} {incr i} {
        box values 0 0 0 0
        getcell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 child 0 0 parent \
            [grid [expr {$xp + $i * $pnp_step}]]um [grid [expr {$yp + $j * $pnp_step}]]um
        identify Q_${i}_${j}
        select clear
        set x [pnp_x $i]
        set y [pnp_y $j]
        set dummy [expr {$i == 0 || $i == 6 || $j == 0 || $j == 6}]
        # Base to collector on local interconnect, and the emitter too on a dummy
        rect locali [expr {$x - 0.35}] [expr {$y + ($dummy ? 1.55 : 1.95)}] [expr {$x + 0.35}] [expr {$y + 3.05}]
    }
}
set pnp_east [expr {$xp + 6 * $pnp_step + 6.7}]
set pnp_north [expr {$yp + 6 * $pnp_step + 6.7}]

# emitter_b: rows of Q2 emitters joined at both ends
foreach j {1 2 4 5} { m2h [pnp_y $j] [expr {[pnp_x 1] - 0.3}] [expr {[pnp_x 5] + 0.3}] }
m2h [pnp_y 3] [expr {[pnp_x 1] - 0.3}] [expr {[pnp_x 2] + 0.3}]
m2h [pnp_y 3] [expr {[pnp_x 4] - 0.3}] [expr {[pnp_x 5] + 0.3}]
foreach i {1 5} { m2v [pnp_x $i] [expr {[pnp_y 1] - 0.3}] [expr {[pnp_y 5] + 0.3}] }
for {set j 1} {$j <= 5} {incr j} {
    for {set i 1} {$i <= 5} {incr i} {
        if {$i != 3 || $j != 3} { via1 [pnp_x $i] [pnp_y $j] wide }
    }
}

# top_a: Q1 emitter north on metal 3
stack [pnp_x 3] [pnp_y 3]
m3v [pnp_x 3] [expr {[pnp_y 3] - 0.3}] [expr {$pnp_north + 1.0}]

# ---------------------------------------------------------------- resistor array

# Two rows of 147 res_high_po_0p69 L=24 units, the outer two of each row dummies.
# Units of R1 (A), R2A (B), R2B (C) and R3 (D) are spread evenly along each row, mirrored about
# its centre; the second row swaps B and C. Each group's units are chained in x order with
# links alternating between the top and bottom pads, on a metal 2 track of the group's own.
set row(0) "BCDBCBCABCDBCBCDBCBCDBCBCABCDBCBCDBCBCDBCABCBCDBCBCDBCBCDBCABCBCDBCBCDBCBCBDCBCBDCBCBACBDCBCBDCBCBDCBCBACBDCBCBDCBCBDCBACBCBDCBCBDCBCBDCBACBCBDCB"
set row(1) [string map {B C C B} $row(0)]
set res_units 147
set res_pitch 1.17
set xr [expr {$pnp_east + 12.0 + 86.585}]
set yr(0) 16.0
set yr(1) 46.3
set res_west [expr {$xr - 86.585}]
set res_east [expr {$xr + 86.585}]
set groups {A B C D}
foreach r {0 1} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 gen_res$r {*}[dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l 24 nx $res_units]]
    set cell [lindex [cellname list children gruldo_ref] end]
    select cell gen_res$r
    set def [instance list celldef gen_res$r]
    delete
    getcell $def child 0 0 parent [grid $xr]um [grid $yr($r)]um
    identify RES$r
    select clear
}

# Unit slot s of a row, 0 and 146 the dummies
proc res_x {s} { global xr res_pitch; expr {$xr + ($s - 73) * $res_pitch} }

# Track of a group on one side of a row
proc track {r side g} {
    global yr
    set k [lsearch {A B C D} $g]
    if {$side eq "top"} {
        return [expr {$yr($r) + 12.2 + 0.5 * $k}]
    }
    return [expr {$yr($r) - 12.2 - 0.5 * $k}]
}

# Link two units of a group on one side
proc res_link {r side g s1 s2} {
    set y [track $r $side $g]
    m2h $y [expr {[res_x [expr {min($s1, $s2)}]] - 0.25}] [expr {[res_x [expr {max($s1, $s2)}]] + 0.25}]
    via1 [res_x $s1] $y wide
    via1 [res_x $s2] $y wide
}

# Tie one pad to the row's ring
proc res_ring {r side s} {
    global yr
    set x [res_x $s]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.295}] [expr {$yr($r) + 13.9}] [expr {$x + 0.295}] [expr {$yr($r) + 14.6}]
    } else {
        rect metal1 [expr {$x - 0.295}] [expr {$yr($r) - 14.6}] [expr {$x + 0.295}] [expr {$yr($r) - 13.9}]
    }
}

# Slots of each group, west to east
foreach r {0 1} {
    foreach g $groups { set slots($r,$g) {} }
    for {set s 1} {$s <= 145} {incr s} {
        lappend slots($r,[string index $row($r) [expr {$s - 1}]]) $s
    }
}

# Chain each group: the first row west to east from a free bottom pad, the second east to west
# from a free bottom pad. free(r,g,first|last) records the open pad's side.
foreach r {0 1} {
    foreach g $groups {
        set order $slots($r,$g)
        if {$r == 1} { set order [lreverse $order] }
        set n [llength $order]
        for {set k 0} {$k < $n - 1} {incr k} {
            res_link $r [expr {$k % 2 == 0 ? "top" : "bottom"}] $g [lindex $order $k] [lindex $order [expr {$k + 1}]]
        }
        set free($r,$g,first) bottom
        set free($r,$g,last) [expr {$n % 2 == 0 ? "bottom" : "top"}]
        set end($r,$g,first) [lindex $order 0]
        set end($r,$g,last) [lindex $order end]
    }
}

# Dummies to the ring
foreach r {0 1} {
    foreach s {0 146} {
        res_ring $r top $s
        res_ring $r bottom $s
    }
}

# Row to row, east of the array on metal 3
set k 0
foreach g $groups {
    set x [expr {$res_east + 0.8 + 0.8 * $k}]
    set y0 [track 0 $free(0,$g,last) $g]
    set y1 [track 1 bottom $g]
    m2h $y0 [expr {[res_x $end(0,$g,last)] - 0.25}] [expr {$x + 0.3}]
    via1 [res_x $end(0,$g,last)] $y0 wide
    m2h $y1 [expr {[res_x $end(1,$g,first)] - 0.25}] [expr {$x + 0.3}]
    via1 [res_x $end(1,$g,first)] $y1 wide
    m3v $x [expr {min($y0, $y1) - 0.3}] [expr {max($y0, $y1) + 0.3}]
    via2 $x $y0
    via2 $x $y1
    incr k
}
set res_edge_east [expr {$res_east + 4.0}]

# R2A, R2B and R3 end on vss at the ring of the second row
foreach g {B C D} { res_ring 1 $free(1,$g,last) $end(1,$g,last) }

# Chain starts west on their bottom tracks: R1 and R2B from top_b, R2A from top_a, R3 from low0
foreach g $groups {
    set y [track 0 bottom $g]
    m2h $y [expr {$res_west - 3.0 - 0.8 * [lsearch $groups $g]}] [expr {[res_x $end(0,$g,first)] + 0.25}]
    via1 [res_x $end(0,$g,first)] $y wide
}

# R1's far end west to emitter_b
set y_r1_end [track 1 $free(1,A,last) A]
m2h $y_r1_end [expr {$res_west - 2.0}] [expr {[res_x $end(1,A,last)] + 0.25}]
via1 [res_x $end(1,A,last)] $y_r1_end wide

# ---------------------------------------------------------------- trim resistor row

# One row of 77 L=2.5 units above the array: dummies at slots 0 and 76, RL at 1 to 12 from low0,
# RS at 13 to 75 up to tap63. Neighbours join pad to pad, so tap k sits at the bottom pads for
# even k and at the top pads for odd k, between slots 12 + k and 13 + k.
set yt 71.0
set xt [expr {$res_west + 45.635}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 gen_trim {*}[dict merge \
    [sky130::sky130_fd_pr__res_high_po_0p69_defaults] [list l 2.5 nx 77]]
select cell gen_trim
set def [instance list celldef gen_trim]
delete
getcell $def child 0 0 parent [grid $xt]um [grid $yt]um
identify RT
select clear
proc trim_x {s} { global xt res_pitch; expr {$xt + ($s - 38) * $res_pitch} }
proc tap_x {k} { expr {[trim_x [expr {12 + $k}]] + 0.585} }

# Pads: top from yt + 1.195 to yt + 3.3, ring metal from yt + 3.78
for {set s 1} {$s < 75} {incr s} {
    if {$s % 2} {
        rect metal1 [expr {[trim_x $s] - 0.295}] [expr {$yt + 1.195}] [expr {[trim_x [expr {$s + 1}]] + 0.295}] [expr {$yt + 3.3}]
    } else {
        rect metal1 [expr {[trim_x $s] - 0.295}] [expr {$yt - 3.3}] [expr {[trim_x [expr {$s + 1}]] + 0.295}] [expr {$yt - 1.195}]
    }
}
foreach s {0 76} {
    rect metal1 [expr {[trim_x $s] - 0.295}] [expr {$yt + 3.2}] [expr {[trim_x $s] + 0.295}] [expr {$yt + 3.9}]
    rect metal1 [expr {[trim_x $s] - 0.295}] [expr {$yt - 3.9}] [expr {[trim_x $s] + 0.295}] [expr {$yt - 3.2}]
}

# low0: R3's start track up the west side to the first RL unit
set x_low [expr {$res_west - 5.4}]
set y_low [expr {$yt - 2.25}]
via2 $x_low [track 0 bottom D]
m3v $x_low [expr {[track 0 bottom D] - 0.3}] [expr {$y_low + 0.3}]
via2 $x_low $y_low
m2h $y_low [expr {$x_low - 0.3}] [expr {[trim_x 1] + 0.25}]
via1 [trim_x 1] $y_low wide

# ---------------------------------------------------------------- tap switches

# One nfet a tap, below the row for even taps with the gate contact down and above it for odd
# taps with the gate contact up. Sources take the tap on metal 2, drains join level3 of their
# group on metal 3 beside the row, gates drop on metal 3 to the line tracks on metal 2.
set ys(bottom) [expr {$yt - 6.3}]
set ys(top) [expr {$yt + 6.3}]
set y_level3(bottom) [expr {$yt - 4.76}]
set y_level3(top) [expr {$yt + 4.76}]
proc line_y {k} {
    global ys
    set r [expr {$k % 8}]
    if {$r % 2} { return [expr {$ys(top) + 1.9 + 0.5 * ($r / 2)}] }
    return [expr {$ys(bottom) - 1.9 - 0.5 * ($r / 2)}]
}
for {set k 0} {$k < 64} {incr k} {
    set x [expr {[tap_x $k] + 0.22}]
    set xs [tap_x $k]
    set xd [expr {$x + 0.22}]
    if {$k % 2} {
        set side top
        place MTAP$k sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 botc 0} $x $ys(top)
        set mid [expr {$ys(top) - 0.155}]
        set pad [expr {$mid + 0.485}]
        set y_gate [expr {$ys(top) + 1.25}]
        set y_pad [expr {$yt + 2.25}]
    } else {
        set side bottom
        place MTAP$k sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 topc 0} $x $ys(bottom)
        set mid [expr {$ys(bottom) + 0.155}]
        set pad [expr {$mid - 0.485}]
        set y_gate [expr {$ys(bottom) - 1.25}]
        set y_pad [expr {$yt - 2.25}]
    }
    via1 $xs $y_pad
    via1 $xs $mid
    m2v $xs [expr {min($y_pad, $mid) - 0.16}] [expr {max($y_pad, $mid) + 0.16}]
    stack $xd $mid
    m3v $xd [expr {min($mid, $y_level3($side)) - 0.2}] [expr {max($mid, $y_level3($side)) + 0.2}]
    m1v $x [expr {min($pad, $y_gate) - 0.115}] [expr {max($pad, $y_gate) + 0.115}]
    stack $x $y_gate wide
    set yl [line_y $k]
    via2 $x $yl
    m3v $x [expr {min($y_gate, $yl) - 0.2}] [expr {max($y_gate, $yl) + 0.2}]
}

# line tracks along both switch rows
for {set r 0} {$r < 8} {incr r} {
    m2h [line_y $r] [expr {[tap_x 0] - 0.5}] [expr {[tap_x 63] + 1.0}]
}

# level3: each group's drains on both sides, joined across the row and taken up to a track
for {set g 0} {$g < 8} {incr g} {
    set k0 [expr {8 * $g}]
    m3h $y_level3(bottom) [expr {[tap_x $k0] + 0.24}] [expr {[tap_x [expr {$k0 + 6}]] + 0.64}]
    m3h $y_level3(top) [expr {[tap_x [expr {$k0 + 1}]] + 0.24}] [expr {[tap_x [expr {$k0 + 7}]] + 0.64}]
    set xj [expr {[tap_x [expr {$k0 + 2}]] + 0.22}]
    set y_track [expr {$ys(top) + 3.9 + 0.5 * $g}]
    set y_level3_track($g) $y_track
    set x_level3_join($g) $xj
    m3v $xj [expr {$y_level3(bottom) - 0.15}] [expr {$y_track + 0.3}]
    via2 $xj $y_track
}

# ---------------------------------------------------------------- branch current sources

# W=2 L=16 lvt units in two columns above the pnp array, gate contacts below, in one n-well.
# Each column puts A, B and O on one centroid; MPS and three dummies fill the ends.
set x_col(0) 11.5
set x_col(1) 32.0
set y_col 52.0
set col_pitch 4.2
set col_order(0) {D A B O O B A D}
set col_order(1) {D O A B S B A O}
set x_drain(A) 1.2
set x_drain(B) 2.0
set x_drain(O) 2.8
set x_drain(S) 3.6
rect nwell [expr {$x_col(0) - 8.98}] [expr {$y_col - 1.92}] [expr {$x_col(1) + 8.98}] \
    [expr {$y_col + 7 * $col_pitch + 1.92}]
foreach c {0 1} {
    set x $x_col($c)
    set first -1
    set last -1
    for {set k 0} {$k < 8} {incr k} {
        set unit [lindex $col_order($c) $k]
        set y [expr {$y_col + $k * $col_pitch}]
        place MP${unit}_${c}_$k sky130_fd_pr__pfet_01v8_lvt {w 2 l 16 topc 0} $x $y
        set mid [expr {$y + 0.18}]
        set pad [expr {$y - 1.14}]
        via1 [expr {$x - 8.145}] $mid
        via1 [expr {$x + 8.145}] $mid
        if {$unit eq "D"} {
            m2h $mid [expr {$x - 8.145}] [expr {$x + 8.145}]
            via1 [expr {$x - 7.6}] $pad wide
            m2h $pad [expr {$x - 8.145}] [expr {$x - 7.6}]
        } else {
            if {$first < 0} { set first $pad }
            set last $pad
            set xd [expr {$x + 8.145 + $x_drain($unit)}]
            m2h $mid [expr {$x + 8.0}] [expr {$xd + 0.3}]
            via2 $xd $mid
            m3v $xd [expr {$mid - 0.5}] [expr {$mid + 0.5}]
            set drain_y($unit,$c,$k) $mid
        }
    }
    m2v [expr {$x - 8.145}] [expr {$y_col - 0.5}] [expr {$y_col + 7 * $col_pitch + 1.0}]
    m1v $x [expr {$first - 0.115}] [expr {$last + 0.115}]
    foreach unit {A B O} {
        set ys_unit {}
        foreach key [array names drain_y $unit,$c,*] { lappend ys_unit $drain_y($key) }
        set xd [expr {$x + 8.145 + $x_drain($unit)}]
        m3v $xd [expr {[tcl::mathfunc::min {*}$ys_unit] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys_unit] + 0.3}]
    }
}

# ---------------------------------------------------------------- finish

# Vias over the finished metal
foreach v $vias { rect {*}$v }

# Ports
port vss metal1 [res_x 0] [expr {$yr(0) + 14.2}]

# Save the cell, its device cells and the GDS
select top cell
puts "gruldo_ref: done, [llength $vias] vias"
writeall force
gds write gruldo_ref.gds
quit -noprompt
