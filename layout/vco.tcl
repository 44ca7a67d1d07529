# OPHID ring oscillator layout

# Device sizes from spice/vco.spice: finger width and length (um), fingers
set size(tail)    {5    0.7  6}   ;# XMT
set size(mirror)  {5    0.7  3}   ;# XMM
set size(pdiode)  {5    0.7  1}   ;# XMPB
set size(ndiode)  {5    0.3  1}   ;# XMNB
set size(ncopy)   {5    0.3  1}   ;# XMNP
set size(pstarve) {5    0.7  20}  ;# XM1P, XM2P, XM3P
set size(nstarve) {5    0.3  20}  ;# XM1N, XM2N, XM3N
set size(pinv)    {4    0.35 6}   ;# XM1A, XM2A, XM3A
set size(ninv)    {4    0.15 3}   ;# XM1B, XM2B, XM3B
set size(stop)    {2    0.15 12}  ;# XM1S, XM2S, XM3S
set size(hold)    {0.42 0.15 1}   ;# XM1H
set size(switch)  {0.5  0.15 1}   ;# XBkSi, one unit
set size(plate)   {0.42 1.5  1}   ;# XBkHi
set size(r1p)     {2    0.15 1}   ;# XR1P, XD1P, XD3P
set size(r1n)     {1    0.15 1}   ;# XR1N, XD1N, XD3N
set size(r2p)     {2    0.15 3}   ;# XR2P
set size(r2n)     {3    0.15 1}   ;# XR2N

# Switch fingers and MIM units of each band bit
set bits {1 2 4 8 16}
set unit_cap {2.4 2.4}

# Pitches of the node tracks and band lines, gap between devices in a row (um)
set track_pitch 1.2
set band_pitch 0.8
set gap 0.6
set out_dir build/layout

# Geometry helpers
proc snap_um {v} { return [expr {round($v * 200.0) / 200.0}] }
proc to_um {v} { return "[format %.3f [snap_um $v]]um" }

proc rect {layer x1 y1 x2 y2} {
    box values [to_um [expr {min($x1, $x2)}]] [to_um [expr {min($y1, $y2)}]] \
        [to_um [expr {max($x1, $x2)}]] [to_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a wire of a given width from (x1, y1) to (x2, y2), one leg at a time
proc route {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2 || $y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
            [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        route $layer $width $x1 $y1 $x2 $y1
        route $layer $width $x2 $y1 $x2 $y2
    }
}

# Place one via of the kit, centred on (x, y)
proc put_via {name x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $name]
    box values [to_um [expr {$x - $half}]] [to_um [expr {$y - $half}]] \
        [to_um [expr {$x + $half}]] [to_um [expr {$y + $half}]]
    sky130::${name}_draw
}

# Stack vias from one metal to a higher one
proc via_stack {x y from to} {
    set names {via1 via2 via3}
    for {set m $from} {$m < $to} {incr m} {
        put_via [lindex $names [expr {$m - 1}]] $x $y
    }
}

# Draw a device of the kit in a cell of its own and measure it
proc make_device {cell kind w l nf args} {
    global dev_cell
    load $cell
    box values 0 0 0 0
    set params [dict merge [sky130::${kind}_defaults] \
        [list w $w l $l nf $nf m 1] $args]
    # Widen the finger pitch of short gates, so that every finger keeps its
    # own poly contact and a via fits on each source and drain.
    if {$l < 0.26 && $nf > 1} {
        dict set params min_allc 0
        dict set params min_effl 0.25
    }
    sky130::${kind}_draw $params
    set gate [dict get {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet
        sky130_fd_pr__pfet_01v8_lvt pfetlvt} $kind]
    box values -200um -200um 200um 200um
    select area $gate
    lassign [select bbox] gx1 gy1 gx2 gy2
    select clear
    lassign [property FIXED_BBOX] rx1 ry1 rx2 ry2
    set s 0.005
    set pitch [expr {$l + 0.29}]
    if {$nf > 1} {set pitch [expr {(($gx2 - $gx1) * $s - $l) / ($nf - 1)}]}
    set dev_cell($cell) [dict create kind [expr {[string match *nfet* $kind] ? "n" : "p"}] \
        w $w l $l nf $nf pitch $pitch \
        cx [expr {($gx1 + $gx2) * $s / 2.0}] cy [expr {($gy1 + $gy2) * $s / 2.0}] \
        rx [expr {$rx2 * $s}] ry [expr {$ry2 * $s}]]
    load vco
}

# Place a device cell so that its gates are centred on (x, y)
proc place_device {cell name x y} {
    global dev_cell dev
    set d $dev_cell($cell)
    set ox [expr {$x - [dict get $d cx]}]
    set oy [expr {$y - [dict get $d cy]}]
    box values [to_um $ox] [to_um $oy] [to_um $ox] [to_um $oy]
    getcell $cell child 0 0
    identify $name
    dict set d x $x
    dict set d y $y
    dict set d ox $ox
    dict set d oy $oy
    set dev($name) $d
}

# Ring centre lines of a placed device
proc ring_line {name side} {
    global dev
    set d $dev($name)
    set ox [dict get $d ox]
    set oy [dict get $d oy]
    switch $side {
        top    {return [expr {$oy + [dict get $d ry]}]}
        bottom {return [expr {$oy - [dict get $d ry]}]}
        left   {return [expr {$ox - [dict get $d rx]}]}
        right  {return [expr {$ox + [dict get $d rx]}]}
    }
}

# Centre x of source/drain column j (0 is the left end)
proc column_x {name j} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d x] + ($j - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

proc column_list {name parity} {
    global dev
    set nf [dict get $dev($name) nf]
    set result {}
    for {set j [expr {$parity eq "even" ? 0 : 1}]} {$j <= $nf} {incr j 2} {
        lappend result [column_x $name $j]
    }
    return $result
}

# Gate contact row of a placed device
proc gate_y {name side} {
    global dev
    set d $dev($name)
    set reach [expr {[dict get $d w] / 2.0 + ([dict get $d kind] eq "n" ? 0.275 : 0.32)}]
    return [expr {[dict get $d y] + ($side eq "top" ? $reach : -$reach)}]
}

# Join every gate contact of one row with first metal. Returns the row's y.
proc gate_row {name side} {
    global dev
    set d $dev($name)
    set y [gate_y $name $side]
    set nf [dict get $d nf]
    set first [expr {[dict get $d x] - ($nf - 1) / 2.0 * [dict get $d pitch]}]
    set last [expr {[dict get $d x] + ($nf - 1) / 2.0 * [dict get $d pitch]}]
    rect metal1 [expr {$first - 0.145}] [expr {$y - 0.115}] [expr {$last + 0.145}] [expr {$y + 0.115}]
    return $y
}

# Carry a gate row on first metal as far as x, from the nearest gate
proc gate_reach {name side x} {
    global dev
    set d $dev($name)
    set y [gate_y $name $side]
    set nf [dict get $d nf]
    set first [expr {[dict get $d x] - ($nf - 1) / 2.0 * [dict get $d pitch]}]
    set i [expr {max(0, min($nf - 1, round(($x - $first) / [dict get $d pitch])))}]
    set xg [expr {$first + $i * [dict get $d pitch]}]
    rect metal1 [expr {min($x, $xg) - 0.115}] [expr {$y - 0.115}] [expr {max($x, $xg) + 0.115}] [expr {$y + 0.115}]
    return $y
}

# Strap one set of source/drain columns on second metal at height dy from
# the gate centre. Returns the strap's y.
proc strap_row {name parity dy {from ""} {to ""}} {
    global dev
    set y [expr {[dict get $dev($name) y] + $dy}]
    set xs [column_list $name $parity]
    foreach x $xs { put_via via1 $x $y }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$from ne ""} {set x1 [expr {min($x1, $from)}]}
    if {$to ne ""} {set x2 [expr {max($x2, $to)}]}
    rect metal2 [expr {$x1 - 0.14}] [expr {$y - 0.19}] [expr {$x2 + 0.14}] [expr {$y + 0.19}]
    return $y
}

