# Change amplifier layout

namespace eval change_amp {
    # Set the unit capacitor pitch
    variable pitch_x 7.0
    variable pitch_y 5.54

    # Set the device rows
    variable row_n 3.2
    variable row_p 10.4

    # Reset drive, routed in met1 under met2 shields
    variable shielded {rstb rstbb gate}

    # Set the routing tracks
    variable tracks
    array set tracks {
        bottom,vdiff 0.5  bottom,vpr 1.0  bottom,sleep 2.0  bottom,rstb 2.5  bottom,rstbb 2.5
        middle,ncas 7.0   middle,rstbb 7.5  middle,gate 8.0  middle,out 8.5  middle,fg 9.0
        middle,samp 9.5
        top,rstb 14.3     top,rstbb 14.8  top,gate 15.3  top,sleep 15.8  top,fg 16.3
    }
    variable rstb_pin_y 2.5

    # List the terminal offsets (width, strip a x, strip b x, strip y, gate x, gate y)
    variable shapes
    array set shapes {
        p22    {3.43 0.57 2.86 1.475 1.715 2.795}
        p084   {1.58 0.57 1.01 0.895 0.79 1.635}
        p064   {1.58 0.57 1.01 0.795 0.79 1.435}
        p074   {1.58 0.57 1.01 0.845 0.79 1.535}
        p042   {1.58 0.57 1.01 0.685 0.79 1.215}
        p042l1 {2.43 0.57 1.86 0.685 1.215 1.215}
        n042p  {1.58 0.57 1.01 0.995 0.79 0.51}
        h084   {1.58 0.57 1.01 0.895 0.79 1.635}
        h042   {1.58 0.57 1.01 0.685 0.79 1.215}
        n14    {5.43 0.57 4.86 1.285 2.715 0.51}
        n21    {2.43 0.57 1.86 1.785 1.215 0.51}
        n042l1 {2.43 0.57 1.86 0.995 1.215 0.51}
        n042   {1.58 0.57 1.01 0.995 0.79 0.51}
    }
}

