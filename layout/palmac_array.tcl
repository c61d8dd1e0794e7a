drc off
file mkdir build/layout
cd build/layout
load palmac_array -silent

# switch sizes (um), kept equal to the schematic's
set transfer_width 30
set transfer_p_width 30
set sample_width 20
set reset_n_width 36
set reset_p_width 24
set tie_width 2
set gate_n {1 2}
set gate_p {1.5 3}

# field: unit pitch 9 um, inner 8 x 8 units with a ring of dummies
set pitch 9.0
set plate 7.4
set field_x 44.8
set field_y 51.5
set cell_width 10.0
set track_y0 13.5
set track_pitch 0.8

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect metal5 [expr {$x - 0.71}] [expr {$y - 0.71}] [expr {$x + 0.71}] [expr {$y + 0.71}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make
}

proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    select clear
}

proc mirror {x} { return [expr {160.0 - $x}] }

# unit positions (row, column) of every inner unit: input i's two-unit capacitors are point
# symmetric about the centre, the n side mirrors the p side, and each one-unit pair is point
# symmetric; the feedback units fill rows 3 and 4 around two vss dummies
set order {3 4 2 5 1 6 0 7}
for {set i 0} {$i < 8} {incr i} {
    set r [expr {$i % 2}]
    set c [expr {$i / 2}]
    set unit($r,$c) [list sp bot_p2_$i]
    set unit([expr {7 - $r}],[expr {7 - $c}]) [list sp bot_p2_$i]
    set unit($r,[expr {7 - $c}]) [list sn bot_n2_$i]
    set unit([expr {7 - $r}],$c) [list sn bot_n2_$i]
    set c [lindex $order $i]
    set unit(2,$c) [list sp bot_p1_$i]
    set unit(5,[expr {7 - $c}]) [list sn bot_n1_$i]
}
foreach {r c} {3 0 4 7 3 1 4 6 3 2 4 5 3 3} {
    set unit($r,$c) {x_p outp}
    set unit($r,[expr {7 - $c}]) {x_n outn}
}
set unit(4,3) {vss vss}
set unit(4,4) {vss vss}

proc unit_x {c} { return [expr {$::field_x + $::pitch * $c}] }
proc unit_y {r} { return [expr {$::field_y + $::pitch * $r}] }

# mim units
for {set r -1} {$r <= 8} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        set x [unit_x $c]
        set y [unit_y $r]
        rect metal3 $x $y [expr {$x + $plate}] [expr {$y + $plate}]
        rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 7.2}] [expr {$y + 7.2}]
        rect mimcapcontact [expr {$x + 0.4}] [expr {$y + 0.4}] [expr {$x + 7.0}] [expr {$y + 7.0}]
        rect metal4 [expr {$x + 0.395}] [expr {$y + 0.395}] [expr {$x + 7.005}] [expr {$y + 7.005}]
    }
}

# dummy ring: plates joined in metal3 and metal4, tied to vss so that the
# edge units see the same fixed neighbour as the inner ones
proc ring_strap {r1 c1 r2 c2} {
    set x [unit_x $c1]
    set y [unit_y $r1]
    if {$r1 == $r2} {
        rect metal3 [expr {$x + 7.3}] [expr {$y + 2.7}] [expr {$x + 9.1}] [expr {$y + 4.7}]
        rect metal4 [expr {$x + 7.0}] [expr {$y + 2.7}] [expr {$x + 9.4}] [expr {$y + 4.7}]
    } else {
        rect metal3 [expr {$x + 2.7}] [expr {$y + 7.3}] [expr {$x + 4.7}] [expr {$y + 9.1}]
        rect metal4 [expr {$x + 2.7}] [expr {$y + 7.0}] [expr {$x + 4.7}] [expr {$y + 9.4}]
    }
}
foreach r {-1 8} {
    for {set c -1} {$c < 8} {incr c} { ring_strap $r $c $r [expr {$c + 1}] }
}
foreach c {-1 8} {
    for {set r -1} {$r < 8} {incr r} { ring_strap $r $c [expr {$r + 1}] $c }
}
via3 [expr {[unit_x -1] + 8.2}] [expr {[unit_y -1] + 3.7}]

# inner dummies: bottom plate to top plate through a tab, top plate through the gap above
# row 4 to the ring; metal3 keeps 1.34 um from every other mim cap, so the link is metal4
set band [expr {[unit_y 4] + 8.05}]
rect metal4 [expr {[unit_x -1] + 4.0}] $band [expr {[unit_x 8] + 3.4}] [expr {$band + 0.3}]
foreach c {3 4} {
    set x [expr {[unit_x $c] + 3.7}]
    set y [unit_y 4]
    rect metal4 [expr {$x - 0.5}] [expr {$y + 6.9}] [expr {$x + 0.5}] [expr {$band + 0.3}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.1}]
    via3 $x [expr {$y - 0.2}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.6}]
}

