# Gruldo ladder layout

# Size the row: 42 units, the outer two dummies, unit p at x_p for p = 0 to 41
set length 12.835
set unit_pitch 1.89
set units 42
set xl 40.1
set yl 9.15
set ring_top 18.3
set east [expr {2 * $xl}]

# Set the link tracks over the pads (um)
# Top pads span y 15.515 to 17.62 and bottom pads 0.68 to 2.785.
set track(T,top) 16.0
set track(B,top) 17.1
set track(T,bottom) 2.3
set track(B,bottom) 1.2

drc off
cellname create gruldo_ladder
load gruldo_ladder

# Round to the 5 nm grid
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Queue one via area for Magic to fill with cuts
# Vias are painted after all metal, because metal painted over a contact cuts it.
set vias {}
proc via {layer x1 y1 x2 y2} {
    global vias
    lappend vias [list $layer $x1 $y1 $x2 $y2]
}

# Find a unit's centre
proc x_of {p} {
    global xl unit_pitch units
    return [expr {$xl + ($p - ($units - 1) / 2.0) * $unit_pitch}]
}

# Join two pads on one side along a metal 2 track, with two via1 cuts on each pad
proc link {from to side set} {
    global track
    set y $track($set,$side)
    set x1 [x_of [expr {min($from, $to)}]]
    set x2 [x_of [expr {max($from, $to)}]]
    rect metal2 [expr {$x1 - 0.45}] [expr {$y - 0.3}] [expr {$x2 + 0.45}] [expr {$y + 0.3}]
    foreach x [list $x1 $x2] {
        via via1 [expr {$x - 0.4}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
}

# Tie a pad to the ring's metal 1 on its side
proc to_ring {p side} {
    set x [x_of $p]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.3}] 17.5 [expr {$x + 0.3}] 18.2
    } else {
        rect metal1 [expr {$x - 0.3}] 0.1 [expr {$x + 0.3}] 0.8
    }
}

# Label a port on metal
proc port {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# Place the units in the kit's p+ guard ring, their body tie to vss
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 gen_ladder {*}[dict merge \
    [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list l $length nx $units viagt 100 viagb 100]]
set cell [lindex [cellname list children gruldo_ladder] 0]
delete
getcell $cell child 0 0 parent [grid $xl]um [grid $yl]um
identify RL

# Link the upper chain, from vout to fb
# Units above fb (T) and below it (B) alternate, mirrored about the centre so that a
# linear gradient cancels at fb: 0 dummy, 1 to 20 T B T B ... T B, 21 to 40 B T ... B T, 41 dummy.
# From vout: 40 38 ... 22 19 17 ... 9 (16 units), tap_fall, 7 5 3, tap_rise, 1, fb.
link 40 38 bottom T
link 38 36 top T
link 36 34 bottom T
link 34 32 top T
link 32 30 bottom T
link 30 28 top T
link 28 26 bottom T
link 26 24 top T
link 24 22 bottom T
link 22 19 top T
link 19 17 bottom T
link 17 15 top T
link 15 13 bottom T
link 13 11 top T
link 11 9 bottom T
link 9 7 top T
link 7 5 bottom T
link 5 3 top T
link 3 1 bottom T

# Link the lower chain, from fb to vss
# From fb: 2 4 ... 20 21 23 ... 39, then vss.
link 1 2 top B
link 2 4 bottom B
link 4 6 top B
link 6 8 bottom B
link 8 10 top B
link 10 12 bottom B
link 12 14 top B
link 14 16 bottom B
link 16 18 top B
link 18 20 bottom B
link 20 21 top B
link 21 23 bottom B
link 23 25 top B
link 25 27 bottom B
link 27 29 top B
link 29 31 bottom B
link 31 33 top B
link 33 35 bottom B
link 35 37 top B
link 37 39 bottom B
to_ring 39 top

# Tie both ends of the dummies to vss
foreach p {0 41} {
    to_ring $p top
    to_ring $p bottom
}

# Bring the taps to the west edge on metal 3
# fb lands over the feedback unit's own pad, away from the lower chain's link.
rect metal3 0 [expr {$track(B,top) - 0.3}] [expr {[x_of 2] + 0.45}] [expr {$track(B,top) + 0.3}]
via via2 [expr {[x_of 1] - 0.4}] [expr {$track(B,top) - 0.25}] [expr {[x_of 1] + 0.4}] [expr {$track(B,top) + 0.25}]
rect metal3 0 [expr {$track(T,top) - 0.3}] [expr {[x_of 9] + 0.45}] [expr {$track(T,top) + 0.3}]
via via2 [expr {[x_of 7] + 0.6}] [expr {$track(T,top) - 0.25}] [expr {[x_of 9] - 0.6}] [expr {$track(T,top) + 0.25}]
rect metal3 0 [expr {$track(T,bottom) - 0.3}] [expr {[x_of 3] + 0.45}] [expr {$track(T,bottom) + 0.3}]
via via2 [expr {[x_of 1] + 0.6}] [expr {$track(T,bottom) - 0.25}] [expr {[x_of 3] - 0.6}] [expr {$track(T,bottom) + 0.25}]

# Bring the sense strap to the north edge
set x [x_of 40]
rect metal2 [expr {$x - 0.45}] [expr {$track(T,top) - 0.3}] [expr {$x + 0.45}] [expr {$track(T,top) + 0.3}]
via via1 [expr {$x - 0.4}] [expr {$track(T,top) - 0.2}] [expr {$x + 0.4}] [expr {$track(T,top) + 0.2}]
rect metal3 [expr {$x - 0.45}] [expr {$track(T,top) - 0.3}] [expr {$x + 0.45}] $ring_top
via via2 [expr {$x - 0.4}] [expr {$track(T,top) - 0.25}] [expr {$x + 0.4}] [expr {$track(T,top) + 0.25}]

# Cover the ring's south and east sides with top-cell metal for the vss labels
rect metal1 0 0 $east 0.17
rect metal1 [expr {$east - 0.17}] 0 $east $ring_top

# Paint the vias over the finished metal
foreach v $vias {
    lassign $v layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Label the ports
port vout metal3 [x_of 40] [expr {$ring_top - 0.1}]
port fb metal3 0.1 $track(B,top)
port tap_fall metal3 0.1 $track(T,top)
port tap_rise metal3 0.1 $track(T,bottom)
port vss metal1 $xl 0.08
port vss metal1 [expr {$east - 0.08}] $yl

# Save the cells and the GDS
select top cell
puts "gruldo_ladder: done, [grid $east] by $ring_top um"
writeall force
gds write gruldo_ladder.gds
quit -noprompt