# Tie one set of source/drain columns to the guard ring by local interconnect
proc tie_ring {name parity side} {
    global dev
    set d $dev($name)
    set edge [expr {[dict get $d y] + ($side eq "top" ? 1 : -1) * [dict get $d w] / 2.0}]
    set ring_y [ring_line $name $side]
    foreach x [column_list $name $parity] {
        rect locali [expr {$x - 0.085}] $edge [expr {$x + 0.085}] $ring_y
    }
}

proc port_label {name layer x y index} {
    box values [to_um [expr {$x - 0.1}]] [to_um [expr {$y - 0.1}]] [to_um [expr {$x + 0.1}]] [to_um [expr {$y + 0.1}]]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}

# Draw the device cells
proc sized {key args} {
    global size
    lassign $size($key) w l nf
    return [list $w $l $nf {*}$args]
}
proc half {cell} {
    global dev_cell
    return [dict get $dev_cell($cell) rx]
}
proc height {cell} {
    global dev_cell
    return [expr {2 * [dict get $dev_cell($cell) ry]}]
}
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

load vco
# Gate contacts face the node tracks or the band lines. A source tied to its
# ring by local interconnect needs the other side free of gate contacts.
make_device vco_tail    $plvt {*}[sized tail] botc 0 viagb 100
make_device vco_mirror  $plvt {*}[sized mirror] botc 0 viagb 100
make_device vco_pdiode  $plvt {*}[sized pdiode] botc 0 viagb 100
make_device vco_ndiode  $nfet {*}[sized ndiode] botc 0 viagb 100
make_device vco_ncopy   $nfet {*}[sized ncopy] botc 0 viagb 100
make_device vco_pstarve $plvt {*}[sized pstarve] botc 0 viagb 100
make_device vco_nstarve $nfet {*}[sized nstarve] botc 0 gbc 0
make_device vco_stop    $nfet {*}[sized stop] botc 0 viagb 100
make_device vco_pinv    $plvt {*}[sized pinv] topc 0 viagt 100
make_device vco_ninv    $nfet {*}[sized ninv] botc 0 viagb 100
make_device vco_hold    $pfet {*}[sized hold] topc 0 viagt 100
make_device vco_r1p     $pfet {*}[sized r1p] topc 0 viagt 100
make_device vco_r1n     $nfet {*}[sized r1n] botc 0 viagb 100
make_device vco_r2p     $pfet {*}[sized r2p] topc 0 viagt 100
make_device vco_r2n     $nfet {*}[sized r2n] botc 0 viagb 100
make_device vco_plate   $pfet {*}[sized plate] topc 0 viagt 100
# Long holders that do not fit side by side abut in a chain on one shared
# ring, fed from the vias of the last one
make_device vco_plate_chain $pfet {*}[sized plate] topc 0 grc 0
foreach bit {0 1 2 3 4} {
    lassign $size(switch) w l
    make_device vco_switch$bit $nfet $w $l [lindex $bits $bit] botc 0 viagb 100
}
foreach bit {0 1 2 3 4} {
    set n [lindex $bits $bit]
    set nx [expr {$n == 16 ? 2 : 1}]
    load vco_cap$bit
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w [lindex $unit_cap 0] l [lindex $unit_cap 1] nx $nx ny [expr {$n / $nx}]]]
    box values -200um -200um 200um 200um
    select area mimcap
    set cap_box($bit) [select bbox]
    select area via3
    set cap_via($bit) [select bbox]
    select clear
    load vco
}