# ring to the vss tap strip, in metal4 down the left side
set y [expr {[unit_y -1] + 3.2}]
rect metal4 -1.9 $y [expr {[unit_x -1] + 2.0}] [expr {$y + 1.0}]
rect metal4 -1.9 0.0 -1.1 [expr {$y + 1.0}]
via3 -1.5 0.25
via2 -1.5 0.25
via1 -1.5 0.25
rect metal1 -1.8 -0.2 0.4 0.6

# top plates: two metal5 lines over each row, via4 onto each unit
set left_end 24.4
set right_end [mirror $left_end]
for {set r 0} {$r < 8} {incr r} {
    if {$r == 3 || $r == 4} { set nets {x_p x_n} ; set start 28.6 } else { set nets {sp sn} ; set start $left_end }
    set y [unit_y $r]
    set lowest 1e9
    set highest -1e9
    for {set c 0} {$c < 8} {incr c} {
        set x [expr {[unit_x $c] + 3.7}]
        set top [lindex $unit($r,$c) 0]
        if {$top eq [lindex $nets 0]} {
            via4 $x [expr {$y + 1.7}]
            set highest [expr {max($highest, $x)}]
        } elseif {$top eq [lindex $nets 1]} {
            via4 $x [expr {$y + 5.7}]
            set lowest [expr {min($lowest, $x)}]
        }
    }
    if {$highest > 0} { rect metal5 $start [expr {$y + 0.9}] [expr {$highest + 0.8}] [expr {$y + 2.5}] }
    if {$lowest < 1e9} { rect metal5 [expr {$lowest - 0.8}] [expr {$y + 4.9}] [mirror $start] [expr {$y + 6.5}] }
}

# spines: sp and sn the whole height, x_p and x_n over rows 3 and 4
foreach x1 [list $left_end [expr {[mirror $left_end] - 1.6}]] {
    rect metal5 $x1 20.2 [expr {$x1 + 1.6}] [expr {[unit_y 7] + 6.5}]
}
rect metal5 28.6 [expr {[unit_y 3] + 0.9}] 30.2 [expr {[unit_y 4] + 2.5}]
rect metal5 [mirror 30.2] [expr {[unit_y 3] + 4.9}] [mirror 28.6] [expr {[unit_y 4] + 6.5}]

# bottom plates: one metal2 line per unit under its column, via2 onto a tab below the plate
proc slot_x {r c} { return [expr {[unit_x $c] + 0.9 + 0.8 * $r}] }
set nets {}
for {set m 0} {$m < 16} {incr m} {
    set i [expr {$m / 2}]
    set k [expr {$m % 2 + 1}]
    lappend nets bot_p${k}_$i bot_n${k}_$i
}
lappend nets outp outn
set t 0
foreach net $nets {
    set track($net) [expr {$track_y0 + $track_pitch * $t}]
    set reach($net) {}
    incr t
}
set field_lines {}
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 8} {incr c} {
        set net [lindex $unit($r,$c) 1]
        if {$net eq "vss"} continue
        set x [slot_x $r $c]
        set y [unit_y $r]
        rect metal3 [expr {$x - 0.2}] [expr {$y - 0.45}] [expr {$x + 0.2}] [expr {$y + 0.1}]
        via2 $x [expr {$y - 0.25}]
        rect metal2 [expr {$x - 0.07}] [expr {$track($net) - 0.1}] [expr {$x + 0.07}] [expr {$y - 0.2}]
        via2 $x $track($net)
        lappend reach($net) $x
        lappend field_lines $x
    }
}

proc free_x {x} {
    foreach line $::field_lines {
        if {abs($x - $line) < 0.5} { return 0 }
    }
    return 1
}

# tap strips and well of the gate row
rect psubdiff 0.2 -0.2 159.8 0.6
rect psubdiffcont 0.35 -0.1 159.65 0.07
rect locali 0.2 -0.2 159.8 0.6
rect viali 0.3 0.3 159.7 0.47
rect metal1 0.2 -0.2 159.8 0.6
rect nwell 0.0 6.5 160.0 12.0
rect nsubdiff 0.3 10.9 159.7 11.7
rect nsubdiffcont 0.45 11.0 159.55 11.17
rect locali 0.3 10.9 159.7 11.7
rect viali 0.4 11.4 159.6 11.57
rect metal1 0.3 10.9 159.7 11.7
pin vss metal1 80 -0.2 81 0.6
pin vdd metal1 80 10.9 81 11.7

