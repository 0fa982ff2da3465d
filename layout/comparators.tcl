# Comparators block layout

# Device rows, channel tracks and feeds
# Rows N1 and P1 face channel A, P2 and N2 channel B, N3 and P3 channel C. Each
# device entry is name, model, w, l, row, gate centre x, left net, gate net, right
# net, and the side whose rail terminal also lands on a supply track in the
# channel. Track 0 of a channel lies next to its upper row. Feeds are met1 columns
# right of the rows, given as net, x, lowest and highest channel, and whether the
# net leaves at the bottom edge. The positions are kept by hand, and LVS checks
# the drawing against the schematic.
set comparators_devices {
    {XMSON nfet_01v8 0.42 0.15 N1 2.395 vss sleep don -}
    {XMNON1 nfet_01v8 1 4 N1 5.360 don von vss -}
    {XNON2 nfet_01v8 0.42 1 N1 8.750 xon don vss -}
    {XCXON nfet_01v8 1 1 N1 10.640 vss xon vss -}
    {XMSOFF nfet_01v8 0.42 0.15 N1 12.550 vss sleep doff -}
    {XMNOFF nfet_01v8 1 4 N1 15.515 doff voff vss -}
    {XMPON pfet_01v8 2 2 P1 2.875 don in son -}
    {XMCON pfet_01v8 0.84 0.5 P1 5.015 son sleep vdda -}
    {XMCOFF pfet_01v8 0.84 0.5 P1 6.405 vdda sleep soff -}
    {XMPOFF pfet_01v8 3 2 P1 8.545 soff in coff -}
    {XMKOFF pfet_01v8 0.42 0.5 P1 10.685 coff vpb doff -}
    {XPOFF2 pfet_01v8 0.42 0.5 P1 12.075 vdda doff xoff -}
    {XCXOFF pfet_01v8 1 1 P2 2.375 vdda xoff vdda -}
    {XPON2 pfet_01v8 1 0.5 P2 4.015 xon vpb vdda -}
    {XPB pfet_01v8 1 4 P2 7.155 vpb vpb vdda -}
    {XNOFF2 nfet_01v8 1 4 N2 3.875 vss von xoff -}
    {XNB nfet_01v8 1 4 N2 8.765 vss voff vpb -}
    {XMNON2 nfet_01v8 1 4 N2 13.655 vss von don -}
    {XTON1 nfet_01v8 0.42 0.5 N3 2.125 tonn xon vss -}
    {XTON2 nfet_01v8 0.42 0.5 N3 3.515 tonn xon on -}
    {XTON5 nfet_01v8 0.42 1 N3 5.155 tonn on vdda -}
    {XCTONN nfet_01v8 1 2 N3 7.545 vss tonn vss L}
    {XTOFF1 nfet_01v8 0.42 0.5 N3 9.685 toffn xoff vss -}
    {XTOFF2 nfet_01v8 0.42 0.5 N3 11.075 toffn xoff offb -}
    {XTOFF5 nfet_01v8 0.42 1 N3 12.715 toffn offb vdda -}
    {XCTOFFN nfet_01v8 1.5 1.5 N3 14.855 vss toffn vss -}
    {XIOFF2 nfet_01v8 0.42 0.5 N3 16.745 vss offb off -}
    {XTON3 pfet_01v8 0.42 0.5 P3 2.125 tonp xon vdda -}
    {XTON4 pfet_01v8 0.42 0.5 P3 3.515 tonp xon on -}
    {XTON6 pfet_01v8 0.42 1 P3 5.155 vss on tonp -}
    {XCTONP pfet_01v8 1 2 P3 7.545 vdda tonp vdda L}
    {XTOFF3 pfet_01v8 0.42 0.5 P3 9.685 toffp xoff vdda -}
    {XTOFF4 pfet_01v8 0.42 0.5 P3 11.075 toffp xoff offb -}
    {XTOFF6 pfet_01v8 0.42 1 P3 12.715 vss offb toffp -}
    {XCTOFFP pfet_01v8 1.5 1.5 P3 14.855 vdda toffp vdda -}
    {XIOFF1 pfet_01v8 0.42 0.5 P3 16.745 off offb vdda -}
}
set comparators_tracks {
    {A in 0 1.090 8.705}
    {A coff 0 9.545 10.435}
    {A xoff 0 12.325 18.100}
    {A don 1 1.555 13.430}
    {A voff 1 15.355 20.300}
    {A son 2 3.875 4.765}
    {A soff 2 6.655 7.545}
    {A vpb 2 10.525 13.910}
    {A xon 3 7.930 19.780}
    {A doff 4 10.935 13.515}
    {A sleep 5 1.555 21.500}
    {A von 6 5.200 20.900}
    {B xoff 0 2.215 18.100}
    {B von 1 3.715 20.900}
    {B xon 2 3.445 19.780}
    {B vpb 3 3.855 13.910}
    {B voff 4 8.605 20.300}
    {B don 5 13.110 15.975}
    {C tonp 0 1.555 7.705}
    {C toffp 0 9.115 15.015}
    {C off 0 16.175 18.695}
    {C xon 1 1.965 19.780}
    {C on 2 3.765 19.295}
    {C vdda 3 5.655 13.535}
    {C vss 4 4.335 12.215}
    {C tonn 5 1.555 7.705}
    {C toffn 5 9.115 15.015}
    {C xoff 6 9.525 18.100}
    {C offb 7 11.325 16.905}
}
set comparators_feeds {
    {don 13.270 A B 0}
    {vpb 13.750 A B 0}
    {xoff 17.940 A C 0}
    {off 18.535 C C 1}
    {on 19.135 C C 1}
    {xon 19.620 A C 0}
    {voff 20.140 A B 1}
    {von 20.740 A B 1}
    {sleep 21.340 A A 1}
}
set comparators_width 21.840


