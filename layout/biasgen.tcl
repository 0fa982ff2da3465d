# Bias generator layout

# Set the block outline
# The block stands at the left of the tile, and its right edge abuts the pixels.
set bias_width 29.9
set bias_height 80.0

# Set the bus lines in metal3 near the right edge
# The gap between 23.25 and 24.5 keeps the bus clear of the risers of the fifth slot.
array set bias_bus {
    vdda 22.35  vss 23.05  sleep 24.5  vpr 25.2  vsf 25.9
    vdiff 26.6  von 27.3   voff 28.0   vrefr 28.7 bias_en 29.4
}

# Set the pixel line stubs on the right edge, lower and upper row
array set bias_edge {
    vdda {39.3 40.7}  vss {38.7 41.3}  sleep {38.1 41.9}  vpr {37.5 42.5}
    vsf {36.9 43.1}   vdiff {36.3 43.7} von {35.7 44.3}   voff {35.1 44.9}
    vrefr {34.5 45.5}
}

# Set the unit slots
# Six slots of 4.85 um fill a row, with a dummy at each end.
set bias_pitch 4.85

# List the mirror rows, bottom to top, as face, model, then per slot name, left, gate, right
# A left or right of rail goes to the row's supply rail, bar joins the next
# slot's left strip, and D is a dummy.
array set bias_rows {
    n0 {up nfet D {XBRF1 rail voff vrefr} {XDOF1 rail voff voff} {XBRF2 rail voff vrefr} {XDON1 rail von von} D}
    n1 {down nfet D {XBRF3 rail voff vrefr} {XDDF1 rail vdiff vdiff} {XBRF4 rail voff vrefr} {XDOF2 rail voff voff} D}
    n2 {up nfet D {XBRF5 rail voff vrefr} {XDOF3 rail voff voff} {XDSF rail vsf vsf} {XBRF6 rail voff vrefr} D}
    n3 {down nfet D {XDOF4 rail voff voff} {XBRF7 rail voff vrefr} {XDDF2 rail vdiff vdiff} {XBRF8 rail voff vrefr} D}
    n4 {up nfet D {XDON2 rail von von} {XBRF9 rail voff vrefr} {XDOF5 rail voff voff} {XDOF6 rail voff voff} D}
    x0 {up pfet D {XDRF1 rail vrefr vrefr} {XDRF2 rail vrefr vrefr} {XDRF3 rail vrefr vrefr} {XDRF4 rail vrefr vrefr} D}
    x1 {down pfet D {XDRF5 rail vrefr vrefr} {XDRF6 rail vrefr vrefr} {XDRF7 rail vrefr vrefr} {XDRF8 rail vrefr vrefr} D}
    x2 {up pfet D {XDRF9 rail vrefr vrefr} D D D D}
    r0 {up pfet D {XBOF1_1 rail vpr bar} {XBOF1_2 - vpr bar} {XBOF1_3 - vpr bar} {XBOF1_4 - vpr voff} D}
    r1 {down pfet D {XBON1 rail vpr von} {XBDF rail vpr vdiff} {XBSF rail vpr vsf} {XBON2 rail vpr von} D}
    r2 {up pfet D {XMM rail vpr vpr} {XBOF2_1 rail vpr bar} {XBOF2_2 - vpr bof2_2} {XBDF2 rail vpr vdiff} D}
    r3 {down pfet D {XBDF3 rail vpr vdiff} {XBOF2_4 voff vpr bar} {XBOF2_3 - vpr bof2_2} {XBON6 rail vpr von} D}
    r4 {up pfet D {XBON3 rail vpr von} {XBSF2 rail vpr vsf} {XBON4 rail vpr von} {XBON5 rail vpr von} D}
    r5 {down pfet D {XBOF3_1 rail vpr bar} {XBOF3_2 - vpr bar} {XBOF3_3 - vpr bar} {XBOF3_4 - vpr voff} D}
}