proc change_amp_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc change_amp_rect {layer x1 y1 x2 y2} {
    set xa [change_amp_snap [expr {min($x1, $x2)}]]
    set xb [change_amp_snap [expr {max($x1, $x2)}]]
    set ya [change_amp_snap [expr {min($y1, $y2)}]]
    set yb [change_amp_snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Draw a contact centred on a point
proc change_amp_contact {type x y size} {
    set half [expr {$size / 2.0}]
    change_amp_rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop a via1 on a source or drain strip
proc change_amp_via1 {x y} {
    change_amp_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    change_amp_contact m2contact $x $y 0.26
}

# Drop a via1 on a gate strip
proc change_amp_gate_via1 {x y} {
    change_amp_rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    change_amp_contact m2contact $x $y 0.26
}

proc change_amp_vertical {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    change_amp_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc change_amp_horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    change_amp_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Drop a via2 from met3 to met2
proc change_amp_via2 {x y} {
    change_amp_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    change_amp_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    change_amp_contact m3contact $x $y 0.28
}

proc change_amp_place {name generator x y parameters} {
    box values 0 0 0 0
    box position [change_amp_snap $x]um [change_amp_snap $y]um
    magic::gencell sky130::$generator $name {*}$parameters
}

# Place a transistor and note its stubs to the channel tracks
proc change_amp_transistor {name kind x terminals} {
    upvar 1 stubs stubs ties ties

    lassign $::change_amp::shapes($kind) width ax bx sy gx gy
    set pfet [expr {[string index $kind 0] in {p h}}]
    set strip_channel middle
    set gate_channel [expr {$pfet ? "top" : "bottom"}]
    if {$kind eq "n042p"} {
        # An nfet in a gap of the pfet well, with its gate led down to the middle
        # channel and its strips up to the top one
        set y $::change_amp::row_p
        set generator sky130_fd_pr__nfet_01v8
        set gate_contacts {topc 0 botc 1}
        set strip_channel top
        set gate_channel middle
    } elseif {[string index $kind 0] eq "h"} {
        set y $::change_amp::row_p
        set generator sky130_fd_pr__pfet_01v8_hvt
        set gate_contacts {topc 1 botc 0}
    } elseif {$pfet} {
        set y $::change_amp::row_p
        set generator sky130_fd_pr__pfet_01v8
        set gate_contacts {topc 1 botc 0}
    } else {
        set y $::change_amp::row_n
        set generator sky130_fd_pr__nfet_01v8
        set gate_contacts {topc 0 botc 1}
    }
    switch $kind {
        p22    {set parameters {w 2 l 2}}
        p084   {set parameters {w 0.84 l 0.15}}
        p064   {set parameters {w 0.64 l 0.15}}
        p074   {set parameters {w 0.74 l 0.15}}
        p042   {set parameters {w 0.42 l 0.15}}
        n042p  {set parameters {w 0.42 l 0.15}}
        h084   {set parameters {w 0.84 l 0.15}}
        h042   {set parameters {w 0.42 l 0.15}}
        p042l1 {set parameters {w 0.42 l 1}}
        n14    {set parameters {w 1 l 4}}
        n21    {set parameters {w 2 l 1}}
        n042l1 {set parameters {w 0.42 l 1}}
        n042   {set parameters {w 0.42 l 0.15}}
    }
    change_amp_place $name $generator $x $y [concat $parameters {nf 1 guard 1} $gate_contacts]

    # Note the ring ties to the rail below it
    # The nfet in the pfet row sits on the vdda rail, so its ring meets the substrate only.
    if {$kind ne "n042p"} {
        foreach offset [list 0.3 [expr {$width / 2.0}] [expr {$width - 0.3}]] {
            lappend ties [list [expr {$x + $offset}] $y]
        }
    }

    lassign $terminals a b g
    foreach {net strip_x} [list $a $ax $b $bx] {
        set tx [expr {$x + $strip_x}]
        set ty [expr {$y + $sy}]
        if {$net eq "tie"} {
            if {$pfet} {
                # Run the pfet source down onto vdda
                change_amp_rect metal1 [expr {$tx - 0.115}] $y [expr {$tx + 0.115}] [expr {$ty}]
            } else {
                # Bridge the nfet source to its ring, because the gate strip blocks the way down
                change_amp_rect metal1 [expr {$x - 0.145}] [expr {$ty - 0.145}] [expr {$tx + 0.115}] [expr {$ty + 0.145}]
                change_amp_contact viali $x $ty 0.17
            }
            continue
        }
        if {$net in $::change_amp::shielded} {
            lappend stubs [list $strip_channel $net $tx $ty metal1]
        } else {
            change_amp_via1 $tx $ty
            lappend stubs [list $strip_channel $net $tx $ty metal2]
        }
    }
    set tx [expr {$x + $gx}]
    set ty [expr {$y + $gy}]
    set channel $gate_channel
    if {$g in $::change_amp::shielded} {
        lappend stubs [list $channel $g $tx $ty metal1]
    } else {
        change_amp_gate_via1 $tx $ty
        lappend stubs [list $channel $g $tx $ty metal2]
    }
}

# Jump a met1 line across a met1 track in li
proc change_amp_li_jumper {x y1 y2} {
    foreach y [list $y1 $y2] {
        change_amp_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        change_amp_contact viali $x $y 0.17
    }
    change_amp_rect locali [expr {$x - 0.085}] [expr {$y1 - 0.165}] [expr {$x + 0.085}] [expr {$y2 + 0.165}]
}

# Cut spans of a rail around the met1 lines that cross it
proc change_amp_cuts {crossings} {
    set cuts {}
    foreach x [lsort -real $crossings] {
        set a [expr {$x - 0.27}]
        set b [expr {$x + 0.27}]
        if {[llength $cuts] && $a - [lindex $cuts end 1] < 0.6} {
            lset cuts end 1 $b
        } else {
            lappend cuts [list $a $b]
        }
    }
    return $cuts
}

# Draw a rail in pieces between its cuts
proc change_amp_rail {y x1 x2 cuts} {
    set start $x1
    foreach cut $cuts {
        lassign $cut a b
        change_amp_horizontal metal1 $y $start $a
        set start $b
    }
    change_amp_horizontal metal1 $y $start $x2
}

proc change_amp_unit {name column row} {
    change_amp_place $name sky130_fd_pr__cap_mim_m3_1 \
        [expr {$column * $::change_amp::pitch_x}] [expr {$row * $::change_amp::pitch_y}] {w 4 l 4}
}

proc change_amp_pin {name layer x1 y1 x2 y2 index} {
    change_amp_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
    port make $index
}

proc draw_change_amp {} {
    upvar #0 ::change_amp::tracks tracks
    set px $::change_amp::pitch_x
    set py $::change_amp::pitch_y
    set yn $::change_amp::row_n
    set yp $::change_amp::row_p

    load change_amp
    select top cell
    box values 0 0 0 0

    # Place the nfet row
    set stubs {}
    set ties {}
    change_amp_transistor XMD2 n042l1 5.3   {tie rstbb rstb}
    change_amp_transistor XMD4 n042   8.73  {tie gate rstbb}
    change_amp_transistor XMS  n042l1 10.91 {tie out sleep}
    change_amp_transistor XMN1 n14    13.94 {tie ncas vdiff}
    change_amp_transistor XMN2 n14    19.97 {tie ncas vdiff}
    change_amp_transistor XMC  n21    26.0  {ncas out vpr}

    # Place the pfet row with the input pfets at the right
    change_amp_transistor XMD1 p042l1 5.3   {tie rstbb rstb}
    change_amp_transistor XMD3 h084   8.73  {tie gate rstbb}
    change_amp_transistor XMQ  n042p  11.2  {rstbb rstbb fg}
    change_amp_transistor XMR  p074   13.49 {out fg gate}
    change_amp_transistor XMCA h084   16.07 {tie samp sleep}
    change_amp_transistor XMP3 p22    20.35 {samp out fg}
    change_amp_transistor XMP1 p22    24.26 {samp out fg}
    change_amp_transistor XMP2 p22    28.17 {samp out fg}

    # Merge the pfet wells, because the gaps are below the well spacing
    # Leave a gap in the well for the cancelling nfet
    change_amp_rect nwell [expr {5.3 - 0.265}] [expr {$yp - 0.265}] 10.6 [expr {$yp + 1.995}]
    change_amp_rect nwell 13.2 [expr {$yp - 0.265}] [expr {31.6 + 0.265}] [expr {$yp + 1.995}]
    change_amp_rect nwell 13.2 [expr {$yp + 1.9}] 16.2 [expr {$yp + 2.415}]

    # Place the capacitor array with C2 at the centre
    # Dummies fill only the four corners. A full ring would need about 43 x 33 um, because every
    # kit unit carries a bottom-plate strip and capm must keep 1.34 um from unrelated met3.
    set plan {
        {D A A A D}
        {A A A A A}
        {A A B A A}
        {A A A A A}
        {D A A A D}
    }
    set unit 0
    set dummy 0
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            set role [lindex $plan $row $column]
            set ux [expr {$column * $px}]
            set uy [expr {$row * $py}]
            switch $role {
                A {change_amp_unit XC1_[incr unit] $column $row}
                B {change_amp_unit XC2 $column $row}
                D {
                    change_amp_unit XCD[incr dummy] $column $row
                    # Short the dummy top plate to its bottom-plate strip
                    change_amp_rect metal4 [expr {$ux + 3.9}] [expr {$uy + 0.5}] [expr {$ux + 5.45}] [expr {$uy + 3.9}]
                }
            }
        }
    }

    # Join the C1 bottom plates
    for {set row 0} {$row < 5} {incr row} {
        for {set column 0} {$column < 5} {incr column} {
            if {[lindex $plan $row $column] ne "A"} continue
            set ux [expr {$column * $px}]
            set uy [expr {$row * $py}]
            if {$column < 4 && [lindex $plan $row [expr {$column + 1}]] eq "A"} {
                change_amp_rect metal3 [expr {$ux + 5.8}] $uy [expr {$ux + $px + 0.1}] [expr {$uy + 4.4}]
            }
            if {$row < 4 && [lindex $plan [expr {$row + 1}] $column] eq "A"} {
                change_amp_rect metal3 $ux [expr {$uy + 4.3}] [expr {$ux + 4.4}] [expr {$uy + $py + 0.1}]
            }
        }
    }

    # Join the top plates on fg
    for {set column 0} {$column < 5} {incr column} {
        set ux [expr {$column * $px}]
        for {set row 0} {$row < 4} {incr row} {
            set here [lindex $plan $row $column]
            set above [lindex $plan [expr {$row + 1}] $column]
            if {$here ne "D" && $above ne "D"} {
                set uy [expr {$row * $py}]
                change_amp_rect metal4 [expr {$ux + 1.7}] [expr {$uy + 3.9}] [expr {$ux + 2.7}] [expr {$uy + $py + 0.5}]
            }
        }
    }
    foreach row {1 2} {
        set uy [expr {$row * $py}]
        change_amp_rect metal4 1.7 [expr {$uy + 4.72}] [expr {4 * $px + 2.7}] [expr {$uy + 5.22}]
    }

    # Take fg down to met2 above the array, where the island clears every capm by 1.34 um
    set island_y [expr {4 * $py + 4.2 + 1.39}]
    change_amp_rect metal3 15.7 $island_y 16.7 [expr {$island_y + 0.45}]
    change_amp_rect metal4 15.66 [expr {4 * $py + 3.9}] 16.26 [expr {$island_y + 0.45}]
    change_amp_contact via3 15.96 [expr {$island_y + 0.225}] 0.32
    set fg_drop_x 16.44
    change_amp_via2 $fg_drop_x [expr {$island_y + 0.225}]
    set top_edge [expr {$island_y + 0.45}]

    # Draw the device stubs
    set crossings(vss) {}
    set crossings(vdda) {}
    foreach stub $stubs {
        lassign $stub channel net x y layer
        set ty $tracks($channel,$net)
        set low [expr {min($y, $ty)}]
        set high [expr {max($y, $ty)}]
        if {$layer eq "metal1"} {
            # Stop at the device's own pad, which sits close to its other terminals
            if {$ty < $y} {
                change_amp_vertical metal1 $x [expr {$ty - 0.15}] $y
            } else {
                change_amp_vertical metal1 $x $y [expr {$ty + 0.15}]
            }
            if {$low < $yn && $high > $yn} {lappend crossings(vss) $x}
            if {$low < $yp && $high > $yp} {lappend crossings(vdda) $x}
        } else {
            change_amp_vertical metal2 $x [expr {$low - 0.16}] [expr {$high + 0.16}]
            lappend vias($channel,$net) $x
        }
        lappend reach($channel,$net) $x
    }

    # Draw the met2 risers between channels
    foreach {net x channels} {sleep 2.2 {bottom top} fg 15.57 {middle top}} {
        set levels {}
        foreach channel $channels {
            lappend levels $tracks($channel,$net)
            lappend reach($channel,$net) $x
            lappend vias($channel,$net) $x
        }
        change_amp_vertical metal2 $x [expr {[tcl::mathfunc::min {*}$levels] - 0.16}] [expr {[tcl::mathfunc::max {*}$levels] + 0.16}]
    }

    # Draw the met1 risers of the reset drive
    set rstb_x 1.2
    set rstbb_x 8.23
    set gate_x 10.61
    set rstb_turn 3.9
    change_amp_vertical metal1 $rstb_x [expr {$rstb_turn - 0.15}] [expr {$tracks(top,rstb) + 0.15}]
    change_amp_vertical metal1 $rstbb_x [expr {$tracks(bottom,rstbb) - 0.15}] [expr {$tracks(top,rstbb) + 0.15}]
    set jump_low [expr {$tracks(top,rstbb) - 0.44}]
    change_amp_vertical metal1 $gate_x [expr {$tracks(middle,gate) - 0.15}] $jump_low
    change_amp_li_jumper $gate_x $jump_low $tracks(top,gate)
    lappend crossings(vdda) $rstb_x $rstbb_x $gate_x
    lappend crossings(vss) $rstbb_x
    lappend reach(bottom,rstb) $rstb_x
    lappend reach(top,rstb) $rstb_x
    foreach channel {bottom middle top} {lappend reach($channel,rstbb) $rstbb_x}
    foreach channel {middle top} {lappend reach($channel,gate) $gate_x}

    # Bring rstb from its pin over the sleep track and the vss rail in met2
    # This stretch lies under the vss dummy plate, so it needs no shield.
    set pin_y $::change_amp::rstb_pin_y
    change_amp_horizontal metal1 $pin_y 0 [expr {$rstb_x + 0.2}]
    change_amp_vertical metal2 $rstb_x [expr {$pin_y - 0.16}] [expr {$rstb_turn + 0.16}]
    foreach y [list $pin_y $tracks(bottom,rstb) $rstb_turn] {
        change_amp_contact m2contact $rstb_x $y 0.26
    }
    change_amp_rect metal1 [expr {$rstb_x - 0.13}] [expr {$rstb_turn - 0.16}] [expr {$rstb_x + 0.13}] [expr {$rstb_turn + 0.16}]

    # Drop fg from the island
    change_amp_vertical metal2 $fg_drop_x [expr {$tracks(top,fg) - 0.16}] [expr {$island_y + 0.4}] 0.28
    lappend reach(top,fg) $fg_drop_x
    lappend vias(top,fg) $fg_drop_x

    # Hang the leakage diode under the fg riser
    set diode_y 13.6
    change_amp_rect ndiode [expr {15.57 - 0.145}] [expr {$diode_y - 0.145}] [expr {15.57 + 0.145}] [expr {$diode_y + 0.145}]
    change_amp_contact ndiodec 15.57 $diode_y 0.17
    change_amp_contact locali 15.57 $diode_y 0.33
    change_amp_contact viali 15.57 $diode_y 0.17
    change_amp_via1 15.57 $diode_y

    # Take the C2 bottom plate down to the output track
    set c2_x [expr {2 * $px + 4.55}]
    set c2_y [expr {2 * $py + 0.22}]
    change_amp_via2 $c2_x $c2_y
    change_amp_vertical metal2 $c2_x [expr {$tracks(middle,out) - 0.16}] $c2_y 0.28
    lappend reach(middle,out) $c2_x
    lappend vias(middle,out) $c2_x

    # Extend the pin tracks to the block edge
    set right_edge [expr {4 * $px + 5.86}]
    foreach key {bottom,vdiff bottom,vpr bottom,sleep} {
        lappend reach($key) 0
    }
    lappend reach(middle,out) $right_edge

    # Draw the channel tracks
    foreach key [array names reach] {
        set xs $reach($key)
        set y $tracks($key)
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x1 > 0} {set x1 [expr {$x1 - 0.2}]}
        if {$x2 < $right_edge} {set x2 [expr {$x2 + 0.2}]}
        change_amp_horizontal metal1 $y $x1 $x2
        if {![info exists vias($key)]} continue
        foreach x [lsort -unique -real $vias($key)] {
            change_amp_contact m2contact $x $y 0.26
        }
    }

    # Draw the rails, cut where the reset drive crosses them
    set cuts(vss) [change_amp_cuts $crossings(vss)]
    set cuts(vdda) [change_amp_cuts $crossings(vdda)]
    change_amp_rail $yn 0 32.74 $cuts(vss)
    change_amp_rail $yp 0 31.8 $cuts(vdda)

    # Join the rail pieces to the shields, at places clear of the ring ties
    set rail_vias(vss) {6.06 7.0 8.69 10.4}
    set rail_vias(vdda) {0.74 1.66 6.2 8.72}
    foreach {net y} [list vss $yn vdda $yp] {
        foreach x $rail_vias($net) {change_amp_contact m2contact $x $y 0.26}
    }

    # Tie the rings to the rails, leaving out ties in a cut or beside a rail via
    foreach tie $ties {
        lassign $tie x y
        set net [expr {$y == $yn ? "vss" : "vdda"}]
        set clear 1
        foreach cut $cuts($net) {
            lassign $cut a b
            if {$x + 0.115 > $a && $x - 0.115 < $b} {set clear 0}
        }
        foreach via $rail_vias($net) {
            if {abs($x - $via) < 0.3} {set clear 0}
        }
        if {$clear} {change_amp_contact viali $x $y 0.17}
    }

    # Shield the reset drive from the C1 bottom plates
    # The rstb riser and the pfet side of the drive are shielded by vdda, the rest by vss,
    # which reaches the shields through the dummy spine and the vss rail. The pfet-side
    # shield also bridges the cuts in the vdda rail, so the lines crossing that rail pass
    # under a single gap. The large shields keep 0.28 um from other met2 (met2.3b).
    change_amp_rect metal2 0.58 [expr {$yp - 0.15}] 1.82 [expr {$yp + 0.15}]
    change_amp_rect metal2 0.45 4.2 1.93 15.05
    change_amp_rect metal2 2.61 [expr {$yp + 0.43}] 5.62 15.05
    change_amp_rect metal2 5.93 2.1 11.07 [expr {$yp - 0.43}]
    change_amp_rect metal2 5.9 [expr {$yp - 0.15}] 11.07 15.6
    change_amp_rect metal2 11.07 11.74 14.65 15.6
    change_amp_rect metal2 11.07 11.64 13.5 11.74

    # Guard the open edges of the reset drive in met1
    # A cover alone lets the fringe field of a met1 edge reach the C1 plates several um
    # beyond the cover's edge, and that coupled the slow rstb ramp into in. A supply line
    # at minimum spacing beside each open edge ends the field under the cover. Each guard
    # takes the net of the rail piece it touches, vss below the nfet row, vdda elsewhere.
    foreach guard {
        {0.58 3.6 0.86 14.88}   {1.47 3.6 1.76 14.01}
        {1.47 13.72 6.245 14.01} {0.58 14.59 7.89 14.88}
        {6.86 13.72 7.15 14.88} {7.61 7.79 7.89 14.88}
        {7.61 2.35 7.89 7.21}   {10.95 5.25 11.09 14.51}
        {6.68 5.3 6.82 10.3}     {9.86 2.29 10.0 3.05}
    } {
        change_amp_rect metal1 {*}$guard
    }

    # Join the vdda rail right of the drive to its shield through the guard
    change_amp_via1 11.02 13.0

    # Tie the dummies to vss through a met2 spine at each side
    foreach column {0 4} {
        set x [expr {$column * $px + 4.54}]
        set low 2.5
        set high [expr {4 * $py + 2.2}]
        change_amp_via2 $x $low
        change_amp_via2 $x $high
        change_amp_vertical metal2 $x $low $high 0.28
        change_amp_contact m2contact $x $yn 0.26
    }

    # Take the C1 bottom plate up to the top edge
    set in_x [expr {3 * $px + 4.74}]
    set in_y [expr {4 * $py + 4.08}]
    change_amp_via2 $in_x $in_y
    change_amp_vertical metal2 $in_x $in_y $top_edge 0.28

    # Label the pins
    change_amp_pin vdda metal1 0 [expr {$yp - 0.15}] 0.3 [expr {$yp + 0.15}] 1
    change_amp_pin vss metal1 0 [expr {$yn - 0.15}] 0.3 [expr {$yn + 0.15}] 2
    change_amp_pin in metal2 [expr {$in_x - 0.14}] [expr {$top_edge - 0.3}] [expr {$in_x + 0.14}] $top_edge 3
    change_amp_pin out metal1 [expr {$right_edge - 0.3}] [expr {$tracks(middle,out) - 0.15}] $right_edge [expr {$tracks(middle,out) + 0.15}] 4
    set index 5
    set tracks(pin,rstb) $::change_amp::rstb_pin_y
    foreach {net channel} {vdiff bottom vpr bottom rstb pin sleep bottom} {
        set y $tracks($channel,$net)
        change_amp_pin $net metal1 0 [expr {$y - 0.15}] 0.3 [expr {$y + 0.15}] $index
        incr index
    }

    select clear
    box values 0 0 0 0
}