# gate cells: per input and weight bit, the p-side and n-side gates of each role sit in
# adjacent columns, so each gate line joins its two devices with a short jumper. The n-side
# device mirrors the p-side one, drains facing, so that each jumper couples to its p and n
# bottom plates alike.
set rail_y {vcm 4.0 inp 4.6 inn 5.2 bot_n 5.8 bot_p 6.4}
set roles {thru cross park}
foreach k {0 1} {
    set wn [lindex $gate_n $k]
    set wp [lindex $gate_p $k]
    set ndef($k) [device nfet_01v8_lvt w $wn l 0.15 nf 1 guard 0 topc 0 botc 1]
    set pdef($k) [device pfet_01v8_lvt w $wp l 0.35 nf 1 guard 0 topc 1 botc 0]
}
rect metal2 -18.6 3.85 178.6 4.15
pin vcm metal2 80 3.85 81 4.15
for {set i 0} {$i < 8} {incr i} {
    set x0 [expr {20.0 * $i + 0.2}]
    rect metal2 $x0 4.45 [expr {$x0 + 19.6}] 4.75
    rect metal2 $x0 5.05 [expr {$x0 + 19.6}] 5.35
    pin inp\[$i\] metal2 [expr {$x0 + 9.3}] 4.45 [expr {$x0 + 10.3}] 4.75
    pin inn\[$i\] metal2 [expr {$x0 + 9.3}] 5.05 [expr {$x0 + 10.3}] 5.35
}
for {set m 0} {$m < 16} {incr m} {
    set i [expr {$m / 2}]
    set k [expr {$m % 2}]
    set wn [lindex $gate_n $k]
    set wp [lindex $gate_p $k]
    set x0 [expr {$cell_width * $m}]
    set bot_p bot_p[expr {$k + 1}]_$i
    set bot_n bot_n[expr {$k + 1}]_$i
    rect metal2 [expr {$x0 + 0.2}] 5.65 [expr {$x0 + 9.8}] 5.95
    rect metal2 [expr {$x0 + 0.2}] 6.25 [expr {$x0 + 9.8}] 6.55
    set pad_p [expr {6.9 + $wp + 0.205}]
    for {set j 0} {$j < 6} {incr j} {
        set x [expr {$x0 + 0.8 + 1.6 * $j}]
        set role [lindex $roles [expr {$j / 2}]]
        set side [expr {$j % 2}]
        place $ndef($k) $x [expr {1.6 + $wn / 2.0 - 0.155}]
        place $pdef($k) $x [expr {6.9 + $wp / 2.0 + 0.18}]
        rect metal1 [expr {$x - 0.385}] 1.7 [expr {$x - 0.155}] [expr {6.8 + $wp}]
        rect metal1 [expr {$x + 0.155}] 1.7 [expr {$x + 0.385}] [expr {6.8 + $wp}]
        switch $role {
            thru { set source [expr {$side ? "inn" : "inp"}] }
            cross { set source [expr {$side ? "inp" : "inn"}] }
            park { set source vcm }
        }
        set drain [expr {$side ? -0.27 : 0.27}]
        via1 [expr {$x - $drain}] [dict get $rail_y $source]
        via1 [expr {$x + $drain}] [dict get $rail_y [expr {$side ? "bot_n" : "bot_p"}]]
        if {$side} {
            set xa [expr {$x - 1.6}]
            rect metal1 [expr {$xa - 0.145}] 1.21 [expr {$x + 0.145}] 1.44
            pin ${role}${k}\[$i\] metal1 [expr {$xa + 0.3}] 1.21 [expr {$x - 0.3}] 1.44
            rect metal1 [expr {$xa - 0.155}] $pad_p [expr {$x + 0.155}] [expr {$pad_p + 0.23}]
            pin ${role}${k}b\[$i\] metal1 [expr {$xa + 0.3}] $pad_p [expr {$x - 0.3}] [expr {$pad_p + 0.23}]
        }
    }

    # bottom-plate nodes up to their tracks: metal3 out of the cell, metal2 in the channel
    set used {}
    foreach net [list $bot_p $bot_n] y [list 6.4 5.8] side {0 1} {
        set found ""
        for {set step 10} {$step <= 190} {incr step} {
            set x [expr {$x0 + 0.05 * $step}]
            if {![free_x $x]} continue
            set clear 1
            foreach other $used { if {abs($x - $other) < 0.8} { set clear 0 } }
            for {set j $side} {$j < 6} {incr j 2} {
                if {abs($x - ($x0 + 0.8 + 1.6 * $j + ($side ? -0.27 : 0.27))) < 0.4} { set clear 0 }
            }
            if {$clear} { set found $x ; break }
        }
        if {$found eq ""} { error "no free column for $net" }
        lappend used $found
        set x $found
        via2 $x $y
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] 12.65
        via2 $x 12.5
        rect metal2 [expr {$x - 0.07}] 12.4 [expr {$x + 0.07}] [expr {$track($net) + 0.1}]
        via2 $x $track($net)
        lappend reach($net) $x
    }
}