# List the switch rows as face, then per device name, model, w, l, x, left, gate, right
array set bias_switches {
    ns {down {XMI2 nfet_01v8 0.84 0.5 1.6 sleep bias_en rail}
             {XMSW nfet_01v8 1 1 4.0 vpr bias_en iref}
             {XOSF nfet_01v8 0.42 0.15 7.0 vsf sleep rail}
             {XODF nfet_01v8 0.42 0.15 9.5 vdiff sleep rail}
             {XOON nfet_01v8 0.42 0.15 12.0 von sleep rail}
             {XOOF nfet_01v8 0.42 0.15 14.5 voff sleep rail}}
    ps {down {XMI1 pfet_01v8 0.84 0.5 1.0 sleep bias_en rail}
             {XOPR pfet_01v8 0.42 0.15 4.0 vpr bias_en rail}
             {XORF pfet_01v8 0.42 0.15 6.5 vrefr bias_en rail}}
}

# Pair the rows, bottom to top, as lower row, upper row and supply
set bias_pairs {
    {n0 n1 vss} {n2 n3 vss} {n4 ns vss}
    {x0 x1 vdda} {trims - vdda} {x2 ps vdda}
    {r0 r1 vdda} {r2 r3 vdda} {r4 r5 vdda}
}

# Paint a rectangle in um
proc bias_rect {layer x1 y1 x2 y2} {
    set xa [expr {round(min($x1, $x2) * 200.0) / 200.0}]
    set xb [expr {round(max($x1, $x2) * 200.0) / 200.0}]
    set ya [expr {round(min($y1, $y2) * 200.0) / 200.0}]
    set yb [expr {round(max($y1, $y2) * 200.0) / 200.0}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Via from metal1 to metal2, taller than wide
proc bias_via1 {x y} {
    bias_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    bias_rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3 with its landings
proc bias_via2 {x y} {
    bias_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    bias_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bias_rect m3contact [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via from metal3 to metal4 with its landings
proc bias_via3 {x y} {
    bias_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bias_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    bias_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a metal2 riser of 0.26 um, running past both ends for the vias
proc bias_riser {x y1 y2} {
    bias_rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# Draw a supply rail with its tap strip, contacts and metal1
proc bias_rail {supply y} {
    global bias_width
    set tap [expr {$supply eq "vdda" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$supply eq "vdda" ? "nsubdiffcont" : "psubdiffcont"}]
    set x2 [expr {$bias_width - 1.0}]
    bias_rect $tap 0.2 [expr {$y - 0.235}] $x2 [expr {$y + 0.235}]
    bias_rect $contact 0.32 [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    bias_rect locali 0.2 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    bias_rect viali 0.32 [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    bias_rect metal1 0.0 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    bias_via1 $::bias_bus($supply) $y
    bias_via2 $::bias_bus($supply) $y
    lappend ::bias_reach($supply) $y
}

# Give a device's diff offsets up and down, pad gap, strip and gate offsets and length
proc bias_shape {model l} {
    if {[string match pfet* $model]} {
        return [list 0.31 0.50 0.205 0.325 [expr {$l + 0.615}] [expr {0.47 + $l / 2.0}] [expr {$l + 0.94}]]
    }
    return [list 0.13 0.44 0.16 0.145 [expr {$l + 0.435}] [expr {0.29 + $l / 2.0}] [expr {$l + 0.58}]]
}

# Place a kit device with its diffusion starting at y, and return its terminals
# The result is left strip x, right strip x, gate x, diff bottom, diff top, pad y, pad edge.
proc bias_device {name model w l x diff face} {
    lassign [bias_shape $model $l] up down gap left right gate size
    set offset [expr {$face eq "up" ? $up : $down}]
    box values 0 0 0 0
    box position [expr {round($x * 200.0) / 200.0}]um [expr {round(($diff - $offset) * 200.0) / 200.0}]um
    if {$face eq "up"} {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
        set edge [expr {$diff + $w + $gap}]
        set pad [expr {$edge + 0.16}]
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
        set edge [expr {$diff - $gap}]
        set pad [expr {$edge - 0.16}]
    }
    return [list [expr {$x + $left}] [expr {$x + $right}] [expr {$x + $gate}] $diff [expr {$diff + $w}] $pad $edge]
}

# Note where a net lands on the channel
proc bias_land {row net x y} {
    global bias_landings
    lappend bias_landings($row) [list $net $x $y]
}

# Join a device to its rail, its tracks or its neighbour
proc bias_connect {row terminals nets rail jog} {
    lassign $terminals xl xr xg low high pad edge
    lassign $nets left gate right
    set middle [expr {($low + $high) / 2.0}]
    foreach {net x side} [list $left $xl -1 $right $xr 1] {
        switch -- $net {
            - {}
            rail {bias_rect metal1 [expr {$x - 0.115}] $middle [expr {$x + 0.115}] $rail}
            bar {}
            default {
                set xv $x
                if {$jog} {
                    # Step the via out of the gate contact's way on small devices
                    set xv [expr {$x + $side * 0.42}]
                    bias_rect metal1 [expr {min($x, $xv) - 0.115}] [expr {$middle - 0.115}] [expr {max($x, $xv) + 0.115}] [expr {$middle + 0.115}]
                }
                bias_via1 $xv $middle
                bias_land $row $net $xv $middle
            }
        }
    }
    if {$pad > $edge} {
        bias_rect metal1 [expr {$xg - 0.16}] [expr {$edge - 0.01}] [expr {$xg + 0.16}] [expr {$edge + 0.32}]
    } else {
        bias_rect metal1 [expr {$xg - 0.16}] [expr {$edge - 0.32}] [expr {$xg + 0.16}] [expr {$edge + 0.01}]
    }
    bias_rect m2contact [expr {$xg - 0.13}] [expr {$pad - 0.13}] [expr {$xg + 0.13}] [expr {$pad + 0.13}]
    bias_land $row $gate $xg $pad
}

# Draw a mirror row with its diffusion from y
proc bias_mirror_row {row diff rail} {
    global bias_rows bias_pitch
    set slots [lassign $bias_rows($row) face kind]
    set model ${kind}_01v8
    set start [expr {$kind eq "pfet" ? 0.0 : 0.18}]
    set previous {}
    for {set slot 0} {$slot < 6} {incr slot} {
        set entry [lindex $slots $slot]
        set x [expr {$start + $slot * $bias_pitch}]
        set name [lindex $entry 0]
        if {$name eq "D"} {
            set name [string toupper $row]_DUMMY$slot
        }
        set terminals [bias_device $name $model 1 4 $x $diff $face]
        lassign $terminals xl xr xg low high pad edge
        if {[llength $entry] == 1} {
            # Tie every terminal of the dummy to the rail in metal1
            set far [expr {$face eq "up" ? $edge + 0.24 : $edge - 0.24}]
            bias_rect metal1 [expr {$xl - 0.115}] $rail [expr {$xr + 0.115}] $far
            set previous {}
            continue
        }
        if {$previous ne ""} {
            # Join the previous slot's right strip with a bar
            bias_rect metal1 [expr {$previous - 0.115}] [expr {$low + 0.2}] [expr {$xl + 0.115}] [expr {$high - 0.2}]
        }
        bias_connect $row $terminals [lrange $entry 1 3] $rail 0
        set previous [expr {[lindex $entry 3] eq "bar" ? $xr : ""}]
    }
}

# Draw a switch row with its diffusion from y
proc bias_switch_row {row diff rail} {
    global bias_switches
    set devices [lassign $bias_switches($row) face]
    foreach device $devices {
        lassign $device name model w l x left gate right
        set terminals [bias_device $name $model $w $l $x $diff $face]
        bias_connect $row $terminals [list $left $gate $right] $rail 1
    }
}

# List the nets of a row in the order they land
proc bias_row_nets {row} {
    global bias_landings
    set nets {}
    if {![info exists bias_landings($row)]} {return $nets}
    foreach landing $bias_landings($row) {
        set net [lindex $landing 0]
        if {$net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Draw the channel tracks between two rows and the risers to them
# The lower row takes the lower tracks, so that no two risers overlap.
proc bias_channel {lower upper first} {
    global bias_landings bias_bus bias_reach
    set tracks {}
    foreach row [list $lower $upper] {
        foreach net [bias_row_nets $row] {
            set y [expr {$first + 0.5 * [llength $tracks]}]
            lappend tracks [list $row $net $y]
        }
    }
    foreach track $tracks {
        lassign $track row net y
        set xs {}
        foreach landing $bias_landings($row) {
            lassign $landing name x ly
            if {$name ne $net} continue
            bias_riser $x $ly $y
            bias_rect m2contact [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            lappend xs $x
        }
        if {[info exists bias_bus($net)]} {
            lappend xs $bias_bus($net)
            bias_via1 $bias_bus($net) $y
            bias_via2 $bias_bus($net) $y
            lappend bias_reach($net) $y
        }
        if {$net in {iref bias_en} && $net ni $::bias_pinned} {
            lappend ::bias_pinned $net
            # Add the left-edge pin on metal2
            lappend xs 0.0
            bias_via1 0.45 $y
            bias_rect metal2 0.0 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
            lappend ::bias_pins [list $net $y]
        }
        set x1 [expr {max(0.0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        bias_rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        if {![info exists bias_bus($net)]} {
            lappend local($net) [list [lindex $xs 0] $y]
        }
    }

    # Join a local net that both rows use, straight across the channel
    foreach net [array names local] {
        if {[llength $local($net)] < 2} continue
        lassign [lindex $local($net) 0] x y1
        set y2 [lindex $local($net) end 1]
        bias_riser $x $y1 $y2
    }
    return [llength $tracks]
}

# Draw the trim stack between two rails
# Seven long pfets stand one above another with a dummy at each end. Each series
# chain is joined by metal1 bars beside the strips, and the outputs and gates go
# straight to the bus on metal4 straps, because the edge stubs leave no room for
# metal2 here.
proc bias_trims {low} {
    global bias_bus bias_reach
    set x0 0.9
    set levels {
        D
        {XBDT1 vdda vpr bdt_1}
        {XBDT2 bdt_2 vpr bdt_1}
        {XBDT3 bdt_2 vpr vdiff}
        {XBONT1 vdda vpr bont_1}
        {XBONT2 von vpr bont_1}
        D
    }
    set pitch 2.0
    set level 0
    set tops {}
    foreach entry $levels {
        set diff [expr {$low + 0.535 + $level * $pitch}]
        set name [expr {$entry eq "D" ? "TRIM_DUMMY$level" : [lindex $entry 0]}]
        set terminals [bias_device $name pfet_01v8 0.42 16 $x0 $diff up]
        lassign $terminals xl xr xg dlow dhigh pad edge
        set middle [expr {($dlow + $dhigh) / 2.0}]
        lappend tops [list $xl $xr $dlow $dhigh]
        if {$entry eq "D"} {
            bias_rect metal1 [expr {$xl - 0.115}] $dlow [expr {$xr + 0.115}] [expr {$edge + 0.23}]
            bias_rect metal1 [expr {$x0 - 0.7}] [expr {$middle - 0.115}] $xl [expr {$middle + 0.115}]
            incr level
            continue
        }
        lassign $entry name left gate right
        foreach {net x} [list $left $xl $right $xr] {
            switch -- $net {
                vdda {bias_rect metal1 [expr {$x0 - 0.7}] [expr {$middle - 0.115}] $x [expr {$middle + 0.115}]}
                vdiff - von {
                    bias_via1 $x $middle
                    bias_via2 $x $middle
                    bias_via3 $x $middle
                    bias_rect metal3 [expr {$x - 0.25}] [expr {$middle - 0.25}] [expr {$x + 0.25}] [expr {$middle + 0.25}]
                    bias_rect metal4 $x [expr {$middle - 0.2}] $bias_bus($net) [expr {$middle + 0.2}]
                    bias_via3 $bias_bus($net) $middle
                    lappend bias_reach($net) $middle
                }
            }
        }
        bias_rect metal1 [expr {$xg - 0.16}] [expr {$edge - 0.01}] [expr {$xg + 0.16}] [expr {$edge + 0.32}]
        bias_rect m2contact [expr {$xg - 0.13}] [expr {$pad - 0.13}] [expr {$xg + 0.13}] [expr {$pad + 0.13}]
        set gate_x $xg
        lappend gate_y $pad
        incr level
    }

    # Join the series chains, bdt_1 and bont_1 on the right and bdt_2 on the left
    foreach {side first} {right 1 left 2 right 4} {
        lassign [lindex $tops $first] xl xr dlow dhigh
        set top [lindex $tops [expr {$first + 1}] 3]
        if {$side eq "right"} {
            bias_rect metal1 [expr {$xr + 0.01}] $dlow [expr {$xr + 0.4}] $top
        } else {
            bias_rect metal1 [expr {$xl - 0.4}] $dlow [expr {$xl - 0.01}] $top
        }
    }

    # Join the gates on one metal2 line and take it to the bus at the second level
    set low_gate [tcl::mathfunc::min {*}$gate_y]
    set high_gate [tcl::mathfunc::max {*}$gate_y]
    bias_riser $gate_x $low_gate $high_gate
    set strap [lindex $gate_y 1]
    bias_via2 $gate_x $strap
    bias_via3 $gate_x $strap
    bias_rect metal3 [expr {$gate_x - 0.25}] [expr {$strap - 0.25}] [expr {$gate_x + 0.25}] [expr {$strap + 0.25}]
    bias_rect metal4 $gate_x [expr {$strap - 0.2}] $bias_bus(vpr) [expr {$strap + 0.2}]
    bias_via3 $bias_bus(vpr) $strap
    lappend bias_reach(vpr) $strap

    # Draw the tap column in the well, on the rail below
    set top [expr {$low + 0.535 + 6 * $pitch + 1.0}]
    bias_rect nsubdiff [expr {$x0 - 0.65}] $low [expr {$x0 - 0.3}] $top
    bias_rect nsubdiffcont [expr {$x0 - 0.56}] [expr {$low + 0.35}] [expr {$x0 - 0.39}] [expr {$top - 0.15}]
    bias_rect locali [expr {$x0 - 0.56}] $low [expr {$x0 - 0.39}] $top
    bias_rect viali [expr {$x0 - 0.56}] [expr {$low + 0.35}] [expr {$x0 - 0.39}] [expr {$top - 0.15}]
    bias_rect metal1 [expr {$x0 - 0.7}] $low [expr {$x0 - 0.25}] $top
    return [expr {$top + 0.6}]
}

# Place the start-up capacitors at the top left, top plates first
# Each plate reaches the bus on a metal4 strap: the top plate over the top edge of
# the capacitor, the bottom plate from the kit's contact strip at its right.
proc bias_capacitors {} {
    global bias_bus bias_reach
    set y 79.3
    foreach {name top bottom size} {XKRF vrefr sleep 12 XKPR vpr sleep 11} {
        set height [expr {$size + 0.4}]
        set y [expr {$y - $height - 1.6}]
        box values 0 0 0 0
        box position 0.3um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
        set plate_top [expr {$y + $size + 0.005}]
        set strap [expr {$plate_top + 0.9}]
        bias_rect metal4 1.0 [expr {$plate_top - 0.5}] [expr {$size - 1.0}] [expr {$strap + 0.2}]
        bias_rect metal4 1.0 [expr {$strap - 0.2}] $bias_bus($top) [expr {$strap + 0.2}]
        bias_via3 $bias_bus($top) $strap
        lappend bias_reach($top) $strap
        set strip [expr {0.3 + $size + 1.6}]
        set middle [expr {$y + $height / 2.0}]
        bias_rect metal4 [expr {$strip - 0.2}] [expr {$middle - 0.2}] $bias_bus($bottom) [expr {$middle + 0.2}]
        bias_via3 $bias_bus($bottom) $middle
        lappend bias_reach($bottom) $middle
    }
}

proc draw_biasgen {} {
    global bias_pairs bias_rows bias_switches bias_bus bias_edge bias_reach bias_width bias_height bias_pins
    load biasgen
    select top cell
    set bias_pins {}
    set ::bias_pinned {}

    # Draw the rows and channels, bottom to top
    set rail 0.6
    set supply_below ""
    foreach pair $bias_pairs {
        lassign $pair lower upper supply
        if {$supply ne $supply_below} {
            if {$supply_below ne ""} {set rail [expr {$rail + 1.6}]}
            bias_rail $supply $rail
            if {$supply eq "vdda"} {set well_low [expr {$rail - 0.6}]}
            set supply_below $supply
        }
        set bottom_rail $rail
        if {$lower eq "trims"} {
            set rail [bias_trims $rail]
            bias_rail $supply $rail
            puts "biasgen: trims from [format %.2f $bottom_rail] to [format %.2f $rail]"
            continue
        }

        # Place the lower row, facing up
        set diff [expr {$rail + 0.535}]
        if {[info exists bias_rows($lower)]} {
            bias_mirror_row $lower $diff $rail
            set top [expr {$diff + 1.0}]
        }
        set first [expr {$top + 0.9}]

        # Place the upper row, facing down, once its tracks are known
        set count_low [llength [bias_row_nets $lower]]
        set width 1.0
        set upper_nets [bias_upper_nets $upper]
        set count [expr {$count_low + [llength $upper_nets]}]
        set last [expr {$first + 0.5 * ($count - 1)}]
        set diff [expr {$last + 0.9}]
        set rail [expr {$diff + $width + 0.535}]
        if {[info exists bias_rows($upper)]} {
            bias_mirror_row $upper $diff $rail
        } else {
            bias_switch_row $upper $diff $rail
        }
        bias_channel $lower $upper $first
        bias_rail $supply $rail
        puts "biasgen: rows $lower and $upper from [format %.2f $bottom_rail] to [format %.2f $rail], $count tracks"
    }

    # Cover the pfet rows with one well
    bias_rect nwell 0.0 $well_low [expr {$bias_width - 0.71}] [expr {$rail + 0.6}]

    bias_capacitors

    # Draw the edge stubs, joined through the bus
    foreach net [array names bias_edge] {
        foreach y $bias_edge($net) {
            bias_rect metal2 [expr {$bias_bus($net) - 0.2}] [expr {$y - 0.15}] $bias_width [expr {$y + 0.15}]
            bias_via2 $bias_bus($net) $y
            lappend bias_reach($net) $y
        }
    }

    # Draw the bus lines
    foreach net [array names bias_bus] {
        set x $bias_bus($net)
        set low [tcl::mathfunc::min {*}$bias_reach($net)]
        set high [tcl::mathfunc::max {*}$bias_reach($net)]
        bias_rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    }

    # Put the supply pins on the lowest rails
    foreach {net y} [list vss 0.6 vdda $well_low] {
        if {$net eq "vdda"} {set y [expr {$y + 0.6}]}
        bias_rect metal2 0.0 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
        bias_via1 0.45 $y
        lappend bias_pins [list $net $y]
    }

    # Label the ports
    set index 1
    foreach pin $bias_pins {
        lassign $pin net y
        box values 0um [expr {round(($y - 0.15) * 200.0) / 200.0}]um 0.3um [expr {round(($y + 0.15) * 200.0) / 200.0}]um
        label $net FreeSans 0.1 0 0 0 c metal2
        port make $index
        set port($net) $index
        incr index
        puts "biasgen: pin $net at y = [format %.3f $y]"
    }
    foreach net {vpr vsf vdiff von voff vrefr sleep vdda vss} {
        foreach y $bias_edge($net) {
            box values [expr {$bias_width - 0.3}]um [expr {round(($y - 0.15) * 200.0) / 200.0}]um ${bias_width}um [expr {round(($y + 0.15) * 200.0) / 200.0}]um
            label $net FreeSans 0.1 0 0 0 c metal2
            if {![info exists port($net)]} {
                set port($net) $index
                incr index
            }
            port make $port($net)
        }
    }

    # Set the outline as the abutment box, in lambda of 0.01 um
    property FIXED_BBOX "0 0 [expr {round($bias_width * 100)}] [expr {round($bias_height * 100)}]"
    select clear
}

# List the nets of an upper row before it is drawn
proc bias_upper_nets {row} {
    global bias_rows bias_switches
    set nets {}
    if {[info exists bias_rows($row)]} {
        set entries [lrange $bias_rows($row) 2 end]
        foreach entry $entries {
            if {[llength $entry] == 1} continue
            foreach net [list [lindex $entry 1] [lindex $entry 2] [lindex $entry 3]] {
                if {$net in {rail bar -} || $net in $nets} continue
                lappend nets $net
            }
        }
    } else {
        foreach device [lrange $bias_switches($row) 1 end] {
            foreach net [lrange $device 5 7] {
                if {$net in {rail bar -} || $net in $nets} continue
                lappend nets $net
            }
        }
    }
    return $nets
}

# Draw, check and write
if {[catch {
    drc off
    draw_biasgen
    load biasgen
    select top cell
    set bounds [box values]
    puts "biasgen: bounding box $bounds"
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "biasgen: Magic DRC finds $errors errors"
    if {$errors} {puts [drc listall why]}
    file mkdir build/layout
    gds write build/layout/biasgen.gds
    puts "biasgen: wrote build/layout/biasgen.gds"
} message]} {
    puts stderr "biasgen: $message"
    exit 1
}
quit -noprompt