# Gate centre that puts a cell's ring bottom or top on a line
proc line_up {cell line} {
    global dev_cell
    set d $dev_cell($cell)
    return [expr {$line + [dict get $d ry] + [dict get $d cy]}]
}
proc line_down {cell line} {
    global dev_cell
    set d $dev_cell($cell)
    return [expr {$line - [dict get $d ry] + [dict get $d cy]}]
}
proc stack_on {below cell} {
    return [line_up $cell [ring_line $below top]]
}

# Lay out one bank over each starver column, the core between them
set mim_pitch_x [expr {([lindex $cap_box(4) 2] - [lindex $cap_box(4) 0]) * 0.005 - [lindex $unit_cap 0]}]
set mim_pitch_y [expr {[lindex $unit_cap 1] + 1.6}]
set w_unit [lindex $unit_cap 0]
set bank_pitch [expr {6 * $mim_pitch_x + 1.2}]
set wide_inv [expr {max([half vco_pinv], [half vco_ninv])}]
set wide_out [expr {max([half vco_r1p], [half vco_r1n])}]
set core_pitch [expr {2 * $wide_inv + 2 * $wide_out + 2 * $gap}]
foreach k {0 1 2} {
    set x_column($k) [expr {($k - 1) * $bank_pitch}]
    set x_spine($k) [expr {($k - 1) * $core_pitch}]
    set x_inv($k) [expr {$x_spine($k) + 0.3}]
    set x_out($k) [expr {$x_inv($k) + $wide_inv + $gap + $wide_out}]
}
set x_r2 [expr {$x_out(2) + $wide_out + $gap + max([half vco_r2p], [half vco_r2n])}]
set x_hold [expr {$x_inv(0) - $wide_inv - $gap - [half vco_hold]}]

# Stack the starver columns on the ground rail
set y_vss 0.0
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    place_device vco_stop M${s}S $x_column($k) [line_up vco_stop $y_vss]
    place_device vco_nstarve M${s}N $x_column($k) [stack_on M${s}S vco_nstarve]
}
set y_pvdd [expr {[ring_line M1N top] + 2.0}]
foreach k {0 1 2} {
    place_device vco_pstarve M[expr {$k + 1}]P $x_column($k) [line_up vco_pstarve $y_pvdd]
}

# Place the bias devices
set x_bias [expr {[ring_line M1P left] - 1.0}]
set x_edge $x_bias
foreach {cell name} {vco_pdiode XMPB vco_mirror XMM vco_tail XMT} {
    set rx [half $cell]
    place_device $cell $name [expr {$x_edge - $rx}] [line_up $cell $y_pvdd]
    set x_edge [expr {$x_edge - 2 * $rx - $gap}]
}
set x_edge $x_bias
foreach {cell name} {vco_ncopy XMNP vco_ndiode XMNB} {
    set rx [half $cell]
    place_device $cell $name [expr {$x_edge - $rx}] [line_up $cell [ring_line M1N bottom]]
    set x_edge [expr {$x_edge - 2 * $rx - $gap}]
}

