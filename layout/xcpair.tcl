# Cross-coupled pair layout

# Keep the generated cell names fixed between runs.
random seed 1
drc off
load xcpair
select top cell
units microns

# sizes and places (um): inner S/D stripes at 3.2, output spines at 2.0 to 2.6, gate spines at 0.6 to 1.2
set finger_pitch 0.51
set pmos_row 12.4
set inner_stripe 3.2
set output_spine {2.0 2.6}
set gate_spine {0.6 1.2}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# mirror a rectangle into the half given by side (1 right, -1 left)
proc half_rect {side layer x1 y1 x2 y2} {
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# place one generated device centred at (x, y)
proc place_device {type name x y fingers half_box} {
    box [expr {$x - $half_box}]um [expr {$y - 4.59}]um [expr {$x - $half_box}]um [expr {$y - 4.59}]um
    magic::gencell sg13g2::$type $name w 8 l 0.13 nf $fingers guard 1 viasrc 0 viadrn 0
}

# draw one inverter: side 1 is MN2 and MP2 (output lp), side -1 is MN1 and MP1 (output ln)
proc draw_half {side} {
    global finger_pitch pmos_row inner_stripe output_spine gate_spine
    set suffix [expr {$side > 0 ? 2 : 1}]
    foreach {type fingers half_box row rail} [list sg13_lv_nmos 8 2.55 0 -5.8 sg13_lv_pmos 14 4.08 $pmos_row [expr {$pmos_row + 5.8}]] {
        set half_span [expr {$finger_pitch * $fingers / 2.0}]
        set centre [expr {$inner_stripe + $half_span}]
        set letter [expr {$type eq "sg13_lv_nmos" ? "N" : "P"}]
        place_device $type M$letter$suffix [expr {$side * $centre}] $row $fingers $half_box

        # tie both outer source stripes to the guard ring
        foreach y {-3.0 0.0 3.0} {
            half_rect $side metal1 [expr {$centre - $half_box}] [expr {$row + $y - 0.15}] [expr {$centre - $half_span}] [expr {$row + $y + 0.15}]
            half_rect $side metal1 [expr {$centre + $half_span}] [expr {$row + $y - 0.15}] [expr {$centre + $half_box}] [expr {$row + $y + 0.15}]
        }

        # drain and source bars on metal2, tapping every stripe of their own net
        set last_drain [expr {$inner_stripe + $finger_pitch * ($fingers - 1)}]
        set source_spine [list [expr {$centre + $half_span + 0.4}] [expr {$centre + $half_span + 1.0}]]
        foreach {offset drain} {-3.0 0 -1.5 1 0.0 0 1.5 1 3.0 0} {
            set y [expr {$row + $offset}]
            if {$drain} {
                half_rect $side metal2 [lindex $output_spine 0] [expr {$y - 0.25}] [expr {$last_drain + 0.15}] [expr {$y + 0.25}]
                half_rect $side via2 [expr {[lindex $output_spine 0] + 0.05}] [expr {$y - 0.2}] [expr {[lindex $output_spine 1] - 0.05}] [expr {$y + 0.2}]
            } else {
                half_rect $side metal2 [expr {$inner_stripe - 0.15}] [expr {$y - 0.25}] [lindex $source_spine 1] [expr {$y + 0.25}]
                half_rect $side via2 [expr {[lindex $source_spine 0] + 0.05}] [expr {$y - 0.2}] [expr {[lindex $source_spine 1] - 0.05}] [expr {$y + 0.2}]
            }
            for {set stripe $drain} {$stripe <= $fingers} {incr stripe 2} {
                set x [expr {$inner_stripe + $finger_pitch * $stripe}]
                half_rect $side via1 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
            }
        }

        # source spine out to its rail
        set comb_top [expr {$row + 3.25}]
        set comb_bottom [expr {$row - 3.25}]
        half_rect $side metal3 [lindex $source_spine 0] [expr {min($comb_bottom, $rail - 0.4)}] [lindex $source_spine 1] [expr {max($comb_top, $rail + 0.4)}]
        rect metal3 [expr {-[lindex $source_spine 1]}] [expr {$rail - 0.4}] [lindex $source_spine 1] [expr {$rail + 0.4}]

        # gate bars at both ends of the fingers, out to the gate spine
        set last_gate [expr {$inner_stripe + $finger_pitch * ($fingers - 0.5)}]
        foreach end {1 -1} {
            set y1 [expr {$row + $end * 4.075}]
            set y2 [expr {$row + $end * 4.365}]
            half_rect $side metal2 [lindex $gate_spine 0] $y1 [expr {$last_gate + 0.1}] $y2

            # Merge the generator's gate pads on metal1, whose 0.08 um gaps fail M1.b.
            half_rect $side metal1 [expr {$inner_stripe + 0.04}] [expr {$row + $end * 4.115}] [expr {$last_gate + 0.215}] [expr {$row + $end * 4.325}]
        }
    }

    # output spine from the NMOS comb to the PMOS comb
    half_rect $side metal3 [lindex $output_spine 0] -3.25 [lindex $output_spine 1] [expr {$pmos_row + 3.25}]

    # gate spine joining the four gate bars
    half_rect $side metal2 [lindex $gate_spine 0] -4.365 [lindex $gate_spine 1] [expr {$pmos_row + 4.365}]

    # crossing bar from this output to the other half's gate spine, at its own height
    set low [expr {$side > 0 ? 5.6 : 6.5}]
    half_rect $side metal3 [expr {-[lindex $gate_spine 1]}] $low [lindex $output_spine 1] [expr {$low + 0.6}]
    half_rect $side via2 [expr {-[lindex $gate_spine 1] + 0.05}] [expr {$low + 0.05}] [expr {-[lindex $gate_spine 0] - 0.05}] [expr {$low + 0.55}]
}

draw_half 1
draw_half -1

# ports on metal3
proc port_label {name x1 y1 x2 y2 index} {
    rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make $index
}
port_label lp 2.0 0.0 2.6 0.6 1
port_label ln -2.6 0.0 -2.0 0.6 2
port_label vdd -0.4 17.8 0.4 18.6 3
port_label vss -0.4 -6.2 0.4 -5.4 4

select top cell
gds write xcpair.gds
quit -noprompt
