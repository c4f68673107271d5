# Gruldo pass device layout

# Size the pass device: one row of equal fingers
# The kit's generator sets the finger pitch, 0.48 um at L=0.15 and 0.54 um at L=0.25.
set length 0.15
set pitch 0.48
set finger_w 5.0
set fingers 80
set half [expr {$fingers / 2 * $pitch}]

# Set the device centre and cell edges (um)
set xd [expr {24.8 + $half}]
set yd 18.8
set east [expr {$xd + $half + 1.8}]
set north 37.4
set strap_w [expr {$half + 1.4}]

drc off
cellname create gruldo_pass
load gruldo_pass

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

# Place a kit device with its centre at x, y
proc place {name device params x y} {
    set before [cellname list children gruldo_pass]
    box 0 0 0 0
    magic::gencell sky130::$device gen_$name {*}[dict merge [sky130::${device}_defaults] $params]
    foreach child [cellname list children gruldo_pass] {
        if {[lsearch $before $child] < 0} { set cell $child }
    }
    delete
    select clear
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

# Label a port on metal
proc port {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net c $layer
}

# Place the devices
place MP sky130_fd_pr__pfet_01v8 [list w $finger_w l $length nf $fingers viagt 100] $xd $yd
place RD sky130_fd_pr__res_high_po_0p69 {l 13.5 viagb 100} 4.0 9.8
place CD sky130_fd_pr__cap_mim_m3_1 {w 14 l 14} 13.63 8.0

# Stack each stripe: a source (vin) for even k, a drain (vout) for odd k
# Each stripe carries 2.5 mA at the 99 mA short circuit, more than its 0.26 um of metal 1
# can take, so it runs in metal 1 and metal 2 together, joined by via1 along its length.
# Drains leave downwards into the drain strap, sources upwards into the vin plate.
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$xd + ($k - $fingers / 2) * $pitch}]
    rect metal1 [expr {$x - 0.13}] [expr {$yd - 2.5}] [expr {$x + 0.13}] [expr {$yd + 2.5}]
    if {$k % 2} {
        rect metal2 [expr {$x - 0.14}] [expr {$yd - 2.5}] [expr {$x + 0.14}] [expr {$yd + 2.3}]
        via via1 [expr {$x - 0.13}] [expr {$yd - 2.5}] [expr {$x + 0.13}] [expr {$yd + 2.3}]
        via via2 [expr {$x - 0.14}] [expr {$yd - 2.355}] [expr {$x + 0.14}] [expr {$yd - 0.075}]
    } else {
        rect metal2 [expr {$x - 0.16}] [expr {$yd - 2.5}] [expr {$x + 0.16}] [expr {$yd + 2.5}]
        via via1 [expr {$x - 0.13}] [expr {$yd - 2.5}] [expr {$x + 0.13}] [expr {$yd + 2.5}]
        via via2 [expr {$x - 0.14}] [expr {$yd + 0.375}] [expr {$x + 0.14}] [expr {$yd + 2.39}]
    }
}

# Join the sources and the ring's top side on metal 2
rect metal2 [expr {$xd - $half - 0.5}] [expr {$yd + 2.44}] [expr {$xd + $half + 0.5}] [expr {$yd + 4.15}]
rect metal1 [expr {$xd - $half - 0.5}] [expr {$yd + 3.19}] [expr {$xd + $half + 0.5}] [expr {$yd + 3.47}]
via via1 [expr {$xd - $half - 0.4}] [expr {$yd + 3.2}] [expr {$xd + $half + 0.4}] [expr {$yd + 3.46}]
via via2 [expr {$xd - $half - 0.4}] [expr {$yd + 2.71}] [expr {$xd + $half + 0.4}] [expr {$yd + 4.09}]

# Draw the drain strap and the vout plate above it
rect metal3 [expr {$xd - $strap_w}] 0 [expr {$xd + $strap_w}] [expr {$yd - 0.05}]
rect metal4 [expr {$xd - $strap_w}] 0 [expr {$xd + $strap_w}] [expr {$yd - 0.05}]
via via3 [expr {$xd - $strap_w + 0.1}] 0.4 [expr {$xd + $strap_w - 0.1}] [expr {$yd - 0.11}]

# Draw the source plates up into the vin bus
rect metal3 [expr {$xd - $strap_w}] [expr {$yd + 0.35}] [expr {$xd + $strap_w}] 22.4
rect metal4 [expr {$xd - $strap_w}] [expr {$yd + 0.35}] [expr {$xd + $strap_w}] 22.4
via via3 [expr {$xd - $strap_w + 0.1}] [expr {$yd + 0.41}] [expr {$xd + $strap_w - 0.1}] 22.3

# Draw the vin bus along the north edge
rect metal3 0 22.4 $east $north
rect metal4 0 22.4 $east $north
via via3 0.5 22.6 [expr {$east - 0.5}] [expr {$north - 0.4}]

# Draw the vout bus along the south edge
# Metal 3 keeps 1.2 um from the capacitor's bottom plate, which only metal 4 joins.
rect metal4 21.06 0 $east 15.2
rect metal3 22.8 0 $east 15.2
via via3 22.9 0.4 [expr {$xd - $strap_w}] 14.8
via via3 [expr {$xd + $strap_w}] 0.4 [expr {$east - 0.4}] 14.8

# Join the gate pads west of the ring
set joint [expr {$xd - $half - 1.3}]
rect metal1 [expr {$joint - 0.15}] [expr {$yd + 2.705}] [expr {$xd + $half + 0.3}] [expr {$yd + 2.935}]
rect metal1 [expr {$joint - 0.15}] [expr {$yd - 2.935}] [expr {$xd + $half + 0.3}] [expr {$yd - 2.705}]
rect metal1 [expr {$joint - 0.15}] [expr {$yd - 2.935}] [expr {$joint + 0.15}] [expr {$yd + 2.935}]
via via1 [expr {$joint - 0.13}] 20.1 [expr {$joint + 0.13}] 20.5

# Run the gate to the west edge between vin shields
rect metal2 0 20.0 [expr {$joint + 0.15}] 20.6
rect metal2 0 21.0 [expr {$joint - 0.5}] 22.8
via via2 1.5 22.43 [expr {$joint - 1.0}] 22.77
rect metal2 0 19.0 2.6 19.6
rect metal3 0 19.0 1.0 22.4
via via2 0.2 19.1 0.8 19.5

# Wire the damping resistor to the gate and the capacitor
rect metal2 3.86 17.0 4.14 20.0
via via1 3.87 17.0 4.13 18.2
rect metal2 3.7 1.2 4.3 2.9
rect metal3 3.6 1.2 4.4 2.9
rect metal4 3.6 1.2 7.0 2.9
via via1 3.87 1.3 4.13 2.8
via via2 3.74 1.25 4.26 2.85
via via3 3.65 1.25 4.35 2.85

# Bring vss to the south and west edges
rect metal1 0 0 4.9 0.6
rect metal1 0 0 0.6 14.0

# Paint the vias over the finished metal
foreach v $vias {
    lassign $v layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# Label the ports
port vin metal4 [expr {$xd}] [expr {$north - 0.3}]
port vin metal4 0.3 30.0
port vin metal4 [expr {$east - 0.3}] 30.0
port vout metal4 [expr {$xd}] 0.3
port vout metal4 [expr {$east - 0.3}] 7.5
port gate metal2 0.1 20.3
port vss metal1 2.5 0.3
port vss metal1 0.3 12.0

# Save the cells and the GDS
select top cell
puts "gruldo_pass: done, [grid $east] by $north um"
writeall force
gds write gruldo_pass.gds
quit -noprompt
