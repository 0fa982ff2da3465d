# Photoreceptor layout

# Devices: name, generator, w, l, nf, source, drain, gate, half width, tap strip
# offset from centre, tap strip top, body
# The generator draws the device centred on its cell with the gate contact below and
# a tap ring whose left side carries a metal1 strip.
set photoreceptor_devices {
    xml  pfet 1    4    2  vdda     feedback vpr      5.125 4.86  1.13  vdda
    xma  nfet 1    0.15 1  vss      feedback pd       1.0   0.79  1.105 vss
    xmsf nfet 1    1    1  out      vdda     feedback 1.425 1.215 1.105 vss
    xmsk nfet 1    4    1  vss      out      vsf      2.925 2.715 1.105 vss
    xms1 nfet 0.42 8    1  vss      pd       sleep    4.925 4.715 0.815 vss
    xms2 nfet 0.42 0.15 1  vss      feedback sleep    1.0   0.79  0.815 vss
    xms3 nfet 0.42 0.15 1  vss      out      sleep    1.0   0.79  0.815 vss
}

# Low-threshold devices
set photoreceptor_lvt {xmsf}

# Feedback transistor above the top tracks: eight fingers of 4/0.5, centre, finger pitch
# The photodiode node takes the odd diffusions, which lie inside and are shared.
set photoreceptor_feedback {x 20.0 y 9.6 w 4 l 0.5 nf 8 pitch 0.79}

# Routing tracks in metal2: above the row for sources, drains and taps, below for gates
# The photodiode tracks lie between supply or bias tracks. Beside the feedback or the
# output track they add to the Miller capacitor and slow the start-up at 20 pA.
array set photoreceptor_top {vdda 3.4 pd 4.0 vss 4.6 out 5.2 feedback 5.8}
array set photoreceptor_bottom {feedback -3.4 vpr -4.0 sleep -4.6 vsf -5.2 pd -5.8}
set photoreceptor_right 40.2

# Paint a rectangle in um
proc photoreceptor_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its centre at x, y
proc photoreceptor_device {name type params x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Join a metal1 point to a metal2 track with a vertical wire and a via
proc photoreceptor_drop {x y track} {
    set half 0.115
    if {$track > $y} {
        photoreceptor_rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$track + 0.2}]
    } else {
        photoreceptor_rect metal1 [expr {$x - $half}] [expr {$track - 0.2}] [expr {$x + $half}] $y
    }
    photoreceptor_via $x $track
}

# Via from metal1 to metal2, with metal1 beyond it vertically
proc photoreceptor_via {x y} {
    photoreceptor_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    photoreceptor_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3
proc photoreceptor_via2 {x y} {
    photoreceptor_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Metal4 from a top plate up to a metal2 track, through a metal3 island
proc photoreceptor_rise {x y track} {
    photoreceptor_rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track + 0.25}]
    photoreceptor_rect metal3 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
    photoreceptor_rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
    photoreceptor_via2 $x $track
}

# Metal3 from a metal2 point down to a metal2 track
proc photoreceptor_riser {x y track} {
    photoreceptor_rect metal3 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    photoreceptor_via2 $x $y
    photoreceptor_via2 $x $track
}

# Draw the feedback transistor with its gate below and its diffusions joined above
# Metal2 bars across the fingers join each terminal's diffusions, and metal3 risers
# take them down past the feedback and output tracks, so that no photodiode wire runs
# beside those tracks.
proc draw_photoreceptor_feedback {} {
    global photoreceptor_feedback photoreceptor_top
    array set device $photoreceptor_feedback
    set x $device(x)
    set y $device(y)
    set half [expr {$device(nf) / 2}]
    photoreceptor_device xmfb nfet_01v8 [list w $device(w) l $device(l) nf $device(nf) \
        guard 1 topc 0 botc 1 viagl 100] $x $y

    # gate contacts joined on metal1, down to the feedback track
    set pad [expr {$y - $device(w) / 2.0 - 0.235}]
    set first [expr {$x - ($half - 0.5) * $device(pitch)}]
    set last [expr {$x + ($half - 0.5) * $device(pitch)}]
    photoreceptor_rect metal1 [expr {$first - 0.23}] $pad [expr {$last + 0.23}] [expr {$pad + 0.23}]
    photoreceptor_drop $x [expr {$pad + 0.1}] $photoreceptor_top(feedback)

    # diffusions on two metal2 bars: even ones to vdda, odd ones to pd
    set vdda_bar [expr {$y + 2.2}]
    set pd_bar [expr {$y + 1.4}]
    for {set k 0} {$k <= $device(nf)} {incr k} {
        set strip [expr {$x + ($k - $half) * $device(pitch)}]
        photoreceptor_via $strip [expr {$k % 2 ? $pd_bar : $vdda_bar}]
    }
    set left [expr {$x - $half * $device(pitch)}]
    set right [expr {$x + $half * $device(pitch)}]
    photoreceptor_rect metal2 [expr {$left - 0.3}] [expr {$vdda_bar - 0.15}] [expr {$right + 0.3}] [expr {$vdda_bar + 0.15}]
    photoreceptor_rect metal2 [expr {$left + $device(pitch) - 0.3}] [expr {$pd_bar - 0.15}] \
        [expr {$right - $device(pitch) + 0.3}] [expr {$pd_bar + 0.15}]
    photoreceptor_riser $right $vdda_bar $photoreceptor_top(vdda)
    photoreceptor_riser [expr {$right - $device(pitch)}] $pd_bar $photoreceptor_top(pd)

    # ring tap strip down to the vss track
    set tap [expr {$left - 0.57}]
    photoreceptor_via $tap $y
    photoreceptor_rect metal2 [expr {$tap - 0.15}] [expr {$y - 0.3}] [expr {$tap + 0.15}] [expr {$y + 0.3}]
    photoreceptor_riser $tap $y $photoreceptor_top(vss)
}

