# capbank layout

load capbank -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# mirror a P-side rectangle onto the N side with s = -1
proc srect {layer s x1 y1 x2 y2} {
    rect $layer $x1 [expr {$s * $y1}] $x2 [expr {$s * $y2}]
}

# one via with its metals grown around it
proc via {layer s x1 y1 x2 y2} {
    set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set y1 [expr {$s * $y1}]
    set y2 [expr {$s * $y2}]
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x1 - 0.06}] [expr {min($y1, $y2) - 0.06}] [expr {$x2 + 0.06}] [expr {max($y1, $y2) + 0.06}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

# via stack from metal1 up to metal5
proc stack {s x1 y1 x2 y2} {
    foreach layer {via1 via2 via3 via4} {
        via $layer $s $x1 $y1 $x2 $y2
    }
}

proc place {device name x1 y1 args} {
    box ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sg13g2::$device $name {*}$args
    # the cap generator centres its array, so every device is moved to its corner here
    select cell $name
    move to ${x1}um ${y1}um
    select clear
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# unit cap pitch and plate size
set pitch 7.52
set plate 6.92
set capy 9.0
set gap 2.0
set fingerw 5.25
set left -3.2

# columns, least significant bit first
set x0 0.0
for {set k 0} {$k < 4} {incr k} {
    set units [expr {1 << $k}]
    set nf [expr {2 * $units}]
    set span [expr {$pitch * $units - 0.6}]

    # switch, plate_p on the odd diffusions, plate_n on the even
    set swidth [expr {0.51 * $nf + 0.3}]
    set xs0 [expr {$x0 + 0.6}]
    set xs1 [expr {$xs0 + $swidth}]
    place sg13_lv_nmos ms$k $xs0 -2.995 w $fingerw l 0.13 nf $nf topc 1 botc 1 \
        viadrn +25 viasrc -25 viagate 0
    set cx [expr {$xs1 + 2.5}]

    foreach s {1 -1} side {p n} {
        # gate bar on the gate contacts
        srect metal1 $s $xs0 2.765 [expr {$cx + 0.8}] 2.965
        srect metal1 $s [expr {$cx - 0.8}] 2.765 [expr {$cx + 0.8}] 3.165

        # plate bus with its stack to metal5, kept to the outer quarter of the fingers
        # because plate-to-plate coupling adds straight to the all-off capacitance
        foreach layer {metal2 metal3 metal4} {
            srect $layer $s $xs0 1.175 $xs1 2.45
        }
        foreach layer {via2 via3 via4} {
            srect $layer $s [expr {$xs0 + 0.05}] 1.35 [expr {$xs1 - 0.05}] 2.25
        }

        # weak pull-down, gate toward the switch
        if {$s > 0} {set face {topc 0 botc 1}} else {set face {topc 1 botc 0}}
        place sg13_lv_nmos md$side$k [expr {$cx - 1.37}] [expr {$s * 5.0 - 0.355}] \
            w 0.15 l 2 nf 1 viadrn 0 viasrc 0 viagate 0 {*}$face
        # weak pull-up in the n-well strip
        if {$s > 0} {set nwlow 0.36} else {set nwlow 0.56}
        place sg13_lv_pmos mu$side$k [expr {$cx - 1.68}] [expr {$s * 6.8 - $nwlow}] \
            w 0.15 l 2 nf 1 viadrn 0 viasrc 0 viagate 0 {*}$face

        # gates: via pads on the bar and on each gate contact, joined on metal2
        srect metal1 $s [expr {$cx - 0.8}] 4.55 [expr {$cx - 0.2}] 4.875
        srect metal1 $s [expr {$cx + 0.2}] 6.35 [expr {$cx + 0.8}] 6.675
        via via1 $s [expr {$cx - 0.65}] 2.82 [expr {$cx - 0.35}] 3.12
        via via1 $s [expr {$cx + 0.35}] 2.82 [expr {$cx + 0.65}] 3.12
        via via1 $s [expr {$cx - 0.65}] 4.565 [expr {$cx - 0.35}] 4.865
        via via1 $s [expr {$cx + 0.35}] 6.365 [expr {$cx + 0.65}] 6.665
        srect metal2 $s [expr {$cx - 0.65}] 2.82 [expr {$cx - 0.35}] 4.865
        srect metal2 $s [expr {$cx + 0.35}] 2.82 [expr {$cx + 0.65}] 6.665

        # pull-down: left contact to the plate, right contact to the vss rail
        srect metal1 $s [expr {$cx - 2.25}] 5.02 [expr {$cx - 1.09}] 5.18
        srect metal1 $s [expr {$cx - 2.25}] 4.85 [expr {$cx - 1.75}] 5.35
        stack $s [expr {$cx - 2.25}] 4.85 [expr {$cx - 1.75}] 5.35
        srect metal1 $s [expr {$cx + 1.09}] 5.02 [expr {$cx + 1.85}] 5.18
        srect metal1 $s [expr {$cx + 1.6}] 3.7 [expr {$cx + 1.85}] 5.18

        # pull-up: left contact to the plate, right contact to the vdd rail
        srect metal1 $s [expr {$cx - 2.25}] 6.82 [expr {$cx - 1.09}] 6.98
        srect metal1 $s [expr {$cx - 2.25}] 6.65 [expr {$cx - 1.75}] 7.15
        stack $s [expr {$cx - 2.25}] 6.65 [expr {$cx - 1.75}] 7.15
        srect metal1 $s [expr {$cx + 1.09}] 6.82 [expr {$cx + 1.85}] 6.98
        srect metal1 $s [expr {$cx + 1.6}] 6.82 [expr {$cx + 1.85}] 7.8

        # plate strap on metal5, from the switch to the cap bottom plates
        srect metal5 $s $xs0 1.175 [expr {$cx - 1.75}] $capy

        # caps: bottom plates joined on metal5
        set ybase [expr {$s > 0 ? $capy : -$capy - $plate}]
        place cap_cmim c$side$k $x0 $ybase w 5.72 l 5.72 nx $units ny 1
        srect metal5 $s $x0 $capy [expr {$x0 + $span}] [expr {$capy + $plate}]
    }
    port_label b$k metal1 [expr {$xs0 + 0.1}] 2.865

    set x0 [expr {$x0 + $span + $gap}]
}
set right [expr {$x0 - $gap}]

# line pins on top metal over the top plates
foreach s {1 -1} name {lp ln} {
    srect metal6 $s 0 [expr {$capy + 0.8}] $right [expr {$capy + $plate - 0.8}]
    port_label $name metal6 1.0 [expr {$s * ($capy + $plate / 2)}]
}

# substrate tie and vss rails
foreach s {1 -1} {
    srect psd $s [expr {$left - 0.07}] 3.43 [expr {$right + 0.07}] 3.97
    srect metal1 $s [expr {$left - 0.06}] 3.5 [expr {$right + 0.06}] 3.9
    srect psc $s $left 3.5 $right 3.9
}

# n-well strips with their vdd rails
foreach s {1 -1} {
    srect nwell $s [expr {$left + 0.75}] 5.9 [expr {$right + 0.35}] 8.35
    srect nsd $s [expr {$left + 1.0}] 7.53 [expr {$right + 0.1}] 8.07
    srect metal1 $s [expr {$left + 1.01}] 7.6 [expr {$right + 0.09}] 8.0
    srect nsc $s [expr {$left + 1.07}] 7.6 [expr {$right + 0.03}] 8.0
}

# rails joined at the left edge
rect metal2 $left -3.9 [expr {$left + 0.5}] 3.9
rect metal2 [expr {$left + 1.05}] -8.0 [expr {$left + 1.55}] 8.0
foreach s {1 -1} {
    via via1 $s [expr {$left + 0.1}] 3.55 [expr {$left + 0.4}] 3.85
    via via1 $s [expr {$left + 1.15}] 7.65 [expr {$left + 1.45}] 7.95
}
port_label vss metal2 [expr {$left + 0.25}] 0
port_label vdd metal2 [expr {$left + 1.3}] 0

select top cell
drc check
drc catchup
foreach {rule boxes} [drc listall why] {
    puts "magic drc: [llength $boxes] x $rule at [lindex $boxes 0]"
}
gds write capbank
quit -noprompt
