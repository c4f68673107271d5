# Gruldo analog macro layout

# Leaf origins (um): the pass device's gate strap lines up with the core's gate exit, the
# comparator and the ladder sit under the core with a wiring channel between
set core {0 0}
set pass {161.0 116.56}
set pgcomp {0 -33.2}
set ladder {62.25 -24.425}

drc off
foreach leaf {gruldo_core gruldo_pass gruldo_ladder gruldo_pgcomp} { addpath ../$leaf }
cellname create gruldo_analog
load gruldo_analog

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

# Queue a via area; vias are painted last, because metal painted over a contact cuts it
set vias {}
proc via {layer x y {dx 0.2} {dy 0.2}} {
    global vias
    lappend vias [list $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}

# A port label on metal
proc port {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# Place a leaf with its origin at x, y
proc leaf {cell name origin} {
    lassign $origin x y
    select clear
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

puts "gruldo_analog: placing the leaves"
leaf gruldo_core xcore $core
leaf gruldo_pass xpass $pass
leaf gruldo_pgcomp xpgcomp $pgcomp
leaf gruldo_ladder xladder $ladder

# gate: metal 1 from the core's east edge, onto the pass device's metal 2 strap
rect metal1 157.9 136.69 160.6 137.03
rect metal2 160.0 136.56 161.4 137.16
via via1 160.25 136.86 0.13 0.17

# vin: the shields on each side of gate, from the core's metal 1 to the pass device's metal 2
foreach y {136.16 137.56} {
    rect metal1 157.9 [expr {$y - 0.17}] 160.6 [expr {$y + 0.17}]
}
rect metal2 160.0 135.56 161.4 135.98
via via1 160.25 135.77 0.13 0.13
rect metal1 160.0 135.6 160.6 136.33
rect metal2 160.0 137.56 161.4 139.36
via via1 160.25 137.85 0.13 0.17

# vin: a metal 4 strap over the pass device's bus, for the pin
rect metal4 170.0 146.0 220.0 153.0

# vss: the core's east bar to the pass device's south-west corner
rect metal1 157.9 116.42 162.0 117.0

# vout: the pass device's bus carried on to the east edge on metal 3 and 4
rect metal3 226.0 116.56 241.0 131.76
rect metal4 226.0 116.56 241.0 131.76
via via3 233.5 124.16 7.0 7.2

# vout: the core's Cc and offset-mode terminal, over the pass device to the bus
rect metal1 157.9 155.52 160.0 155.86
rect metal2 159.5 155.34 238.5 156.04
via via1 159.75 155.69 0.13 0.17
rect metal2 237.8 131.0 238.5 156.04
via via2 238.15 131.4 0.2 0.3

# vout: the ladder's own sense strap, from the pin down the east side and along the channel
rect metal3 232.5 -5.0 233.5 117.0
rect metal3 138.6 -5.0 233.5 -4.0
rect metal3 138.755 -6.3 139.655 -4.0

# fb: core's south edge, along the channel, into the ladder's west edge
rect metal2 2.45 -2.25 2.75 0.1
via via2 2.6 -2.0 0.15 0.2
rect metal3 2.3 -2.3 60.0 -1.7
via via2 59.7 -2.0 0.15 0.2
rect metal2 59.55 -7.6 59.85 -1.75
via via2 59.7 -7.3 0.15 0.2
rect metal3 59.4 -7.625 62.6 -7.025

# vbp: core's south edge to the comparator's north edge
rect metal2 4.05 -1.25 4.35 0.1
via via2 4.2 -1.0 0.15 0.2
rect metal3 3.9 -1.3 28.3 -0.7
via via2 28.0 -1.0 0.15 0.2
rect metal2 27.85 -5.3 28.15 -0.75
via via2 28.0 -5.0 0.15 0.2
rect metal3 27.85 -6.3 28.15 -5.5
rect metal3 27.75 -5.5 28.25 -4.75

# por_n: core's south edge to the comparator's north edge, with a jog on metal 3
rect metal2 3.25 -4.25 3.55 0.1
via via2 3.4 -4.0 0.15 0.2
rect metal3 2.75 -4.3 3.7 -3.7
rect metal3 2.75 -6.3 3.05 -3.7

# pg: the comparator's output, on a metal 3 stub for the pin
rect metal3 1.57 -6.3 1.87 -4.8

# vin: core's south riser, along the channel, to the comparator's vin rail from the west
rect metal2 156.51 -3.25 156.81 0.1
via via2 156.66 -3.0 0.15 0.2
rect metal3 -1.3 -3.3 156.96 -2.7
via via2 -1.0 -3.0 0.15 0.2
rect metal2 -1.15 -7.35 -0.85 -2.75
via via1 -1.0 -7.1 0.15 0.2
rect metal1 -1.2 -7.5 0.5 -6.7

# vss: core's south riser down the east side to a bus under the comparator and the ladder,
# joined to their rails by narrow strips, which keep clear of the wide-metal spacing rule
rect metal2 155.71 -36.0 156.01 0.1
rect metal1 -1.0 -36.0 156.01 -35.0
via via1 155.86 -35.5 0.15 0.3
foreach x {5.0 28.0 52.0} { rect metal1 [expr {$x - 0.5}] -35.0 [expr {$x + 0.5}] -33.0 }
foreach x {64.0 102.0 140.0} { rect metal1 [expr {$x - 0.5}] -35.0 [expr {$x + 0.5}] -24.3 }

# tap_rise: the ladder's west edge to the comparator's east edge, up the gap on metal 2
rect metal3 58.5 -22.425 62.6 -21.825
via via2 58.8 -22.125 0.16 0.16
rect metal2 58.65 -22.4 58.95 -19.35
rect metal2 57.4 -19.65 58.95 -19.35

# tap_fall: down the gap on metal 2, then under tap_rise on metal 3
rect metal3 60.3 -8.725 62.6 -8.125
via via2 60.6 -8.425 0.16 0.16
rect metal2 60.45 -20.95 60.75 -8.2
via via2 60.6 -20.7 0.16 0.16
rect metal3 57.6 -21.0 60.9 -20.4
via via2 57.9 -20.7 0.16 0.16
rect metal2 57.5 -20.95 58.2 -20.45
rect metal2 57.4 -20.85 57.6 -20.55

# vref: core's west edge, down the west side to the comparator
rect metal1 -2.3 90.58 0.4 90.92
via via1 -2.0 90.75 0.13 0.17
rect metal2 -2.15 -22.17 -1.85 90.92
rect metal2 -2.15 -22.17 0.4 -21.87

# Probe nets and enables: stubs out of the core's north edge
foreach {net x} {g1 1.0 nres 5.0 pordly 5.8 atest 6.6 offset_en 7.4 loop_en 8.2 leak_en 9.0} {
    rect metal2 [expr {$x - 0.15}] 179.0 [expr {$x + 0.15}] 180.5
}

# Vias over the finished metal
foreach v $vias { rect {*}$v }

# Ports
port vin metal4 195.0 149.5
port vss metal1 78.0 -35.5
port vout metal4 238.0 124.16
port vref metal2 -2.0 40.0
port pg metal3 1.72 -5.0
port fb metal3 30.0 -2.0
port gate metal1 159.0 136.86
port por_n metal3 2.9 -5.0
foreach {net x} {g1 1.0 nres 5.0 pordly 5.8 atest 6.6 offset_en 7.4 loop_en 8.2 leak_en 9.0} {
    port $net metal2 $x 180.3
}

# Save only the new cell; writeall would rewrite the leaves and their device cells
select top cell
puts "gruldo_analog: done"
save gruldo_analog
gds write gruldo_analog.gds
quit -noprompt