# Place the core rows around the node tracks
set y_jog [list [expr {[ring_line M1P top] + 1.5}] [expr {[ring_line M1P top] + 2.3}]]
set y_stub_level [expr {[ring_line M1P top] + 0.7}]
set y_core [expr {[ring_line M1P top] + 3.2}]
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    set out [expr {$k == 1 ? "R1" : "D$s"}]
    place_device vco_ninv M${s}B $x_inv($k) [line_up vco_ninv $y_core]
    place_device vco_r1n X${out}N $x_out($k) [line_up vco_r1n $y_core]
}
place_device vco_r2n XR2N $x_r2 [line_up vco_r2n $y_core]
set y_core_top [expr {$y_core + max([height vco_ninv], [height vco_r1n], [height vco_r2n])}]
set y_track {}
for {set i 0} {$i < 3} {incr i} { lappend y_track [expr {$y_core_top + 1.1 + $i * $track_pitch}] }
set y_prow [expr {[lindex $y_track end] + 1.1}]
set y_prow_top [expr {$y_prow + max([height vco_pinv], [height vco_r1p], [height vco_r2p], [height vco_hold])}]
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    set out [expr {$k == 1 ? "R1" : "D$s"}]
    place_device vco_pinv M${s}A $x_inv($k) [line_down vco_pinv $y_prow_top]
    place_device vco_r1p X${out}P $x_out($k) [line_down vco_r1p $y_prow_top]
}
place_device vco_r2p XR2P $x_r2 [line_down vco_r2p $y_prow_top]
place_device vco_hold M1H $x_hold [line_down vco_hold $y_prow_top]

# Place the banks, every block on the lower edge
set y_bus [expr {$y_prow_top + 1.0}]
set y_strap [expr {$y_prow_top + 2.2}]
set y_bank [expr {$y_strap + 0.9}]
proc place_cap {bit name capm_left edge} {
    global cap_box cap_via unit_cap mim_pitch_y capm
    set s 0.005
    set ox [expr {$capm_left - [lindex $cap_box($bit) 0] * $s}]
    set oy [expr {$edge + ($mim_pitch_y - [lindex $unit_cap 1]) / 2.0 - [lindex $cap_box($bit) 1] * $s}]
    box values [to_um $ox] [to_um $oy] [to_um $ox] [to_um $oy]
    getcell vco_cap$bit child 0 0
    identify $name
    set top [expr {([lindex $cap_box($bit) 3] - [lindex $cap_box($bit) 1]) * $s + $edge + $mim_pitch_y - [lindex $unit_cap 1]}]
    set capm($name) [list $capm_left [expr {[lindex $cap_via($bit) 0] * $s + $ox}] $top]
}
set block_column {4 0 3 2 2 3 1 4 0 5}
foreach k {0 1 2} {
    set b [expr {$k + 1}]
    set left [expr {$x_column($k) - (6 * $mim_pitch_x - 1.2) / 2.0 + 0.2}]
    for {set c 0} {$c < 6} {incr c} { set capm_left($k,$c) [expr {$left + $c * $mim_pitch_x}] }
    foreach {bit c} $block_column {
        place_cap $bit XB${b}C$bit $capm_left($k,$c) $y_bank
        # Exit each bottom plate from its top unit, between the MIM and its via
        set exits($k,$bit) {}
        foreach i [expr {$bit == 4 ? "0 1" : "0"}] {
            set via_left [expr {[lindex $capm(XB${b}C$bit) 1] + $i * $mim_pitch_x}]
            lappend exits($k,$bit) [expr {($capm_left($k,[expr {$c + $i}]) + $w_unit + $via_left) / 2.0}]
        }
        set exit_y($k,$bit) [expr {[lindex $capm(XB${b}C$bit) 2] - $mim_pitch_y / 2.0}]
    }
}
set y_bank_top [lindex $capm(XB1C4) 2]

# Place switches, band lines and holders over the banks
set y_switch [expr {$y_bank_top + 1.0}]
set order {4 3 2 1 0}
foreach k {0 1 2} {
    set b [expr {$k + 1}]
    set x_free [expr {$x_column($k) - $bank_pitch / 2.0 + 0.3}]
    foreach bit $order {
        set cell vco_switch$bit
        set rx [half $cell]
        set want [expr {([lindex $exits($k,$bit) 0] + [lindex $exits($k,$bit) end]) / 2.0}]
        set x [expr {max($want, $x_free + $rx)}]
        place_device $cell XB${b}S$bit $x [line_up $cell $y_switch]
        set x_free [expr {[ring_line XB${b}S$bit right] + 0.5}]
    }
    if {$x_free > $x_column($k) + $bank_pitch / 2.0 + 0.2} {
        error "the band switches do not fit over a bank"
    }
}
set y_band0 [expr {[ring_line XB1S4 top] + 0.9}]
set y_band {}
for {set bit 0} {$bit < 5} {incr bit} { lappend y_band [expr {$y_band0 + $bit * $band_pitch}] }
set y_holder [expr {[lindex $y_band end] + 0.9}]

