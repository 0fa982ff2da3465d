# Handshake block layout

# Device rows and channel tracks
# Rows: A_N and A_P face channel A, B_P and B_N face channel B. Each entry is
# name, model, w, l, row, gate centre x, left net, gate net, right net.
# Track 0 of a channel lies next to its upper row. The positions are kept by hand,
# and LVS checks the drawing against the schematic.
set handshake_devices {
    {XMS1 nfet_01v8 0.42 0.15 A_N 1.510 rstb clr vss}
    {XMR2 nfet_01v8 0.42 1 A_N 2.975 rdyb rstb vss}
    {XMC3 nfet_01v8 0.42 0.15 A_N 4.900 clrb ack vss}
    {XMC4 nfet_01v8 0.42 0.15 A_N 6.400 clrb hold vss}
    {XMC6 nfet_01v8 0.42 0.6 A_N 7.665 vss clrb clr}
    {XMR4 nfet_01v8 0.42 0.15 A_N 9.390 rdy rdyb vss}
    {XMR6 nfet_01v8 0.42 0.6 A_N 10.655 clear rdy vss}
    {XMR8 nfet_01v8 0.42 0.15 A_N 12.380 clearb clear vss}
    {XNB3 nfet_01v8 0.42 0.15 A_N 13.880 nref hold vss}
    {XNB2 nfet_01v8 1 4 A_N 16.845 nref nref vss}
    {XFK4 nfet_01v8 1 4 A_N 21.735 loff_j nref vss}
    {XDN1 nfet_01v8 0.84 0.15 A_N 25.160 req_on ronb vss}
    {XDN2 nfet_01v8 0.84 0.15 A_N 26.660 req_off roffb vss}
    {XMS4 pfet_01v8 0.42 2 A_P 1.975 vdda rstb vdda}
    {XMR1 pfet_01v8 0.42 1 A_P 4.365 rdyb rstb vdda}
    {XMS2 pfet_01v8 0.42 0.6 A_P 6.055 rstb clr sm}
    {XMS5 pfet_01v8 0.42 0.15 A_P 7.780 sm clrb vdda}
    {XMS3 pfet_01v8 1 4 A_P 10.745 sm vrefr vdda}
    {XMC1 pfet_01v8 0.84 0.6 A_P 13.935 clrb_m ack vdda}
    {XMC2 pfet_01v8 0.84 0.6 A_P 15.425 clrb hold clrb_m}
    {XMC5 pfet_01v8 0.84 0.15 A_P 17.150 clr clrb vdda}
    {XMR3 pfet_01v8 0.42 0.6 A_P 18.415 rdy rdyb vdda}
    {XMR5 pfet_01v8 0.42 0.15 A_P 20.140 clear rdy vdda}
    {XMR7 pfet_01v8 0.42 0.6 A_P 21.405 clearb clear vdda}
    {XNB1 pfet_01v8 1 4 A_P 24.595 nref vrefr vdda}
    {XDP1 pfet_01v8 1.68 0.6 A_P 27.785 req_on ronb vdda}
    {XDP2 pfet_01v8 1.68 0.6 A_P 29.275 req_off roffb vdda}
    {XLC2 pfet_01v8 1 2 B_P 1.975 vdda lon_b vdda}
    {XLP1 pfet_01v8 0.42 1 B_P 4.365 lon_b clearb vdda}
    {XLK1 pfet_01v8 1 4 B_P 7.755 lon_k vrefr vdda}
    {XLK2 pfet_01v8 0.42 1 B_P 11.145 lon_b ron lon_k}
    {XLP4 pfet_01v8 0.42 0.6 B_P 12.835 ron lon_b vdda}
    {XLP5 pfet_01v8 0.42 0.15 B_P 14.560 ronb ron vdda}
    {XFP1 pfet_01v8 0.42 1 B_P 16.025 loff_b clearb vdda}
    {XFK1 pfet_01v8 1 4 B_P 19.415 loff_k vrefr vdda}
    {XFK2 pfet_01v8 0.42 1 B_P 22.805 loff_b roff loff_k}
    {XFC2 pfet_01v8 1 2 B_P 25.195 vdda loff_b vdda}
    {XFP4 pfet_01v8 0.42 0.6 B_P 27.385 vdda loff_b roff}
    {XFP5 pfet_01v8 0.42 0.15 B_P 29.110 roffb roff vdda}
    {XLC1 nfet_01v8 1 2 B_N 1.975 vss lon_b vss}
    {XLN1 nfet_01v8 0.42 0.15 B_N 4.400 lon_b on lon_1}
    {XLN2 nfet_01v8 0.42 0.15 B_N 5.900 lon_1 loff_b lon_2}
    {XLN3 nfet_01v8 0.42 0.6 B_N 7.165 lon_2 rdy vss}
    {XLK3 nfet_01v8 0.42 1 B_N 8.855 lon_b ron lon_j}
    {XLK4 nfet_01v8 1 4 B_N 12.245 lon_j nref vss}
    {XLN4 nfet_01v8 0.42 0.15 B_N 15.670 ron lon_b vss}
    {XLN5 nfet_01v8 0.42 0.6 B_N 16.935 ronb ron vss}
    {XFC1 nfet_01v8 1 2 B_N 19.125 vss loff_b vss}
    {XFN1 nfet_01v8 0.42 0.15 B_N 21.550 loff_b off loff_1}
    {XFN2 nfet_01v8 0.42 0.15 B_N 23.050 loff_1 lon_b loff_2}
    {XFN3 nfet_01v8 0.42 0.6 B_N 24.315 loff_2 rdy vss}
    {XFK3 nfet_01v8 0.42 1 B_N 26.005 loff_b roff loff_j}
    {XFN4 nfet_01v8 0.42 0.15 B_N 27.930 roff loff_b vss}
    {XFN5 nfet_01v8 0.42 0.6 B_N 29.195 vss roff roffb}
}
set handshake_tracks {
    {A rstb 0 0.000 5.770}
    {A roffb 0 25.820 32.600}
    {A sm 0 6.340 8.760}
    {A clrb_m 0 13.330 16.030}
    {A ack 1 0.000 14.095}
    {A ronb 1 24.320 33.080}
    {A rdyb 2 2.170 18.575}
    {A vrefr 2 0.000 0.650}
    {A clr 3 0.670 17.090}
    {A clrb 4 4.520 16.630}
    {A hold 5 0.000 15.585}
    {A req_on 5 24.780 34.450}
    {A clear 6 10.050 21.565}
    {A req_off 6 26.280 34.450}
    {A rdy 7 9.010 32.120}
    {A clearb 8 12.000 30.680}
    {A nref 9 13.500 31.640}
    {A loff_j 10 19.430 31.160}
    {B off 0 0.000 21.030}
    {B loff_1 0 21.610 22.990}
    {B loff_j 0 26.490 31.160}
    {B on 1 0.000 3.880}
    {B lon_1 1 4.460 5.840}
    {B rdy 1 7.005 32.120}
    {B lon_b 2 1.815 22.530}
    {B loff_2 2 23.110 24.030}
    {B clearb 3 4.205 30.680}
    {B lon_2 4 5.960 6.880}
    {B lon_j 4 9.340 10.260}
    {B nref 4 12.085 31.640}
    {B ron 5 8.695 17.095}
    {B roff 5 22.645 29.355}
    {B loff_b 6 5.060 27.545}
    {B roffb 6 28.730 32.600}
    {B lon_k 7 5.450 11.950}
    {B ronb 7 14.180 33.080}
    {B loff_k 8 17.110 23.610}
}
set handshake_feeds {
    {clearb 30.520}
    {loff_j 31.000}
    {nref 31.480}
    {rdy 31.960}
    {roffb 32.440}
    {ronb 32.920}
}
set handshake_channels {A 11 B 12}
set handshake_riser {vrefr 0.450}
set handshake_width 34.450