proc draw_photoreceptor {} {
    global photoreceptor_devices photoreceptor_lvt photoreceptor_top photoreceptor_bottom photoreceptor_right
    load photoreceptor
    set right $photoreceptor_right

    # tracks
    foreach {net y} [array get photoreceptor_top] {
        photoreceptor_rect metal2 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }
    foreach {net y} [array get photoreceptor_bottom] {
        photoreceptor_rect metal2 0 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    }

    # transistors and their connections
    set edge 0.0
    foreach {name type w l nf source drain gate halfw tapx taptop body} $photoreceptor_devices {
        set x [expr {$edge + $halfw}]
        set edge [expr {$x + $halfw + ($type eq "pfet" ? 1.0 : 0.4)}]
        set generator ${type}_01v8
        if {$name in $photoreceptor_lvt} {
            append generator _lvt
        }
        photoreceptor_device $name $generator [list w $w l $l nf $nf guard 1 topc 0 botc 1 viagl 100] $x 0
        set top [expr {$w / 2.0 + 0.155}]
        set pad [expr {-($w / 2.0 + ($type eq "pfet" ? 0.255 : 0.235))}]
        if {$nf == 1} {
            set offset [expr {$l / 2.0 + 0.145}]
            photoreceptor_drop [expr {$x - $offset}] $top $photoreceptor_top($source)
            photoreceptor_drop [expr {$x + $offset}] $top $photoreceptor_top($drain)
        } else {
            set offset [expr {$l + 0.29}]
            photoreceptor_drop [expr {$x - $offset}] $top $photoreceptor_top($source)
            photoreceptor_drop [expr {$x + $offset}] $top $photoreceptor_top($source)
            photoreceptor_drop $x $top $photoreceptor_top($drain)
            photoreceptor_rect metal1 [expr {$x - 0.2}] [expr {$pad}] [expr {$x + 0.2}] [expr {$pad + 0.23}]
        }
        photoreceptor_drop $x [expr {$pad + 0.1}] $photoreceptor_bottom($gate)
        photoreceptor_drop [expr {$x - $tapx}] $taptop $photoreceptor_top($body)
    }

    # output capacitor over the row, top plate on feedback
    # The top plate leaves the capacitor in metal4 and drops to the feedback track
    # through a metal3 island at least 1.34 um from the capm layer.
    photoreceptor_device xco cap_mim_m3_1 {w 9 l 9} 6.0 -0.4
    photoreceptor_rect metal3 9.84 3.5 10.24 [expr {$photoreceptor_top(vss) + 0.25}]
    photoreceptor_via2 [expr {6.0 + 4.04}] $photoreceptor_top(vss)
    photoreceptor_rise 6.0 3.8 $photoreceptor_top(feedback)

    # feedback transistor
    draw_photoreceptor_feedback

    # feedback and photodiode tracks joined at the right end
    photoreceptor_drop 38.4 $photoreceptor_top(feedback) $photoreceptor_bottom(feedback)
    photoreceptor_via 38.4 $photoreceptor_top(feedback)
    photoreceptor_drop 39.6 $photoreceptor_top(pd) $photoreceptor_bottom(pd)
    photoreceptor_via 39.6 $photoreceptor_top(pd)

    # pins at the left edge
    foreach {net y} [list vdda $photoreceptor_top(vdda) vss $photoreceptor_top(vss) \
            pd $photoreceptor_top(pd) out $photoreceptor_top(out) vpr $photoreceptor_bottom(vpr) \
            vsf $photoreceptor_bottom(vsf) sleep $photoreceptor_bottom(sleep)] {
        box 0um [expr {$y - 0.15}]um 0.3um [expr {$y + 0.15}]um
        label $net FreeSans 0.1 0 0 0 c metal2
        port make
    }
    select clear
}