# Stand each holder over its switch, gate above gate, pushed right where the
# switch is narrower than the holder. Holders too long for that abut in a
# chain across the middle of the bank.
proc switch_gate_x {name} {
    global dev
    set nf [dict get $dev($name) nf]
    return [expr {[dict get $dev($name) x] - ($nf % 2 ? 0 : [dict get $dev($name) pitch] / 2.0)}]
}
foreach k {0 1 2} {
    set b [expr {$k + 1}]
    set rx [half vco_plate]
    set x_free [expr {$x_column($k) - $bank_pitch / 2.0 + 0.3}]
    set spread {}
    foreach bit $order {
        set x [expr {max([switch_gate_x XB${b}S$bit], $x_free + $rx)}]
        lappend spread $x
        set x_free [expr {$x + $rx + $gap}]
    }
    set chain [expr {$x_free - $gap > $x_column($k) + $bank_pitch / 2.0 + 0.2}]
    if {$chain && 10 * [half vco_plate_chain] > $bank_pitch - 0.5} {
        error "the plate holders do not fit over a bank"
    }
    set x_free [expr {$x_column($k) - 5 * [half vco_plate_chain]}]
    foreach bit $order x $spread {
        set cell [expr {$chain && $bit != [lindex $order end] ? "vco_plate_chain" : "vco_plate"}]
        if {$chain} {set x [expr {$x_free + [half $cell]}]}
        place_device $cell XB${b}H$bit $x [line_up $cell $y_holder]
        set x_free [ring_line XB${b}H$bit right]
    }

    # A holder's gate drop runs up from its band line and a switch's runs down
    # to its own, so the two must not share a column where the holder's line is lower
    foreach bit $order {
        foreach other $order {
            if {$other != $bit && [lindex $y_band $bit] < [lindex $y_band $other] &&
                abs([dict get $dev(XB${b}H$bit) x] - [switch_gate_x XB${b}S$other]) < 0.6} {
                error "the gate drop of holder $bit crosses switch $other"
            }
        }
    }
}
set y_hvdd [ring_line XB1H4 top]

# Cover the pMOS rows with n-well
set x_left [expr {[ring_line XMT left] - 1.5}]
set x_right [expr {$x_column(2) + $bank_pitch / 2.0 + 0.5}]
rect nwell [expr {$x_left + 0.5}] [expr {$y_pvdd - 0.45}] [expr {[ring_line M3P right] + 0.45}] [expr {[ring_line M1P top] + 0.45}]
rect nwell [expr {[ring_line M1H left] - 0.45}] [expr {$y_prow - 0.45}] [expr {[ring_line XR2P right] + 0.45}] [expr {$y_prow_top + 0.45}]
rect nwell [expr {[ring_line XB1H4 left] - 0.45}] [expr {$y_holder - 0.45}] [expr {[ring_line XB3H0 right] + 0.45}] [expr {$y_hvdd + 0.45}]

# Draw the supply lines and the spines that join them
set y_core_vss $y_core
set y_switch_vss $y_switch
rect metal1 [expr {$x_left - 0.2}] [expr {$y_vss - 0.2}] [ring_line M3S right] [expr {$y_vss + 0.2}]
rect metal1 [expr {$x_left - 0.2}] [expr {$y_core - 0.2}] [ring_line XR2N right] [expr {$y_core + 0.2}]
rect metal1 [expr {$x_left - 0.2}] [expr {$y_switch - 0.2}] [ring_line XB3S0 right] [expr {$y_switch + 0.2}]
set x_gnd $x_left
rect metal3 [expr {$x_gnd - 0.19}] $y_vss [expr {$x_gnd + 0.19}] $y_switch
foreach y [list $y_vss $y_core $y_switch] { via_stack $x_gnd $y 1 3 }
rect metal1 [ring_line XMT left] [expr {$y_pvdd - 0.2}] [expr {$x_right + 0.2}] [expr {$y_pvdd + 0.2}]
rect metal1 [ring_line M1H left] [expr {$y_prow_top - 0.2}] [expr {$x_right + 0.2}] [expr {$y_prow_top + 0.2}]
rect metal1 [ring_line XB1H4 left] [expr {$y_hvdd - 0.2}] [expr {$x_right + 0.2}] [expr {$y_hvdd + 0.2}]
set x_vdd $x_right
rect metal3 [expr {$x_vdd - 0.19}] $y_pvdd [expr {$x_vdd + 0.19}] $y_hvdd
foreach y [list $y_pvdd $y_prow_top $y_hvdd] { via_stack $x_vdd $y 1 3 }

# Tie the bias sources and close the diodes
foreach name {XMT XMM XMPB XMNB XMNP} {
    tie_ring $name even bottom
    set y_gate($name) [gate_row $name top]
}
set y_ifix $y_gate(XMNB)
set y_pbias $y_gate(XMPB)
rect metal1 [ring_line XMT left] [expr {$y_pbias - 0.115}] [expr {[dict get $dev(XMM) x] + 1.0}] [expr {$y_pbias + 0.115}]
proc diode {name} {
    global dev y_gate
    set x [expr {[column_x $name 1] - [dict get $dev($name) pitch] / 2.0}]
    set y [strap_row $name odd 0 $x]
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $y_gate($name))}] [expr {$x + 0.14}] [expr {max($y, $y_gate($name))}]
    put_via via1 $x $y_gate($name)
    return $y
}
set y_tail [diode XMT]
diode XMPB
diode XMNB

