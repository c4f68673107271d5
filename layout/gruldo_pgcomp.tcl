# Gruldo power-good comparator layout

drc off
cellname create gruldo_pgcomp
load gruldo_pgcomp

# Outline and ring lines of the rails (um)
set width 57.5
set height 27.2
set y_vss 1.0
set y_vin 25.7

# Tracks between the rows
set y_pg_b 7.2
set y_sel 8.2
set y_sel_b 9.2
set y_out2 10.0
set y_cmp 12.0
set y_vbp 19.3
set y_hyst 16.3
set y_rise 13.7
set y_fall 12.5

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

# Straps of 0.3 um on metal 2 and metal 3
proc m2h {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m2v {x y1 y2} { rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc m3h {y x1 x2} { rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc m3v {x y1 y2} { rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

# Queue vias, tall on a stripe or wide on a gate contact
# Vias are painted last, because metal painted over a contact cuts it.
set vias {}
proc via1 {x y {shape tall}} {
    global vias
    lassign [expr {$shape eq "tall" ? {0.13 0.16} : {0.16 0.13}}] dx dy
    lappend vias [list via1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
}
proc via2 {x y} {
    global vias
    lappend vias [list via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
}
proc stack {x y {shape tall}} {
    via1 $x $y $shape
    via2 $x $y
}

# Place a kit device with its ring centre at x, y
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

# South row: nfets with the gate contact on top and the ring bottom on the vss rail
# mid is the stripes' centre height, pad the gate contact's. The offsets were read from the
# kit generator's output; DRC and LVS fail if it changes.
proc nmos {name w l x {nf 1}} {
    global y_vss mid pad
    set y [expr {$y_vss + $w / 2 + 0.63}]
    place $name sky130_fd_pr__nfet_01v8 [list w $w l $l nf $nf botc 0 viagb 100] $x $y
    set mid($name) [expr {$y - 0.155}]
    set pad($name) [expr {$y - 0.155 + $w / 2 + 0.275}]
}

# North row: pfets with the gate contact below and the ring top on the vin rail
proc pmos {name w l x {nf 1}} {
    global y_vin mid pad
    set y [expr {$y_vin - $w / 2 - 0.655}]
    place $name sky130_fd_pr__pfet_01v8 [list w $w l $l nf $nf topc 0 viagt 100] $x $y
    set mid($name) [expr {$y + 0.18}]
    set pad($name) [expr {$y + 0.18 - $w / 2 - 0.32}]
}

# Source stripes to the rails
proc to_vss {x name} {
    global y_vss mid
    rect metal1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] $mid($name)
}
proc to_vin {x name} {
    global y_vin mid
    rect metal1 [expr {$x - 0.115}] $mid($name) [expr {$x + 0.115}] $y_vin
}

# Gate contact to a via stack beside the device
proc gate {name x to} {
    global pad
    set y $pad($name)
    rect metal1 $x [expr {$y - 0.115}] $to [expr {$y + 0.115}]
    stack $to $y wide
}

# Rails
rect metal1 0 0 $width 1.2
rect metal1 0 25.5 $width 26.7

# Logic columns, north device over south device, joined by metal 3 verticals:
# output driver, NAND with por_n, restoring inverter, tap select inverters
set c4 1.5
set c3 3.65
set c2 5.8
set c1 8.375
set s1 10.95
set s2 13.1
pmos MPO 2.0 0.15 $c4
nmos MNO 1.0 0.15 $c4
pmos MPP 1.0 0.15 $c3
nmos MNP 0.42 0.15 $c3
pmos MPA 0.42 0.15 $c2
nmos MNA 0.42 0.15 $c2
pmos MPC 0.42 1.0 $c1
nmos MNC 0.42 1.0 $c1
pmos MPS 0.42 0.15 $s1
nmos MNS 0.42 0.15 $s1
pmos MPT 0.42 0.15 $s2
nmos MNT 0.42 0.15 $s2

# Logic sources
foreach {name x} [list MPO $c4 MPP $c3 MPA $c2 MPS $s1 MPT $s2] {
    to_vin [expr {$x - 0.22}] $name
}
to_vin [expr {$c1 - 0.645}] MPC
foreach {name x} [list MNO $c4 MNP $c3 MNS $s1 MNT $s2] {
    to_vss [expr {$x - 0.22}] $name
}
to_vss [expr {$c1 - 0.645}] MNC

# pg: driver drains up to the north edge
stack [expr {$c4 + 0.22}] $mid(MNO)
stack [expr {$c4 + 0.22}] $mid(MPO)
m3v [expr {$c4 + 0.22}] [expr {$mid(MNO) - 0.2}] $height

# pg_b: NAND outputs, driver and select inverter gates
gate MPO $c4 [expr {$c4 - 0.75}]
gate MNO $c4 [expr {$c4 - 0.75}]
m3v [expr {$c4 - 0.75}] [expr {$pad(MNO) - 0.2}] [expr {$pad(MPO) + 0.2}]
via1 [expr {$c3 + 0.22}] $mid(MPA)
m2h $mid(MPA) [expr {$c3 + 0.09}] [expr {$c2 + 0.22}]
stack [expr {$c2 + 0.22}] $mid(MNA)
stack [expr {$c2 + 0.22}] $mid(MPA)
m3v [expr {$c2 + 0.22}] [expr {$mid(MNA) - 0.2}] [expr {$mid(MPA) + 0.2}]
gate MPS $s1 [expr {$s1 - 0.75}]
gate MNS $s1 [expr {$s1 - 0.75}]
m3v [expr {$s1 - 0.75}] [expr {$pad(MNS) - 0.2}] [expr {$pad(MPS) + 0.2}]
m2h $y_pg_b [expr {$c4 - 0.95}] [expr {$s1 - 0.55}]
foreach x [list [expr {$c4 - 0.75}] [expr {$c2 + 0.22}] [expr {$s1 - 0.75}]] { via2 $x $y_pg_b }

# por_n: NAND gates up to the north edge
gate MPP $c3 [expr {$c3 - 0.75}]
gate MNP $c3 [expr {$c3 - 0.75}]
m3v [expr {$c3 - 0.75}] [expr {$pad(MNP) - 0.2}] $height

# nand_mid between the series nfets
rect metal1 [expr {$c3 + 0.105}] [expr {$mid(MNP) - 0.15}] [expr {$c2 - 0.105}] [expr {$mid(MNP) + 0.15}]

# cmp: inverter drains to the NAND gates
stack [expr {$c1 + 0.645}] $mid(MNC)
stack [expr {$c1 + 0.645}] $mid(MPC)
m3v [expr {$c1 + 0.645}] [expr {$mid(MNC) - 0.2}] [expr {$mid(MPC) + 0.2}]
gate MPA $c2 [expr {$c2 - 0.75}]
gate MNA $c2 [expr {$c2 - 0.75}]
m3v [expr {$c2 - 0.75}] [expr {$pad(MNA) - 0.2}] [expr {$pad(MPA) + 0.2}]
m2h $y_cmp [expr {$c2 - 0.95}] [expr {$c1 + 0.845}]
via2 [expr {$c2 - 0.75}] $y_cmp
via2 [expr {$c1 + 0.645}] $y_cmp

# sel and sel_b: select inverter outputs, east on their own tracks
stack [expr {$s1 + 0.22}] $mid(MNS)
stack [expr {$s1 + 0.22}] $mid(MPS)
m3v [expr {$s1 + 0.22}] [expr {$mid(MNS) - 0.2}] [expr {$mid(MPS) + 0.2}]
gate MPT $s2 [expr {$s2 - 0.75}]
gate MNT $s2 [expr {$s2 - 0.75}]
m3v [expr {$s2 - 0.75}] [expr {$pad(MNT) - 0.2}] [expr {$pad(MPT) + 0.2}]
stack [expr {$s2 + 0.22}] $mid(MNT)
stack [expr {$s2 + 0.22}] $mid(MPT)
m3v [expr {$s2 + 0.22}] [expr {$mid(MNT) - 0.2}] [expr {$mid(MPT) + 0.2}]
m2h $y_sel [expr {$s1 + 0.02}] 57.0
m2h $y_sel_b [expr {$s2 + 0.02}] 56.08
via2 [expr {$s1 + 0.22}] $y_sel
via2 [expr {$s2 - 0.75}] $y_sel
via2 [expr {$s2 + 0.22}] $y_sel_b

# Second stage: M5 as two mirror units sharing out2, M6 the bias unit
set m5 19.4
set m6 17.2
nmos M5 4.0 4.0 $m5 2
pmos M6 4.0 4.0 $m6
to_vss [expr {$m5 - 4.29}] M5
to_vss [expr {$m5 + 4.29}] M5
to_vin [expr {$m6 - 2.145}] M6
rect metal1 [expr {$m5 - 4.09}] [expr {$pad(M5) - 0.115}] [expr {$m5 + 4.09}] [expr {$pad(M5) + 0.115}]

# out2: second stage drains to the inverter gates
set x_out2 19.37
stack $x_out2 3.0
stack $x_out2 23.0
m3v $x_out2 2.8 23.2
gate MPC $c1 [expr {$c1 - 1.1}]
gate MNC $c1 [expr {$c1 - 1.1}]
m3v [expr {$c1 - 1.1}] [expr {$pad(MNC) - 0.2}] [expr {$pad(MPC) + 0.2}]
m2h $y_out2 [expr {$c1 - 1.3}] [expr {$x_out2 + 0.2}]
via2 [expr {$c1 - 1.1}] $y_out2
via2 $x_out2 $y_out2

# Mirror: two W=4 L=4 units, drains inward, between dummies tied to vss
set d1 27.6
set m3 33.03
set m4 38.46
set d2 43.89
nmos DM1 4.0 4.0 $d1
nmos M3 4.0 4.0 $m3
nmos M4 4.0 4.0 $m4
nmos DM2 4.0 4.0 $d2
foreach x [list [expr {$d1 - 2.145}] [expr {$d1 + 2.145}] [expr {$m3 - 2.145}] \
               [expr {$m4 + 2.145}] [expr {$d2 - 2.145}] [expr {$d2 + 2.145}]] {
    to_vss $x M3
}

# Dummy gates to their inner stripes, the diode's gate to its drain, one gate line
set top_stripe [expr {$mid(M3) + 2.0}]
rect metal1 [expr {$d1 + 1.9}] [expr {$top_stripe - 0.05}] [expr {$d1 + 2.26}] [expr {$pad(M3) + 0.115}]
rect metal1 [expr {$d2 - 2.26}] [expr {$top_stripe - 0.05}] [expr {$d2 - 1.9}] [expr {$pad(M3) + 0.115}]
rect metal1 [expr {$m3 + 1.9}] [expr {$top_stripe - 0.05}] [expr {$m3 + 2.26}] [expr {$pad(M3) + 0.115}]
rect metal1 [expr {$m3 - 1.98}] [expr {$pad(M3) - 0.115}] [expr {$m4 + 1.98}] [expr {$pad(M3) + 0.115}]

# Input pair: D AA BB BB AA AA BB BB AA D on one W=5 L=1 device of 18 fingers, in its own
# n-well, with the ring on the tail
set pair_x 35.745
set pair_y 14.0
place XPAIR sky130_fd_pr__pfet_01v8_lvt {w 5.0 l 1.0 nf 18 viagl 100 viagr 100} $pair_x $pair_y
proc stripe {i} { global pair_x; expr {$pair_x - 11.61 + 1.29 * $i} }
proc finger {k} { global pair_x; expr {$pair_x - 10.965 + 1.29 * $k} }
set y_tail 15.6
set y_mirror 14.0
set y_out1 12.4
set y_vtap 16.82
set y_vref 11.18

# tail: sources, end dummies, ring and the tail unit above
foreach i {0 1 3 5 7 9 11 13 15 17 18} { via1 [stripe $i] $y_tail }
foreach x [list [expr {$pair_x - 12.18}] [expr {$pair_x + 12.18}]] { via1 $x $y_tail }
m2h $y_tail [expr {$pair_x - 12.35}] [expr {$pair_x + 12.35}]
rect metal1 [expr {[stripe 0] - 0.115}] [expr {$pair_y + 2.44}] [expr {[finger 0] - 0.3}] [expr {$pair_y + 2.935}]
rect metal1 [expr {[finger 17] + 0.3}] [expr {$pair_y + 2.44}] [expr {[stripe 18] + 0.115}] [expr {$pair_y + 2.935}]
set mt 22.63
pmos MT 4.0 4.0 $mt
to_vin [expr {$mt - 2.145}] MT
stack [expr {$mt + 2.145}] 23.0
m3v [expr {$mt + 2.145}] [expr {$y_tail - 0.2}] 23.2
via2 [expr {$mt + 2.145}] $y_tail

# vtap: A gates from the top contacts
foreach k {1 2 7 8 9 10 15 16} { via1 [finger $k] $y_vtap wide }

# vref: B gates from the bottom contacts, out to the west edge
foreach k {3 4 5 6 11 12 13 14} { via1 [finger $k] $y_vref wide }
m2h $y_vref 0 [expr {[finger 14] + 0.16}]

# mirror: A drains down to the diode and the other unit's gate
foreach i {2 8 10 16} { via1 [stripe $i] $y_mirror }
stack $m3 $pad(M3) wide
via2 $m3 $y_mirror
m3v $m3 [expr {$pad(M3) - 0.2}] [expr {$y_mirror + 0.2}]

# out1: B drains down to the other unit's drain and west to the second stage
foreach i {4 6 12 14} { via1 [stripe $i] $y_out1 }
stack [expr {$m4 - 2.145}] 4.0
via2 [expr {$m4 - 2.145}] $y_out1
m3v [expr {$m4 - 2.145}] 3.8 [expr {$y_out1 + 0.2}]
set x_gate5 [expr {$m5 - 2.145}]
stack $x_gate5 $pad(M5) wide
via2 $x_gate5 $y_out1
m3v $x_gate5 [expr {$pad(M5) - 0.2}] [expr {$y_out1 + 0.2}]

# vbp: tail, second-stage and hysteresis sources from the bias line
set mh 34.63
pmos MH 0.42 16.0 $mh
to_vin [expr {$mh - 8.145}] MH
set x_vbp 30.0
set x_vbp_pin 28.0
foreach {x name} [list $m6 M6 $mt MT $x_vbp MH] {
    via1 $x $pad($name) wide
    m2v $x $y_vbp $pad($name)
}
m2h $y_vbp [expr {$m6 - 0.15}] [expr {$x_vbp + 0.15}]
via2 $x_vbp_pin $y_vbp
m3v $x_vbp_pin [expr {$y_vbp - 0.2}] $height

# East well: hysteresis steering switches and the tap switches, gate contacts on top,
# with the tap switches' nfets below them
set y_east 15.0
set y_tgn 11.6
set mhf 50.55
set mhr 52.13
set tgr 54.3
set tgf 55.88
rect nwell 0.2 20.125 $width 25.97
rect nwell 49.495 13.87 56.935 20.2
foreach {name x} [list MHF $mhf MHR $mhr MPR $tgr MPF $tgf] {
    place $name sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 botc 0} $x $y_east
}
foreach {name x} [list MNR $tgr MNF $tgf] {
    place $name sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 topc 0} $x $y_tgn
}
set east_mid [expr {$y_east - 0.18}]
set east_pad [expr {$y_east + 0.35}]
set tgn_mid [expr {$y_tgn + 0.155}]
set tgn_pad [expr {$y_tgn - 0.33}]

# mirror and out1 buses east to the steering drains
m2h $y_mirror [expr {[stripe 2] - 0.13}] [expr {$mhf - 0.09}]
via1 [expr {$mhf - 0.22}] $y_mirror
rect metal1 [expr {$mhf - 0.335}] [expr {$y_mirror - 0.16}] [expr {$mhf - 0.105}] $east_mid
m2h $y_out1 [expr {$x_gate5 - 0.2}] [expr {$mhr + 0.35}]
via1 [expr {$mhr + 0.22}] $y_out1
rect metal1 [expr {$mhr + 0.105}] [expr {$y_out1 - 0.16}] [expr {$mhr + 0.335}] $east_mid

# hyst: long source from vbp to the steering switches' common stripe
set x_hyst [expr {($mhf + $mhr) / 2}]
rect metal1 [expr {$mhf + 0.105}] [expr {$east_mid - 0.21}] [expr {$mhr - 0.105}] [expr {$east_mid + 0.21}]
stack $x_hyst $east_mid
stack [expr {$mh + 8.145}] $mid(MH)
m3v [expr {$mh + 8.145}] [expr {$y_hyst - 0.15}] [expr {$mid(MH) + 0.2}]
m3h $y_hyst [expr {$mh + 7.995}] [expr {$x_hyst + 0.15}]
m3v $x_hyst [expr {$east_mid - 0.2}] [expr {$y_hyst + 0.15}]

# Tap switches: tap_rise, vtap and tap_fall stripes joined north to south
foreach x [list [expr {$tgr - 0.22}] [expr {$tgr + 0.22}] [expr {$tgf + 0.22}]] {
    rect metal1 [expr {$x - 0.115}] [expr {$tgn_mid + 0.1}] [expr {$x + 0.115}] [expr {$east_mid - 0.1}]
}
rect metal1 [expr {$tgr + 0.105}] [expr {$east_mid - 0.21}] [expr {$tgf - 0.105}] [expr {$east_mid + 0.21}]
rect metal1 [expr {$tgr + 0.105}] [expr {$tgn_mid - 0.21}] [expr {$tgf - 0.105}] [expr {$tgn_mid + 0.21}]
set x_vtap [expr {($tgr + $tgf) / 2}]
m2h $y_vtap [expr {[finger 1] - 0.16}] [expr {$x_vtap + 0.15}]
m2v $x_vtap $east_mid $y_vtap
via1 $x_vtap $east_mid
via1 [expr {$tgr - 0.22}] $y_rise
m2h $y_rise [expr {$tgr - 0.35}] $width
via1 [expr {$tgf + 0.22}] $y_fall
m2h $y_fall [expr {$tgf + 0.09}] $width

# Switch gates down to the sel and sel_b tracks
foreach {x track} [list $mhf $y_sel_b $mhr $y_sel $tgr $y_sel $tgf $y_sel_b] {
    rect metal1 [expr {$x - 0.145}] [expr {$east_pad - 0.115}] [expr {$x + 0.145}] [expr {$east_pad + 0.115}]
    stack $x $east_pad wide
    via2 $x $track
    m3v $x [expr {$track - 0.2}] [expr {$east_pad + 0.2}]
}
foreach {x to track} [list $tgr [expr {$tgr - 0.9}] $y_sel_b $tgf [expr {$tgf + 0.92}] $y_sel] {
    rect metal1 $x [expr {$tgn_pad - 0.115}] $to [expr {$tgn_pad + 0.115}]
    stack $to $tgn_pad wide
    via2 $to $track
    m3v $to [expr {$track - 0.2}] [expr {$tgn_pad + 0.2}]
}

# Vias over the finished metal
foreach v $vias { rect {*}$v }

# Ports on the edges
proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
pin vss metal1 0.3 0.6
pin vin metal1 0.3 26.1
pin pg metal3 [expr {$c4 + 0.22}] [expr {$height - 0.2}]
pin por_n metal3 [expr {$c3 - 0.75}] [expr {$height - 0.2}]
pin vbp metal3 $x_vbp_pin [expr {$height - 0.2}]
pin vref metal2 0.2 $y_vref
pin tap_rise metal2 [expr {$width - 0.2}] $y_rise
pin tap_fall metal2 [expr {$width - 0.2}] $y_fall

# Save the cell, its device cells and the GDS
select top cell
puts "gruldo_pgcomp: done, [llength $vias] vias"
writeall force
gds write gruldo_pgcomp.gds
quit -noprompt
