# Pixel layout

# Blocks, each drawn by its own file
source [file join [file dirname [info script]] rows.tcl]
foreach block {photoreceptor change_amp comparators handshake} {
    source [file join [file dirname [info script]] $block.tcl]
}

# Block origins in the pixel
# The handshake sits at the bottom, the change amplifier and its capacitor array
# above it with the comparators at its right, and the photoreceptor on top. A
# channel between the handshake and the change amplifier carries the comparator
# lines to the bus on the left.
array set pixel_origin {
    handshake     {0 0}
    change_amp    {0 25.2}
    comparators   {35.0 25.2}
    photoreceptor {0 60.4}
}

# Bus lines in metal2, left of the blocks
# The bias lines lie apart from the logic lines, with the supplies between them, so
# that no request or reset edge kicks a bias line.
set pixel_bus {sleep vpr vsf vdiff vrefr von voff vss vdda rstb hold ack on off}

# Channel lines in metal1 between the handshake and the change amplifier
array set pixel_channel {on 21.7 off 22.2 vdda 22.7 von 23.2 voff 23.7 vss 24.2 sleep 24.7}

# Paint a rectangle in um
proc pixel_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Via from metal1 to metal2 centred on a point
proc pixel_via1 {x y} {
    pixel_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via from metal2 to metal3 centred on a point, with its metal3 landing
proc pixel_via2 {x y} {
    pixel_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pixel_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal wire of width 0.3 um, running 0.2 um past both end points
proc pixel_horizontal {layer y x1 x2} {
    pixel_rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# Vertical wire of width 0.3 um, running 0.2 um past both end points
proc pixel_vertical {layer x y1 y2} {
    pixel_rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.2}]
}

# X position of a bus line
proc pixel_bus_x {net} {
    global pixel_bus
    return [expr {-1.0 - 0.6 * [lsearch $pixel_bus $net]}]
}

# Join a left-edge pin to its bus line
# A metal2 pin steps down to metal1 just outside the block, so that the wire
# passes under the other bus lines.
proc pixel_to_bus {net layer y} {
    set bus [pixel_bus_x $net]
    if {$layer eq "metal2"} {
        pixel_horizontal metal2 $y -0.45 0.1
        pixel_via1 -0.45 $y
    }
    pixel_horizontal metal1 $y $bus 0.1
    pixel_via1 $bus $y
    return $y
}

proc draw_pixel {} {
    global pixel_origin pixel_bus pixel_channel

    # blocks
    foreach block {photoreceptor change_amp comparators handshake} {
        draw_$block
    }
    load pixel
    foreach block [array names pixel_origin] {
        lassign $pixel_origin($block) x y
        box 0 0 0 0
        getcell $block child 0 0 parent ${x}um ${y}um
        identify x$block
    }
    select clear

    # left-edge pins to the bus: net, layer, y in the pixel
    array set ends {}
    foreach {net layer y} {
        vdda  metal2 63.8   vss   metal2 65.0   vpr  metal2 56.4
        vsf   metal2 55.2   sleep metal2 55.8
        vdda  metal1 35.6   vss   metal1 28.4   vdiff metal1 25.7
        vpr   metal1 26.2   rstb  metal1 27.7   sleep metal1 27.2
        vdda  metal1 10.65  vss   metal1 0.3    rstb  metal2 7.535
        ack   metal2 7.055  vrefr metal2 6.575  hold  metal2 5.135
        off   metal2 18.365 on    metal2 17.885
    } {
        pixel_to_bus $net $layer $y
        lappend ends($net) $y
    }

    # comparator pins down to the channel, and the channel lines to the bus
    foreach {net x} {vss 35.15 vdda 35.75 off 53.535 on 54.135 voff 55.14 von 55.74 sleep 56.34} {
        set y $pixel_channel($net)
        pixel_vertical metal2 $x $y 25.35
        pixel_via1 $x $y
        pixel_horizontal metal1 $y [pixel_bus_x $net] $x
        pixel_via1 [pixel_bus_x $net] $y
        lappend ends($net) $y
    }

    # change amplifier output to the comparator input
    pixel_horizontal metal1 33.7 33.71 35.15

    # bus lines with the pixel's pins at their lower ends
    foreach net [array names ends] {
        set low [tcl::mathfunc::min {*}$ends($net)]
        set high [tcl::mathfunc::max {*}$ends($net)]
        set x [pixel_bus_x $net]
        pixel_vertical metal2 $x [expr {$low - 1.0}] $high
        box [expr {$x - 0.15}]um [expr {$low - 1.2}]um [expr {$x + 0.15}]um [expr {$low - 0.9}]um
        label $net FreeSans 0.1 0 0 0 c metal2
        port make
    }

    # photoreceptor output to the change amplifier input
    # A metal3 riser passes the photoreceptor's gate tracks at a column with no capacitor.
    pixel_vertical metal2 25.74 53.25 53.9
    pixel_via2 25.74 53.9
    pixel_vertical metal3 25.74 53.9 65.6
    pixel_rect metal3 25.54 53.7 25.94 65.8
    pixel_via2 25.74 65.6

    # photodiode node to the edge of the reserved photodiode area
    pixel_horizontal metal2 64.4 -0.45 0.1
    pixel_via1 -0.45 64.4
    pixel_horizontal metal1 64.4 -10.0 -0.45
    box -10.2um 64.25um -9.9um 64.55um
    label pd FreeSans 0.1 0 0 0 c metal1
    port make

    # request outputs at the right edge
    foreach {net y} {req_on 5.135 req_off 4.655} {
        pixel_horizontal metal2 $y 34.3 35.0
        box 34.9um [expr {$y - 0.15}]um 35.2um [expr {$y + 0.15}]um
        label $net FreeSans 0.1 0 0 0 c metal2
        port make
    }
    select clear
}

# Draw, check and write
if {[catch {
    drc off
    draw_pixel
    load pixel
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    puts "pixel: Magic DRC finds $errors errors"
    if {$errors} {puts [drc listall why]}
    file mkdir build/layout
    gds write build/layout/pixel.gds
    puts "pixel: wrote build/layout/pixel.gds"
} message]} {
    puts stderr "pixel: $message"
    exit 1
}
quit -noprompt