# Join the mirror to the nMOS diode, the copy to the pMOS diode
foreach {top bottom} {XMM XMNB XMPB XMNP} {
    set x [expr {(max([ring_line $top left], [ring_line $bottom left]) + min([ring_line $top right], [ring_line $bottom right])) / 2.0}]
    set y1 [strap_row $top odd 0 $x $x]
    set y2 [strap_row $bottom odd 0 $x $x]
    rect metal3 [expr {$x - 0.19}] $y2 [expr {$x + 0.19}] $y1
    put_via via2 $x $y1
    put_via via2 $x $y2
}
foreach name {XMNB XMNP} {
    set x [dict get $dev($name) x]
    rect metal1 [expr {$x - 0.2}] $y_vss [expr {$x + 0.2}] [ring_line $name bottom]
}

# Run the starver bias lines
rect metal1 [ring_line XMNB left] [expr {$y_ifix - 0.115}] $x_column(2) [expr {$y_ifix + 0.115}]
rect metal1 [expr {[dict get $dev(XMPB) x] - 1.0}] [expr {$y_pbias - 0.115}] $x_column(2) [expr {$y_pbias + 0.115}]

# Wire the starver columns
set quarter_n [expr {[lindex $size(nstarve) 0] / 4.0}]
set quarter_b [expr {[lindex $size(ninv) 0] / 4.0}]
set quarter_a [expr {[lindex $size(pinv) 0] / 4.0}]
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    set x $x_column($k)
    tie_ring M${s}S even bottom
    set y_stop_gate($k) [gate_row M${s}S top]
    set y1 [strap_row M${s}S odd 0 [expr {$x + 0.3}] [expr {$x + 0.3}]]
    set y2 [strap_row M${s}N even -$quarter_n [expr {$x + 0.3}] [expr {$x + 0.3}]]
    rect metal3 [expr {$x + 0.11}] $y1 [expr {$x + 0.49}] $y2
    put_via via2 [expr {$x + 0.3}] $y1
    put_via via2 [expr {$x + 0.3}] $y2
    gate_row M${s}N top
    tie_ring M${s}P even bottom
    gate_row M${s}P top
}

# Hold stop switches 2 and 3 on from vdd
route metal1 0.23 [dict get $dev(M2S) x] $y_stop_gate(1) $x_vdd $y_stop_gate(1)
via_stack $x_vdd $y_stop_gate(1) 1 3
rect metal3 [expr {$x_vdd - 0.19}] $y_stop_gate(1) [expr {$x_vdd + 0.19}] $y_pvdd

# Route the virtual supplies through the channel
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    set x_top_n $x_spine($k)
    set x_top_p [expr {$x_spine($k) + 1.5}]
    set x_bottom_n [expr {$x_column($k) + ($k == 2 ? -3.5 : ($k == 0 ? 1.5 : 0))}]
    set x_bottom_p [expr {$x_column($k) + ($k == 2 ? -1.5 : ($k == 0 ? 3.5 : 0.8))}]
    # The line on the outside of each turn crosses the channel higher
    set jog_n [lindex $y_jog [expr {$k == 0 ? 1 : 0}]]
    set jog_p [lindex $y_jog [expr {$k == 0 ? 0 : 1}]]
    set y_n_top [strap_row M${s}B even -$quarter_b $x_top_n $x_top_n]
    set y_n_bottom [strap_row M${s}N odd $quarter_n $x_bottom_n $x_bottom_n]
    put_via via2 $x_top_n $y_n_top
    put_via via2 $x_bottom_n $y_n_bottom
    route metal3 0.38 $x_top_n $y_n_top $x_top_n $jog_n
    route metal3 0.38 $x_top_n $jog_n $x_bottom_n $jog_n
    route metal3 0.38 $x_bottom_n $jog_n $x_bottom_n $y_n_bottom
    set y_p_top [strap_row M${s}A even $quarter_a $x_top_p $x_top_p]
    set y_p_bottom [strap_row M${s}P odd 0 $x_bottom_p $x_bottom_p]
    put_via via2 $x_top_p $y_p_top
    put_via via2 $x_bottom_p $y_p_bottom
    route metal3 0.38 $x_top_p $y_p_top $x_top_p $jog_p
    route metal3 0.38 $x_top_p $jog_p $x_bottom_p $jog_p
    route metal3 0.38 $x_bottom_p $jog_p $x_bottom_p $y_p_bottom
    set turn_n($k) [expr {abs($x_top_n - $x_bottom_n)}]
    set turn_p($k) [expr {abs($x_top_p - $x_bottom_p)}]
}

# The middle stage turns little, so it carries stubs that match the outer turns
route metal3 0.38 $x_column(1) $y_stub_level [expr {$x_column(1) - $turn_n(0) + $turn_n(1)}] $y_stub_level
route metal3 0.38 [expr {$x_column(1) + 0.8}] $y_stub_level [expr {$x_column(1) + 0.8 + $turn_p(0) - $turn_p(1)}] $y_stub_level

# Draw the node tracks
set x_track0 [expr {$x_spine(0) - 0.4}]
set x_track1 [expr {$x_out(2) + 0.4}]
foreach y $y_track {
    rect metal2 $x_track0 [expr {$y - 0.19}] $x_track1 [expr {$y + 0.19}]
}