# summing, transfer and reset switches at the two ends of the gate row
set sample_def [device nfet_01v8_lvt w $sample_width l 0.15 nf 1 guard 1 topc 0 botc 1]
set transfer_def [device nfet_01v8_lvt w $transfer_width l 0.15 nf 1 guard 1 topc 0 botc 1]
set transfer_p_def [device pfet_01v8_lvt w $transfer_p_width l 0.35 nf 1 guard 1 topc 0 botc 1]
set reset_n_def [device nfet_01v8_lvt w $reset_n_width l 0.15 nf 1 guard 1 topc 0 botc 1]
set reset_p_def [device pfet_01v8 w $reset_p_width l 0.15 nf 1 guard 1 topc 0 botc 1]
set tie_def [device nfet_01v8_lvt w $tie_width l 0.15 nf 1 guard 1 topc 0 botc 1]

set reset_n_y [expr {1.0 + $reset_n_width / 2.0}]

set phase_rail {phi1e -3.0 phi2e -3.6 rst -4.2 rstb -4.8}
dict for {net y} $phase_rail {
    set end [expr {$net in {rst rstb} ? 35.0 : 19.0}]
    rect metal2 [expr {-$end}] [expr {$y - 0.15}] [expr {160.0 + $end}] [expr {$y + 0.15}]
    pin $net metal2 80 [expr {$y - 0.15}] 81 [expr {$y + 0.15}]
}
rect metal2 -22.2 -5.55 182.2 -5.25
pin phi2eb metal2 80 -5.55 81 -5.25

