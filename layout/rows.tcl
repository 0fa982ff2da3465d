# Row-style layout helpers shared by the handshake and the comparators

proc rows_rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

# Draw a vertical met1 stub of 0.26 um
proc rows_stub {x y0 y1} {
    rows_rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc rows_via {x y} {
    rows_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a tap strip with its li and met1 rail
proc rows_rail {tap contact x0 x1 y} {
    rows_rect $tap $x0 [expr {$y - 0.235}] $x1 [expr {$y + 0.235}]
    rows_rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rows_rect locali $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rows_rect viali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rows_rect metal1 $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
}

# Draw a gate contact beyond the channel-side edge and return its centre
# Short gates are too close to their contacts, so the gate is led out sideways on
# poly to its own column.
proc rows_gate {x e dir l} {
    set yc [expr {$e + $dir * 0.33}]
    if {$l < 0.5} {
        set xg [expr {$x - $l / 2.0 - 0.605}]
        rows_rect poly [expr {$x - 0.075}] $e [expr {$x + 0.075}] [expr {$e + $dir * 0.495}]
        rows_rect poly [expr {$xg - 0.165}] [expr {$e + $dir * 0.165}] [expr {$x + 0.075}] [expr {$e + $dir * 0.495}]
    } else {
        set xg $x
        rows_rect poly [expr {$x - 0.165}] $e [expr {$x + 0.165}] [expr {$e + $dir * 0.495}]
    }
    rows_rect pc [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    rows_rect locali [expr {$xg - 0.085}] [expr {$yc - 0.185}] [expr {$xg + 0.085}] [expr {$yc + 0.185}]
    rows_rect viali [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    return [list $xg $yc]
}

# Place a kit device with its centre at x, y
proc rows_device {name model w l x y} {
    if {$model eq "pfet_01v8"} {
        set hx [expr {$l / 2.0 + 0.47}]
        set hy [expr {$w / 2.0 + 0.31}]
    } else {
        set hx [expr {$l / 2.0 + 0.29}]
        set hy [expr {$w / 2.0 + 0.13}]
    }
    box values [expr {$x - $hx}]um [expr {$y - $hy}]um [expr {$x - $hx}]um [expr {$y - $hy}]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 0 full_metal 1
}

# Run a stub from a device terminal to a channel track and drop a via on it
proc rows_drop {x y track dir} {
    rows_stub $x $y [expr {$track + $dir * 0.16}]
    rows_via $x $track
}

# Bridge same-net landings on one track closer than the met1 spacing allows
# Facing stubs of one net can land that close, and DRC flags the gap although both
# pieces are on the same net.
proc rows_bridge {landings y} {
    set xs [lsort -real $landings]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a > 0 && $b - $a < 0.6} {
            rows_rect metal1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
        }
    }
}

proc rows_pin {name layer x0 y0 x1 y1} {
    rows_rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}