proc draw_comparators {} {
    global comparators_devices comparators_tracks comparators_feeds comparators_width

    load comparators
    box values 0 0 0 0

    # Row extents and channel depths
    set rows {N1 P1 P2 N2 N3 P3}
    foreach row $rows {
        set widest($row) 0
        set length($row) 0
    }
    foreach device $comparators_devices {
        lassign $device name model w l row x
        set widest($row) [expr {max($widest($row), $w)}]
        set length($row) [expr {max($length($row), $x + $l / 2 + 0.515)}]
    }
    foreach channel {A B C} {set tracks($channel) 0}
    foreach track $comparators_tracks {
        lassign $track channel net index
        set tracks($channel) [expr {max($tracks($channel), $index + 1)}]
    }

    # Row edges on the channel side, bottom to top
    set rail(N1) 0.3
    set edge(N1) [expr {$rail(N1) + 0.635 + $widest(N1)}]
    set edge(P1) [expr {$edge(N1) + 1.6 + ($tracks(A) - 1) * 0.48}]
    set rail(P1) [expr {$edge(P1) + $widest(P1) + 0.635}]
    set rail(P2) $rail(P1)
    set edge(P2) [expr {$rail(P2) + 0.635 + $widest(P2)}]
    set edge(N2) [expr {$edge(P2) + 1.6 + ($tracks(B) - 1) * 0.48}]
    set rail(N2) [expr {$edge(N2) + $widest(N2) + 0.635}]
    set rail(N3) $rail(N2)
    set edge(N3) [expr {$rail(N3) + 0.635 + $widest(N3)}]
    set edge(P3) [expr {$edge(N3) + 1.6 + ($tracks(C) - 1) * 0.48}]
    set rail(P3) [expr {$edge(P3) + $widest(P3) + 0.635}]
    set height [expr {$rail(P3) + 0.415}]
    array set toward {N1 1 P1 -1 P2 1 N2 -1 N3 1 P3 -1}
    array set upper {A P1 B N2 C P3}
    array set channel_of {N1 A P1 A P2 B N2 B N3 C P3 C}

    # The in pin is fixed at 8.5 um, so it must clear the first vdda rail.
    if {$rail(P1) < 8.96} {
        error "comparators: vdda rail at $rail(P1) um crosses the in pin"
    }

    # Tracks
    foreach track $comparators_tracks {
        lassign $track channel net index x0 x1
        set y [expr {$edge($upper($channel)) - 0.8 - $index * 0.48}]
        set level($channel,$net) $y
        rows_rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }

    # Place devices and their stubs
    foreach device $comparators_devices {
        lassign $device name model w l row x left gate right tie
        set dir $toward($row)
        set channel $channel_of($row)
        set supply [expr {[string index $row 0] eq "N" ? "vss" : "vdda"}]
        set e $edge($row)
        set y [expr {$e - $dir * $w / 2.0}]
        rows_device $name $model $w $l $x $y

        # Gate contact beyond the channel-side edge
        lassign [rows_gate $x $e $dir $l] xg yc
        rows_drop $xg [expr {$yc - $dir * 0.145}] $level($channel,$gate) $dir
        lappend landing($channel,$gate) $xg

        # Source and drain to the rail or the channel
        # The stubs sit 0.015 um outside the contact columns so that on a half-micron
        # gate they clear the gate stub by the met1 spacing.
        set sd [expr {$l / 2.0 + 0.16}]
        foreach {net xs side} [list $left [expr {$x - $sd}] L $right [expr {$x + $sd}] R] {
            if {$net eq $supply} {
                rows_stub $xs $y $rail($row)
                if {$side ne $tie} continue
            }
            rows_drop $xs $y $level($channel,$net) $dir
            lappend landing($channel,$net) $xs
        }
    }

    # Feeds right of the rows
    foreach feed $comparators_feeds {
        lassign $feed net x low high pin
        set top [expr {$level($high,$net) + 0.16}]
        if {$pin} {
            set bottom 0.04
            rows_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.45
            rows_via $x 0.2
        } else {
            set bottom [expr {$level($low,$net) - 0.16}]
        }
        rows_stub $x $bottom $top
        foreach channel {A B C} {
            if {[info exists level($channel,$net)]} {
                rows_via $x $level($channel,$net)
                lappend landing($channel,$net) $x
            }
        }
    }

    # Bridge same-net landings
    foreach key [array names landing] {
        rows_bridge $landing($key) $level($key)
    }

    # Wells and supply rails
    set low_p [expr {max($length(P1), $length(P2))}]
    rows_rect nwell 1.0 [expr {$edge(P1) - 0.4}] [expr {$low_p + 0.4}] [expr {$edge(P2) + 0.4}]
    rows_rect nwell 1.0 [expr {$edge(P3) - 0.4}] [expr {$length(P3) + 0.4}] $height
    rows_rail psubdiff psubdiffcont 1.2 $length(N1) $rail(N1)
    rows_rail nsubdiff nsubdiffcont 1.2 $low_p $rail(P1)
    rows_rail psubdiff psubdiffcont 1.2 [expr {max($length(N2), $length(N3))}] $rail(N2)
    rows_rail nsubdiff nsubdiffcont 1.2 $length(P3) $rail(P3)

    # Supply risers at the left edge
    foreach y [list $rail(N1) $rail(N2)] {
        rows_rect metal1 0 [expr {$y - 0.17}] 1.3 [expr {$y + 0.17}]
        rows_via 0.15 $y
    }
    foreach y [list $rail(P1) $rail(P3)] {
        rows_rect metal1 0.6 [expr {$y - 0.17}] 1.3 [expr {$y + 0.17}]
        rows_via 0.75 $y
    }
    rows_rect metal2 0 0 0.3 [expr {$rail(N2) + 0.16}]
    rows_rect metal2 0.6 0 0.9 [expr {$rail(P3) + 0.16}]

    # Input jog from its track to the pin height
    set y $level(A,in)
    rows_via 1.25 $y
    rows_stub 1.25 [expr {min($y, 8.5) - 0.16}] [expr {max($y, 8.5) + 0.15}]
    rows_rect metal1 0 8.35 1.38 8.65

    # Pins
    rows_pin vdda metal2 0.6 0 0.9 0.3
    rows_pin vss metal2 0 0 0.3 0.3
    rows_pin in metal1 0 8.35 0.3 8.65
    foreach name {on off von voff sleep} {
        foreach feed $comparators_feeds {
            lassign $feed net x
            if {$net eq $name} {
                rows_pin $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
            }
        }
    }
    select clear
    box values 0 0 0 0
    puts [format "comparators: %.2f x %.2f um" $comparators_width $height]
}