# Wire the inverters
foreach k {0 1 2} {
    set s [expr {$k + 1}]
    set prev [expr {($k + 2) % 3}]
    set xr [expr {$x_spine($k) + 0.6}]
    gate_row M${s}B top
    gate_row M${s}A bottom
    set yb [gate_reach M${s}B top $xr]
    set ya [gate_reach M${s}A bottom $xr]
    rect metal1 [expr {$xr - 0.115}] $yb [expr {$xr + 0.115}] $ya
    put_via via1 $xr [lindex $y_track $prev]
    set xs $x_spine($k)
    set y_low($k) [strap_row M${s}B odd $quarter_b $xs $xs]
    set y_high($k) [strap_row M${s}A odd -$quarter_a $xs $xs]
    put_via via2 $xs $y_low($k)
    put_via via2 $xs $y_high($k)
    put_via via2 $xs [lindex $y_track $k]

    # Wire the restorer or its dummy
    set out [expr {$k == 1 ? "R1" : "D$s"}]
    tie_ring X${out}N even bottom
    tie_ring X${out}P even top
    set yb [gate_row X${out}N top]
    gate_row X${out}P bottom
    set xg [dict get $dev(X${out}N) x]
    set ya [gate_reach X${out}P bottom $xg]
    rect metal1 [expr {$xg - 0.115}] $yb [expr {$xg + 0.115}] $ya
    put_via via1 $xg [lindex $y_track $k]
    set xo [expr {$x_out($k) + $wide_out - 0.04}]
    set y1 [strap_row X${out}N odd 0 "" $xo]
    set y2 [strap_row X${out}P odd 0 "" $xo]
    rect metal3 [expr {$xo - 0.19}] $y1 [expr {$xo + 0.19}] $y2
    put_via via2 $xo $y1
    put_via via2 $xo $y2
    set x_restorer_out($k) $xo
}

# Wire the restorer's output stage
tie_ring XR2N even bottom
tie_ring XR2P even top
gate_row XR2N top
gate_row XR2P bottom
set x_r2_gate [dict get $dev(XR2N) x]
set yb [gate_reach XR2N top $x_r2_gate]
set ya [gate_reach XR2P bottom $x_r2_gate]
rect metal1 [expr {$x_r2_gate - 0.115}] $yb [expr {$x_r2_gate + 0.115}] $ya
set y_hop [expr {$y_core_top + 0.45}]
via_stack $x_r2_gate $y_hop 1 4
rect metal3 [expr {$x_r2_gate - 0.25}] [expr {$y_hop - 0.25}] [expr {$x_r2_gate + 0.25}] [expr {$y_hop + 0.25}]
via_stack $x_restorer_out(1) $y_hop 3 4
route metal4 0.4 $x_restorer_out(1) $y_hop $x_r2_gate $y_hop
set x_clk [expr {$x_r2 + max([half vco_r2p], [half vco_r2n]) + 0.07}]
set y1 [strap_row XR2N odd 0 "" $x_clk]
set y2 [strap_row XR2P odd 0 "" $x_clk]
rect metal3 [expr {$x_clk - 0.19}] $y1 [expr {$x_clk + 0.19}] $y2
put_via via2 $x_clk $y1
put_via via2 $x_clk $y2
set y_clk [expr {($y1 + $y2) / 2.0}]

# Run the node spines up to the plate straps. Every node gets the same length
# of fourth metal, so n2 carries a stub as long as the runs of n1 and n3.
set x_landing(0) [expr {$capm_left(0,5) + $w_unit / 2.0}]
set x_landing(2) [expr {$capm_left(2,0) + $w_unit / 2.0}]
set run [expr {$x_spine(0) - $x_landing(0)}]
set y_stub [expr {$y_prow_top + 0.2}]
foreach k {0 1 2} {
    set xs $x_spine($k)
    set y_end [expr {$k == 1 ? $y_strap : $y_bus}]
    rect metal3 [expr {$xs - 0.19}] $y_low($k) [expr {$xs + 0.19}] $y_end
    put_via via3 $xs $y_end
}
route metal4 0.4 $x_spine(0) $y_bus [expr {$x_spine(0) - $run}] $y_bus
route metal4 0.4 $x_landing(0) $y_bus $x_landing(0) $y_strap
route metal4 0.4 $x_spine(2) $y_bus [expr {$x_spine(2) + $run}] $y_bus
route metal4 0.4 $x_landing(2) $y_bus $x_landing(2) $y_strap
put_via via3 $x_spine(1) $y_stub
route metal4 0.4 $x_spine(1) $y_stub [expr {$x_spine(1) + $run}] $y_stub

# Join the top plates under each bank
foreach k {0 1 2} {
    set x1 [expr {$capm_left($k,0) + $w_unit / 2.0}]
    set x2 [expr {$capm_left($k,5) + $w_unit / 2.0}]
    rect metal4 [expr {$x1 - 0.3}] [expr {$y_strap - 0.2}] [expr {$x2 + 0.3}] [expr {$y_strap + 0.2}]
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$capm_left($k,$c) + $w_unit / 2.0}]
        rect metal4 [expr {$x - 0.26}] $y_strap [expr {$x + 0.26}] [expr {$y_bank + 1.3}]
    }
}