proc draw_handshake {} {
    global handshake_devices handshake_tracks handshake_feeds handshake_width
    global handshake_channels handshake_riser

    load handshake
    box values 0 0 0 0

    # Row extents
    foreach row {A_N A_P B_P B_N} {
        set widest($row) 0
        set length($row) 0
    }
    foreach device $handshake_devices {
        lassign $device name model w l row x
        set widest($row) [expr {max($widest($row), $w)}]
        set length($row) [expr {max($length($row), $x + $l / 2 + 0.515)}]
    }
    array set tracks $handshake_channels
    lassign $handshake_riser riser riser_x

    # Row edges on the channel side, bottom to top
    set vss_low 0.3
    set edge(A_N) [expr {$vss_low + 0.635 + $widest(A_N)}]
    set edge(A_P) [expr {$edge(A_N) + 1.6 + ($tracks(A) - 1) * 0.48}]
    set vdda_y [expr {$edge(A_P) + $widest(A_P) + 0.635}]
    set edge(B_P) [expr {$vdda_y + 0.635 + $widest(B_P)}]
    set edge(B_N) [expr {$edge(B_P) + 1.6 + ($tracks(B) - 1) * 0.48}]
    set vss_high [expr {$edge(B_N) + $widest(B_N) + 0.635}]
    set height [expr {$vss_high + 0.3}]
    set toward(A_N) 1
    set toward(A_P) -1
    set toward(B_P) 1
    set toward(B_N) -1
    set rail(A_N) $vss_low
    set rail(A_P) $vdda_y
    set rail(B_P) $vdda_y
    set rail(B_N) $vss_high
    set supply(A_N) vss
    set supply(B_N) vss
    set supply(A_P) vdda
    set supply(B_P) vdda

    # Track heights per net
    foreach track $handshake_tracks {
        lassign $track channel net index x0 x1
        if {$channel eq "A"} {
            set y [expr {$edge(A_P) - 0.8 - $index * 0.48}]
        } else {
            set y [expr {$edge(B_N) - 0.8 - $index * 0.48}]
        }
        set level($channel,$net) $y
        rows_rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    }

    # Place devices and their stubs
    foreach device $handshake_devices {
        lassign $device name model w l row x left gate right
        set dir $toward($row)
        set channel [string index $row 0]
        set e $edge($row)
        set y [expr {$e - $dir * $w / 2.0}]
        rows_device $name $model $w $l $x $y

        # Gate contact beyond the channel-side edge
        set sd [expr {$l / 2.0 + 0.145}]
        lassign [rows_gate $x $e $dir $l] xg yc
        if {$gate eq $riser} {
            lappend drops [list $xg [handshake_lift $xg $yc $dir]]
        } else {
            rows_drop $xg [expr {$yc - $dir * 0.145}] $level($channel,$gate) $dir
            lappend landing($channel,$gate) $xg
        }

        # Source and drain to the rail or the channel
        foreach {net xs} [list $left [expr {$x - $sd}] $right [expr {$x + $sd}]] {
            if {$net eq $supply($row)} {
                rows_stub $xs $y $rail($row)
            } else {
                rows_drop $xs $y $level($channel,$net) $dir
                lappend landing($channel,$net) $xs
            }
        }
    }

    # Bridge same-net landings
    foreach key [array names landing] {
        rows_bridge $landing($key) $level($key)
    }

    # Feeds between the channels
    foreach feed $handshake_feeds {
        lassign $feed net x
        rows_stub $x [expr {$level(A,$net) - 0.16}] [expr {$level(B,$net) + 0.16}]
        rows_via $x $level(A,$net)
        rows_via $x $level(B,$net)
    }

    # Lifted line over the vdda rail
    # The metal3 keeps to the rail and to the gates it feeds, so it crosses no logic
    # other than the rstb and ack pin tracks above its own pin.
    set y0 $level(A,$riser)
    handshake_via2 $riser_x $y0
    rows_rect metal3 [expr {$riser_x - 0.15}] $y0 [expr {$riser_x + 0.15}] $vdda_y
    set xmax $riser_x
    foreach drop $drops {
        lassign $drop xg yc
        rows_rect metal3 [expr {$xg - 0.15}] $yc [expr {$xg + 0.15}] $vdda_y
        set xmax [expr {max($xmax, $xg)}]
    }
    rows_rect metal3 [expr {$riser_x - 0.15}] [expr {$vdda_y - 0.15}] [expr {$xmax + 0.15}] [expr {$vdda_y + 0.15}]

    # Wells and supply rails
    set pend [expr {max($length(A_P), $length(B_P))}]
    set nend [expr {max($length(A_N), $length(B_N))}]
    rows_rect nwell 0.1 [expr {$edge(A_P) - 0.4}] [expr {$pend + 0.4}] [expr {$edge(B_P) + 0.4}]
    rows_rail nsubdiff nsubdiffcont 0.3 $pend $vdda_y
    rows_rail psubdiff psubdiffcont 0.3 $nend $vss_low
    rows_rail psubdiff psubdiffcont 0.3 $nend $vss_high
    set joint [expr {$handshake_width - 0.5}]
    rows_rect metal1 0 [expr {$vdda_y - 0.17}] 0.3 [expr {$vdda_y + 0.17}]
    rows_rect metal1 0 [expr {$vss_low - 0.17}] [expr {$joint + 0.17}] [expr {$vss_low + 0.17}]
    rows_rect metal1 0 [expr {$vss_high - 0.17}] [expr {$joint + 0.17}] [expr {$vss_high + 0.17}]
    rows_rect metal1 [expr {$joint - 0.17}] [expr {$vss_low - 0.17}] [expr {$joint + 0.17}] [expr {$vss_high + 0.17}]

    # Pins at the block edge
    rows_pin vdda metal1 0 [expr {$vdda_y - 0.17}] 0.3 [expr {$vdda_y + 0.17}]
    rows_pin vss metal1 0 [expr {$vss_low - 0.17}] 0.3 [expr {$vss_low + 0.17}]
    foreach track $handshake_tracks {
        lassign $track channel net index x0 x1
        if {$net ni {on off ack hold vrefr req_on req_off rstb}} continue
        set y $level($channel,$net)
        if {$x0 <= 0} {
            rows_pin $net metal2 0 [expr {$y - 0.13}] 0.3 [expr {$y + 0.13}]
        } elseif {$x1 >= $handshake_width - 0.01} {
            rows_pin $net metal2 [expr {$x1 - 0.3}] [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
        }
    }
    select clear
    box values 0 0 0 0
}

# Lift a gate contact to metal3 over its own device
# Magic cannot stack via2 on via1, so the two vias sit one after the other over the
# gate, away from the channel tracks.
proc handshake_lift {x y dir} {
    set y1 [expr {$y - $dir * 0.45}]
    set y2 [expr {$y1 - $dir * 0.35}]
    rows_stub $x [expr {$y + $dir * 0.16}] [expr {$y1 - $dir * 0.16}]
    rows_via $x $y1
    rows_rect metal2 [expr {$x - 0.2}] [expr {$y1 + $dir * 0.16}] [expr {$x + 0.2}] $y2
    handshake_via2 $x $y2
    return $y2
}

proc handshake_via2 {x y} {
    rows_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rows_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rows_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