foreach side {p n} {
    if {$side eq "p"} { set fx {x {return $x}} } else { set fx {x {return [expr {160.0 - $x}]}} }
    set sample_x [apply $fx -18.0]
    set transfer_x [apply $fx -14.0]
    set reset_n_x [apply $fx -10.0]
    set reset_p_x [apply $fx -6.0]
    set tie_x [apply $fx -26.0]
    set out_n_x [apply $fx -30.0]
    set out_p_x [apply $fx -34.0]
    place $sample_def $sample_x 13.0
    place $transfer_def $transfer_x [expr {3.0 + $transfer_width / 2.0}]
    place $reset_n_def $reset_n_x $reset_n_y
    place $reset_p_def $reset_p_x 13.5
    place $tie_def $tie_x 12.5
    place $reset_n_def $out_n_x $reset_n_y
    place $reset_p_def $out_p_x 13.5
    set transfer_p_x [apply $fx -22.0]
    place $transfer_p_def $transfer_p_x [expr {3.0 + $transfer_p_width / 2.0}]

    # terminals: vcm and the top plates on the sample switch, the virtual ground on the
    # transfer switch and the inner reset gate
    via1 [apply $fx -18.22] 4.0
    rect metal2 [apply $fx -18.0] 20.85 [apply $fx -13.6] 21.15
    via1 [apply $fx -17.78] 21.0
    via1 [apply $fx -13.78] 21.0
    rect metal2 [apply $fx -14.3] 14.85 [apply $fx -5.6] 15.15
    via1 [apply $fx -14.22] 15.0
    via1 [apply $fx -9.78] 15.0
    via1 [apply $fx -5.78] 15.0
    pin x_$side metal2 [apply $fx -12.0] 14.85 [apply $fx -11.0] 15.15

    # reset T-switch, its outer gate and output kept beyond the transfer pfet
    rect metal2 [apply $fx -34.0] 11.85 [apply $fx -6.0] 12.15
    foreach x {-33.78 -29.78 -25.78 -10.22 -6.22} { via1 [apply $fx $x] 12.0 }
    rect metal2 [apply $fx -34.4] 15.85 [apply $fx -30.0] 16.15
    via1 [apply $fx -34.22] 16.0
    via1 [apply $fx -30.22] 16.0
    pin out$side metal2 [apply $fx -32.5] 15.85 [apply $fx -31.5] 16.15

    # tie to vcm in metal3, across the middle node
    via1 [apply $fx -26.22] 13.3
    rect metal2 [apply $fx -26.94] 13.15 [apply $fx -26.06] 13.45
    via2 [apply $fx -26.8] 13.3
    rect metal3 [apply $fx -26.95] 4.0 [apply $fx -26.65] 13.3
    via2 [apply $fx -26.8] 4.0
    rect metal2 [apply $fx -27.0] 3.85 [apply $fx -18.6] 4.15

    # transfer pfet beside the sample switch, its well tied to the vdd strip in metal2
    rect metal2 [apply $fx -21.84] 20.85 [apply $fx -18.0] 21.15
    via1 [apply $fx -21.68] 21.0
    rect metal2 [apply $fx -22.48] 14.85 [apply $fx -14.3] 15.15
    via1 [apply $fx -22.32] 15.0
    rect metal1 [apply $fx -22.1] -5.71 [apply $fx -21.9] 2.9
    via1 $transfer_p_x -5.4
    rect locali [apply $fx -21.195] 11.0 [apply $fx -20.7] 11.6
    rect viali [apply $fx -20.97] 11.215 [apply $fx -20.8] 11.385
    via1 [apply $fx -20.88] 11.3
    rect metal2 [apply $fx -33.04] 11.15 [apply $fx 0.76] 11.45
    via1 [apply $fx 0.6] 11.3

    # outer reset pfet's well onto the same vdd line
    rect locali [apply $fx -33.295] 11.0 [apply $fx -32.7] 11.6
    rect viali [apply $fx -32.97] 11.215 [apply $fx -32.8] 11.385
    via1 [apply $fx -32.88] 11.3

    # gates down to the phase rails
    set reset_n_pad [expr {$reset_n_y - $reset_n_width / 2.0 - 0.19}]
    set reset_p_pad [expr {13.5 - $reset_p_width / 2.0 - 0.16}]
    set tie_pad [expr {12.5 - $tie_width / 2.0 - 0.19}]
    foreach x [list $sample_x $transfer_x $reset_n_x $reset_p_x $out_n_x $out_p_x $tie_x] \
            net {phi1e phi2e rst rstb rst rstb rstb} \
            pad [list 2.81 2.81 $reset_n_pad $reset_p_pad $reset_n_pad $reset_p_pad $tie_pad] {
        set y [dict get $phase_rail $net]
        rect metal1 [expr {$x - 0.1}] [expr {$y - 0.16}] [expr {$x + 0.1}] $pad
        via1 $x $y
    }

    # guard rings: nfets to the vss strip, the pfets to the vdd strip, in local interconnect
    rect locali [apply $fx -31.0] 0.15 [apply $fx 0.5] 0.45
    foreach x [list $sample_x $transfer_x] { rect locali [expr {$x - 0.3}] 0.15 [expr {$x + 0.3}] 2.3 }
    rect locali [expr {$tie_x - 0.3}] 0.15 [expr {$tie_x + 0.3}] 10.9
    rect locali [apply $fx -5.2] 11.0 [apply $fx 0.5] 11.5

    # output track down to the outer reset gate
    set x [apply $fx -32.0]
    lappend reach(out$side) $x
    rect metal3 [expr {$x - 0.15}] 15.85 [expr {$x + 0.15}] [expr {$track(out$side) + 0.15}]
    via2 $x 16.0

    # top plates down to the sample and transfer switches
    set x [apply $fx -16.0]
    rect metal5 [expr {min($x, [apply $fx 26.0]) - 0.8}] 20.2 [expr {max($x, [apply $fx 26.0]) + 0.8}] 21.8
    via4 $x 21.0
    via3 $x 21.0
    via2 $x 21.0

    # virtual ground from its spine in metal4
    set y [expr {[unit_y 3] + ($side eq "p" ? 1.7 : 5.7)}]
    set xs [apply $fx 29.4]
    via4 $xs $y
    set xv [apply $fx -7.0]
    rect metal4 [expr {min($xs, $xv) - 0.4}] [expr {$y - 0.4}] [expr {max($xs, $xv) + 0.4}] [expr {$y + 0.4}]
    rect metal4 [expr {$xv - 0.4}] 14.8 [expr {$xv + 0.4}] [expr {$y + 0.4}]
    via3 $xv 15.0
    via2 $xv 15.0
}

# channel tracks in metal3
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set y $track($net)
    rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

select top cell
box values 0 0 0 0
save palmac_array
writeall force
gds write palmac_array.gds
quit -noprompt