# Wire the stop holder on n1
tie_ring M1H even top
set y_hold_gate [gate_row M1H bottom]
set x_hold_out [expr {$x_hold + 0.6}]
set y1 [strap_row M1H odd 0 "" $x_hold_out]
rect metal3 [expr {$x_hold_out - 0.19}] $y1 [expr {$x_hold_out + 0.19}] $y_bus
put_via via2 $x_hold_out $y1
put_via via3 $x_hold_out $y_bus
set x_en $x_hold
route metal2 0.26 $x_en $y_hold_gate $x_en $y_stop_gate(0)
put_via via1 $x_en $y_hold_gate
put_via via1 $x_en $y_stop_gate(0)
route metal1 0.23 $x_en $y_stop_gate(0) [dict get $dev(M1S) x] $y_stop_gate(0)

# Wire switches, holders and bit lines
foreach y $y_band {
    rect metal2 [expr {$x_left - 0.5}] [expr {$y - 0.19}] [expr {$x_right - 0.5}] [expr {$y + 0.19}]
}
foreach k {0 1 2} {
    set b [expr {$k + 1}]
    foreach bit $order {
        set h XB${b}H$bit
        set sw XB${b}S$bit
        set y_line [lindex $y_band $bit]

        # Tie the switch source, raise its gate
        tie_ring $sw even bottom
        set yg [gate_row $sw top]
        set xg [switch_gate_x $sw]
        rect metal1 [expr {$xg - 0.115}] $yg [expr {$xg + 0.115}] $y_line
        put_via via1 $xg $y_line

        # Tie the holder source, drop its gate
        tie_ring $h even top
        set yg [gate_row $h bottom]
        set xg [dict get $dev($h) x]
        rect metal1 [expr {$xg - 0.115}] $y_line [expr {$xg + 0.115}] $yg
        put_via via1 $xg $y_line

        # Run the bit line from the plate exits to both drains
        set landings $exits($k,$bit)
        set xs [column_list $sw odd]
        set x_hold_drain [column_x $h 1]
        set lo [expr {min([lindex $xs 0], [lindex $landings 0])}]
        set hi [expr {max([lindex $xs end], [lindex $landings end])}]
        set x_drop [expr {min(max($x_hold_drain, $lo), $hi)}]
        # Leave from a plate exit where one is close, so no two lines run side by side
        foreach x $landings {
            if {abs($x - $x_drop) < 0.8} {set x_drop $x}
        }
        set y_sw [strap_row $sw odd 0 [expr {min($lo, $x_drop)}] [expr {max($hi, $x_drop)}]]
        foreach x $landings {
            rect metal3 [expr {$x - 0.19}] $exit_y($k,$bit) [expr {$x + 0.19}] $y_sw
            put_via via2 $x $y_sw
        }
        set y_h [strap_row $h odd 0]
        put_via via2 $x_drop $y_sw
        put_via via2 $x_hold_drain $y_h
        set bit_line($bit) [list $x_drop $y_sw $x_hold_drain $y_h]
    }

    # Stack the turns so that no line crosses another. Of the lines that turn
    # right the leftmost turns highest, of those that turn left the rightmost.
    set rightward {}
    set leftward {}
    foreach bit $order {
        lassign $bit_line($bit) x_drop y_sw x_hold_drain
        if {$x_hold_drain >= $x_drop} {
            lappend rightward [list $bit $x_drop]
        } else {
            lappend leftward [list $bit $x_drop]
        }
    }
    set rank 0
    foreach item [concat [lsort -real -index 1 $rightward] [lsort -real -decreasing -index 1 $leftward]] {
        lassign $bit_line([lindex $item 0]) x_drop y_sw x_hold_drain y_h
        set y_turn [expr {[lindex $y_band end] + 0.3 - $rank * 0.7}]
        route metal3 0.38 $x_drop $y_sw $x_drop $y_turn
        route metal3 0.38 $x_drop $y_turn $x_hold_drain $y_turn
        route metal3 0.38 $x_hold_drain $y_turn $x_hold_drain $y_h
        incr rank
    }
}

# Label the ports
port_label tail metal2 [dict get $dev(XMT) x] $y_tail 1
port_label ifix metal1 [expr {[ring_line XMNB left] + 0.3}] $y_ifix 2
for {set bit 0} {$bit < 5} {incr bit} {
    port_label band$bit metal2 $x_left [lindex $y_band $bit] [expr {3 + $bit}]
}
port_label en metal2 $x_en [expr {($y_hold_gate + $y_stop_gate(0)) / 2.0}] 8
port_label clk metal3 $x_clk $y_clk 9
port_label vdd metal1 [expr {[ring_line XMT left] + 0.3}] $y_pvdd 10
port_label vss metal1 $x_left $y_vss 11

# Write the layout
select top cell
file mkdir $out_dir
gds write $out_dir/vco.gds
puts [format "vco: %.1f x %.1f um, written to %s/vco.gds" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}] $out_dir]
quit -noprompt
