# RCCM pixel amplifier on SKY130, drawn from sizes/sky130.json
# Run from the project root: magic -dnull -noconsole -rcfile <sky130A.magicrc> mag/sky130/rccm.tcl

package require json

file delete -force build/gds/rccm.gds build/lef/rccm.lef
set root [pwd]
set handle [open [file join $root sizes sky130.json]]
set sizes [json::json2dict [read $handle]]
close $handle

# dimensions in um
set sd 0.29
set cut 0.17
set bar_gap 0.3
set bar_height 0.35
set via_gap 0.2
set ring_width 0.5
set ring_gap_supply 0.8
set ring_gap_channel 0.3
set stub_width 0.3
set track_width 0.3
set track_pitch 0.6
set unit_gap 0.3
set device_gap 0.6
set gate_pad_room 0.7

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc size {device key} {
    return [dict get $::sizes devices $device $key]
}

# Gate lengths and finger widths are taken to the 5 nm grid before any edge is placed from
# them. An odd finger split can land half way between grid points, and every edge measured
# from it would then round its own way.
proc device_length {l nf} {
    global sd
    return [expr {$sd + $nf * ([snap $l] + $sd)}]
}

proc column_x {x0 l i} {
    global sd
    return [expr {$x0 + $sd / 2.0 + $i * ([snap $l] + $sd)}]
}

proc pad_x {x0} {
    return [expr {$x0 - 0.465}]
}

# transistor with vertical gates
# dir is +1 when the routing channel lies above the device, -1 when below
proc mos {name polarity x0 edge w l nf dir} {
    global sd cut bar_gap bar_height
    set diff [expr {$polarity eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$polarity eq "n" ? "ndc" : "pdc"}]
    set l [snap $l]
    set finger_w [snap [expr {$w / $nf}]]
    set length [device_length $l $nf]
    if {$dir > 0} {
        set y1 [expr {$edge - $finger_w}]; set y2 $edge
    } else {
        set y1 $edge; set y2 [expr {$edge + $finger_w}]
    }
    rect $diff $x0 $y1 [expr {$x0 + $length}] $y2

    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [column_x $x0 $l $i]
        rect locali [expr {$xc - $cut / 2}] [expr {$y1 - 0.02}] [expr {$xc + $cut / 2}] [expr {$y2 + 0.02}]
        rect $contact [expr {$xc - $cut / 2}] [expr {$y1 + 0.06}] [expr {$xc + $cut / 2}] [expr {$y2 - 0.06}]
        lappend columns $xc
    }

    # gates run from the supply-side endcap to the far edge of the channel-side bar
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + $sd + $i * ($l + $sd)}]
        if {$dir > 0} {
            rect poly $gx [expr {$y1 - 0.13}] [expr {$gx + $l}] [expr {$y2 + $bar_gap + $bar_height}]
        } else {
            rect poly $gx [expr {$y1 - $bar_gap - $bar_height}] [expr {$gx + $l}] [expr {$y2 + 0.13}]
        }
        lappend gates $gx
    }
    set ::dev($name) [dict create x0 $x0 y1 $y1 y2 $y2 dir $dir l $l nf $nf columns $columns gates $gates \
                          length $length polarity $polarity]
}

proc channel_side {name} {
    set d $::dev($name)
    return [expr {[dict get $d dir] > 0 ? [dict get $d y2] : [dict get $d y1]}]
}

proc bar_span {name} {
    global bar_gap bar_height
    set d $::dev($name)
    set edge [channel_side $name]
    set dir [dict get $d dir]
    set a [expr {$edge + $dir * $bar_gap}]
    set b [expr {$edge + $dir * ($bar_gap + $bar_height)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc mcon_y {name} {
    global bar_gap bar_height via_gap cut
    set edge [channel_side $name]
    set dir [dict get $::dev($name) dir]
    return [expr {$edge + $dir * ($bar_gap + $bar_height + $via_gap + $cut / 2)}]
}

# net tracks in the channel, met2, and the met1 stubs that reach them
set stubs {}
proc stub {net x y_from} {
    global stub_width cut
    set y_to $::track($net)
    rect viali [expr {$x - $cut / 2}] [expr {$y_from - $cut / 2}] [expr {$x + $cut / 2}] [expr {$y_from + $cut / 2}]
    set low [expr {min($y_from, $y_to) - 0.2}]
    set high [expr {max($y_from, $y_to) + 0.2}]
    rect metal1 [expr {$x - $stub_width / 2}] $low [expr {$x + $stub_width / 2}] $high
    rect via1 [expr {$x - 0.13}] [expr {$y_to - 0.13}] [expr {$x + 0.13}] [expr {$y_to + 0.13}]
    lappend ::stubs [list $net $x $low $high]
    lappend ::track_x($net) $x
}

# two stubs that overlap in y and sit closer than the met1 spacing allows
# The spacing itself is legal, so a gap that rounding puts a hair under it still passes.
proc too_close {a b} {
    global stub_width
    lassign $a net_a x_a low_a high_a
    lassign $b net_b x_b low_b high_b
    return [expr {abs($x_a - $x_b) < $stub_width + 0.14 - 1e-6 && $low_a < $high_b && $low_b < $high_a}]
}

# source or drain column to its channel track
proc column_to_channel {name column net} {
    global cut
    set d $::dev($name)
    set xc [lindex [dict get $d columns] $column]
    set ym [mcon_y $name]
    set dir [dict get $d dir]
    set inner [expr {$dir > 0 ? [dict get $d y1] + 0.06 : [dict get $d y2] - 0.06}]
    rect locali [expr {$xc - $cut / 2}] [expr {min($inner, $ym - $cut / 2)}] [expr {$xc + $cut / 2}] [expr {max($inner, $ym + $cut / 2)}]
    stub $net $xc $ym
}

# source or drain column to the ring on the supply side
proc column_to_ring {name column ring_inner} {
    global cut
    set d $::dev($name)
    set xc [lindex [dict get $d columns] $column]
    set dir [dict get $d dir]
    if {$dir > 0} {
        rect locali [expr {$xc - $cut / 2}] [expr {$ring_inner - 0.01}] [expr {$xc + $cut / 2}] [expr {[dict get $d y1] + 0.1}]
    } else {
        rect locali [expr {$xc - $cut / 2}] [expr {[dict get $d y2] - 0.1}] [expr {$xc + $cut / 2}] [expr {$ring_inner + 0.01}]
    }
}

# poly bar joining the gates of several devices on the channel side
proc gate_bar {names} {
    set first [lindex $names 0]
    set last [lindex $names end]
    set x1 [lindex [dict get $::dev($first) gates] 0]
    set x2 [expr {[lindex [dict get $::dev($last) gates] end] + [dict get $::dev($last) l]}]
    lassign [bar_span $first] y1 y2
    rect poly $x1 $y1 $x2 $y2
}

# gate contact under a channel-side column that carries the gate's own net
proc gate_contact_under {name column} {
    global cut
    set xc [lindex [dict get $::dev($name) columns] $column]
    lassign [bar_span $name] y1 y2
    set yc [expr {($y1 + $y2) / 2}]
    rect pc [expr {$xc - $cut / 2}] [expr {$yc - $cut / 2}] [expr {$xc + $cut / 2}] [expr {$yc + $cut / 2}]
}

# gate contact on a poly pad beside the device, taken to the gate's track
proc gate_contact_beside {name net} {
    global cut
    set d $::dev($name)
    set x0 [dict get $d x0]
    lassign [bar_span $name] y1 y2
    set yc [expr {($y1 + $y2) / 2}]
    rect poly [expr {$x0 - 0.63}] $y1 [lindex [dict get $d gates] 0] $y2
    set xc [pad_x $x0]
    rect pc [expr {$xc - $cut / 2}] [expr {$yc - $cut / 2}] [expr {$xc + $cut / 2}] [expr {$yc + $cut / 2}]
    set ym [mcon_y $name]
    rect locali [expr {$xc - $cut / 2}] [expr {min($yc, $ym) - $cut / 2 - 0.08}] [expr {$xc + $cut / 2}] [expr {max($yc, $ym) + $cut / 2 + 0.08}]
    stub $net $xc $ym
}

# dummy: gate, source and drain all on the ring
proc dummy_ties {name ring_inner} {
    global cut
    set d $::dev($name)
    column_to_ring $name 0 $ring_inner
    column_to_ring $name 1 $ring_inner
    set gx [lindex [dict get $d gates] 0]
    set xc [snap [expr {$gx + [dict get $d l] / 2}]]
    set y1 [dict get $d y1]
    rect poly $gx [expr {$y1 - 0.53}] [expr {$gx + [dict get $d l]}] $y1
    rect pc [expr {$xc - $cut / 2}] [expr {$y1 - 0.45}] [expr {$xc + $cut / 2}] [expr {$y1 - 0.28}]
    rect locali [expr {$xc - $cut / 2}] [expr {$ring_inner - 0.01}] [expr {$xc + $cut / 2}] [expr {$y1 - 0.2}]
}

# stubs a device of the wiring table will need when placed at x0
proc planned_stubs {name x0} {
    set nets [dict get $::wiring $name]
    set found {}
    if {[dict exists $nets pad]} {
        lappend found [list [dict get $nets pad] [pad_x $x0]]
    }
    for {set c 0} {$c <= [size $name fingers]} {incr c} {
        set net [dict get $nets [expr {$c % 2 == 0 ? "even" : "odd"}]]
        if {$net ne "ring"} {
            lappend found [list $net [column_x $x0 [size $name l_um] $c]]
        }
    }
    return $found
}

# gate pad and columns of a device of the wiring table
proc wire {name ring_inner} {
    set nets [dict get $::wiring $name]
    if {[dict exists $nets pad]} {
        gate_contact_beside $name [dict get $nets pad]
    }
    for {set c 0} {$c <= [size $name fingers]} {incr c} {
        set net [dict get $nets [expr {$c % 2 == 0 ? "even" : "odd"}]]
        if {$net eq "ring"} {
            column_to_ring $name $c $ring_inner
        } else {
            column_to_channel $name $c $net
        }
    }
}

# tap ring with contacts and local interconnect all round
proc ring {kind x1 y1 x2 y2} {
    global ring_width cut
    set tap [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    set w $ring_width
    set m [expr {($w - $cut) / 2}]
    foreach {a b c e} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                           $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 \
                           [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $tap $a $b $c $e
        rect locali $a $b $c $e
    }
    foreach {a b c e} [list [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y1 + $m + $cut}] \
                           [expr {$x1 + $m}] [expr {$y2 - $m - $cut}] [expr {$x2 - $m}] [expr {$y2 - $m}] \
                           [expr {$x1 + $m}] [expr {$y1 + $m}] [expr {$x1 + $m + $cut}] [expr {$y2 - $m}] \
                           [expr {$x2 - $m - $cut}] [expr {$y1 + $m}] [expr {$x2 - $m}] [expr {$y2 - $m}]] {
        rect $contact $a $b $c $e
    }
}

# supply strap: contacts along one side of a ring under a met1 strip
proc ring_strap {x1 x2 ring_y1} {
    global ring_width cut
    set m [expr {($ring_width - $cut) / 2}]
    rect viali $x1 [expr {$ring_y1 + $m}] $x2 [expr {$ring_y1 + $m + $cut}]
    rect metal1 [expr {$x1 - 0.06}] $ring_y1 [expr {$x2 + 0.06}] [expr {$ring_y1 + $ring_width}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make $index
}

load rccm -silent
box values 0 0 0 0

# mirror row: dummy, five N2 units, N1, five N2 units, dummy
set unit_w [snap [size N1 w_um]]
set n2_units [size N2 units]
set dummies [dict get $sizes layout mirror_dummies]
set half_dummies [expr {$dummies / 2}]
set half_units [expr {$n2_units / 2}]

set row {}
for {set i 0} {$i < $half_dummies} {incr i} { lappend row "D[expr {$i + 1}]" }
for {set i 1} {$i <= $half_units} {incr i} { lappend row "N2_$i" }
lappend row N1
for {set i [expr {$half_units + 1}]} {$i <= $n2_units} {incr i} { lappend row "N2_$i" }
for {set i $half_dummies} {$i < $dummies} {incr i} { lappend row "D[expr {$i + 1}]" }

set r1_x1 0.0
set r1_y1 0.0
set r1_inner_bottom [expr {$r1_y1 + $ring_width}]
set row_edge [expr {$r1_inner_bottom + $ring_gap_supply + $unit_w}]
set x [expr {$r1_x1 + $ring_width + $ring_gap_supply}]
set actives {}
foreach name $row {
    set device [expr {[string match N2_* $name] ? "N2" : "N1"}]
    mos $name n $x $row_edge [size $device w_um] [size $device l_um] 1 1
    set x [expr {$x + [dict get $dev($name) length] + $unit_gap}]
    if {![string match D* $name]} { lappend actives $name }
}
set r1_x2 [expr {$x - $unit_gap + $ring_gap_supply + $ring_width}]
set r1_y2 [expr {[mcon_y N1] + $cut / 2 + $ring_gap_channel + $ring_width}]

# channel tracks
# X goes lowest and the other mirror nets next, so a stub from the upper row can only run
# into the two stubs of N1, never into the N2 drains.
set nets {X VSS IIN G4 E IOUT IBIAS A B}
set first_track [expr {$r1_y2 + 0.55}]
set i 0
foreach net $nets {
    set track($net) [expr {$first_track + $i * $track_pitch}]
    set track_x($net) {}
    incr i
}
set top_track [expr {$first_track + ([llength $nets] - 1) * $track_pitch}]

foreach name $row {
    if {[string match D* $name]} {
        dummy_ties $name $r1_inner_bottom
    } else {
        column_to_ring $name 0 $r1_inner_bottom
    }
}
gate_bar $actives
foreach name $actives {
    column_to_channel $name 1 [expr {$name eq "N1" ? "IIN" : "X"}]
}
gate_contact_under N1 1
ring p $r1_x1 $r1_y1 $r1_x2 $r1_y2

# mirror source bus
# N2 carries ten times N1's current, so a source rail fed from one end shifts the ratio by
# its own drop. Every source column lands on a wide met1 bus over the lower ring side, and
# the bus reaches the VSS track only from N1's source column, the row's centroid.
set bus_top [expr {$row_edge - $unit_w - 0.1}]
set bus_x1 [expr {[lindex [dict get $dev([lindex $row 0]) columns] 0] - 0.3}]
set bus_x2 [expr {[lindex [dict get $dev([lindex $row end]) columns] end] + 0.3}]
rect metal1 $bus_x1 $r1_y1 $bus_x2 $bus_top
ring_strap [expr {$bus_x1 + 0.06}] [expr {$bus_x2 - 0.06}] $r1_y1
set tap_y [expr {($r1_inner_bottom + $row_edge - $unit_w) / 2}]
foreach name $actives {
    set xc [lindex [dict get $dev($name) columns] 0]
    rect viali [expr {$xc - $cut / 2}] [expr {$tap_y - $cut / 2}] [expr {$xc + $cut / 2}] [expr {$tap_y + $cut / 2}]
}
stub VSS [lindex [dict get $dev(N1) columns] 0] $tap_y

# upper row: N4, N3 and N8 in their own ring, P10, P11, P1 to P4 and P5 in the n-well
set r2_x1 0.0
set r2_y1 [expr {$top_track + $track_width / 2 + 0.4}]
set upper_edge [expr {$r2_y1 + $ring_width + $ring_gap_channel + $cut + $via_gap + $bar_height + $bar_gap}]
set upper_mcon [expr {$upper_edge - ($bar_gap + $bar_height + $via_gap + $cut / 2)}]

# wiring table of the upper row
# Each device names the net of its gate pad, where it has one of its own, and the nets of its
# even and odd columns. A column marked ring goes to the supply ring.
set wiring [dict create \
    N4 {pad G4 even X odd IOUT} \
    N3 {pad X even ring odd G4} \
    N8 {pad IIN even ring odd E} \
    P10 {even ring odd E} \
    P11 {even ring odd G4} \
    P1 {even ring odd A} \
    P3 {even A odd IBIAS} \
    P2 {even ring odd B} \
    P4 {even B odd G4}]

# N3 and N8 side by side, each with its gate pad on its left
set nmos {N4 N3 N8}
set offset 0.0
foreach name $nmos {
    set place($name) $offset
    set offset [expr {$offset + [device_length [size $name l_um] [size $name fingers]] + $device_gap + $gate_pad_room}]
}

# The group moves right in 0.5 um steps until none of its stubs runs into a stub of another
# net from the mirror row below.
set nmos_x [expr {$r2_x1 + $ring_width + $ring_gap_supply + $gate_pad_room}]
while {1} {
    set clear 1
    foreach name $nmos {
        foreach planned [planned_stubs $name [expr {$nmos_x + $place($name)}]] {
            lassign $planned net xc
            set candidate [list $net $xc [expr {$track($net) - 0.2}] [expr {$upper_mcon + 0.2}]]
            foreach placed $stubs {
                if {[lindex $placed 0] ne $net && [too_close $candidate $placed]} { set clear 0 }
            }
        }
    }
    if {$clear} { break }
    set nmos_x [expr {$nmos_x + 0.5}]
}

foreach name $nmos {
    mos $name n [expr {$nmos_x + $place($name)}] $upper_edge [size $name w_um] [size $name l_um] [size $name fingers] -1
}
set last [lindex $nmos end]
set r2_x2 [expr {[dict get $dev($last) x0] + [dict get $dev($last) length] + $ring_gap_supply + $ring_width}]
set r2_top 0
foreach name $nmos { set r2_top [expr {max($r2_top, [dict get $dev($name) y2])}] }
set r2_top [expr {$r2_top + $ring_gap_supply}]
set r2_y2 [expr {$r2_top + $ring_width}]

foreach name $nmos {
    gate_bar $name
    wire $name $r2_top
}
ring p $r2_x1 $r2_y1 $r2_x2 $r2_y2

set well_x1 [expr {$r2_x2 + 0.6}]
set n_x1 [expr {$well_x1 + 0.18}]
set x [expr {$n_x1 + $ring_width + $ring_gap_supply}]

# P10 and P11 go first, so that their bar on E stays apart from the IBIAS bar of P1 to P4,
# which runs on into P5.
set pmos {P10 P11 P1 P3 P2 P4}
foreach name $pmos {
    mos $name p $x $upper_edge [size $name w_um] [size $name l_um] [size $name fingers] -1
    set x [expr {$x + [dict get $dev($name) length] + $device_gap}]
}
set n_top 0
foreach name $pmos { set n_top [expr {max($n_top, [dict get $dev($name) y2])}] }

# P5 is a series stack folded into lines under one poly gate, IIN at the bottom left
# and VDD at the top left.
if {[dict exists $sizes devices P5]} {
    set stack_l [snap [size P5 l_um]]
    set stack_w [snap [size P5 w_um]]
    set lines [dict get $sizes devices P5 series]
    set line_pitch [expr {$stack_w + 0.6}]
    set left_x [expr {$x + $sd / 2}]
    set right_x [expr {$x + 1.5 * $sd + $stack_l}]
    for {set k 0} {$k < $lines} {incr k} {
        set y1 [expr {$upper_edge + $k * $line_pitch}]
        set y2 [expr {$y1 + $stack_w}]
        rect pdiff $x $y1 [expr {$x + 2 * $sd + $stack_l}] $y2
        foreach xc [list $left_x $right_x] {
            rect locali [expr {$xc - $cut / 2}] [expr {$y1 - 0.02}] [expr {$xc + $cut / 2}] [expr {$y2 + 0.02}]
            rect pdc [expr {$xc - $cut / 2}] [expr {$y1 + 0.06}] [expr {$xc + $cut / 2}] [expr {$y2 - 0.06}]
        }
        # neighbouring lines share the inner net at alternate ends
        if {$k > 0} {
            set xc [expr {$k % 2 == 1 ? $right_x : $left_x}]
            rect locali [expr {$xc - $cut / 2}] [expr {$y1 - $line_pitch}] [expr {$xc + $cut / 2}] $y2
        }
    }
    set stack_top [expr {$upper_edge + ($lines - 1) * $line_pitch + $stack_w}]
    lassign [bar_span P1] bar_y1 bar_y2
    rect poly [expr {$x + $sd}] $bar_y1 [expr {$x + $sd + $stack_l}] [expr {$stack_top + 0.13}]
    rect poly [lindex [dict get $dev([lindex $pmos end]) gates] end] $bar_y1 [expr {$x + $sd + 0.1}] $bar_y2
    set ::dev(P5) [dict create x0 $x y1 $upper_edge y2 [expr {$upper_edge + $stack_w}] dir -1 l $stack_l nf 1 \
                       columns [list $left_x $right_x] gates [list [expr {$x + $sd}]] length [expr {2 * $sd + $stack_l}] polarity p]
    set top_x [expr {($lines - 1) % 2 == 1 ? $left_x : $right_x}]
    set n_top [expr {max($n_top, $stack_top)}]
    set x [expr {$x + 2 * $sd + $stack_l + $device_gap}]
}
set n_x2 [expr {$x - $device_gap + $ring_gap_supply + $ring_width}]
set n_top [expr {$n_top + $ring_gap_supply}]
set n_y2 [expr {$n_top + $ring_width}]

gate_bar {P10 P11}
gate_contact_under P10 1
gate_bar {P1 P3 P2 P4}
gate_contact_under P3 1
foreach name $pmos { wire $name $n_top }
if {[dict exists $sizes devices P5]} {
    rect locali [expr {$top_x - $cut / 2}] [expr {$stack_top - 0.1}] [expr {$top_x + $cut / 2}] [expr {$n_top + 0.01}]
    column_to_channel P5 0 IIN
}
ring n $n_x1 $r2_y1 $n_x2 $n_y2
rect nwell $well_x1 [expr {$r2_y1 - 0.18}] [expr {$n_x2 + 0.18}] [expr {$n_y2 + 0.18}]

# VSS reaches the channel from the upper p-tap ring too, VDD is strapped on the n-tap ring
set vss_high [expr {$r2_x1 + $ring_width + 0.3}]
ring_strap [expr {$vss_high - 0.085}] [expr {$vss_high + 0.085}] $r2_y1
stub VSS $vss_high [expr {$r2_y1 + $ring_width / 2}]
ring_strap [expr {$n_x1 + $ring_width}] [expr {$n_x2 - $ring_width}] [expr {$n_y2 - $ring_width}]

# a stub may cross only tracks and stubs of its own net
# Two stubs of one net that pass closer than the met1 spacing are filled in between where they
# overlap, vias included, so that no narrow gap is left at their track.
set count [llength $stubs]
for {set i 0} {$i < $count} {incr i} {
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set a [lindex $stubs $i]
        set b [lindex $stubs $j]
        if {![too_close $a $b]} { continue }
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        if {$net_a ne $net_b} {
            puts stderr "rccm.tcl: stubs of $net_a and $net_b collide at x = $x_a"
            exit 1
        }
        set x1 [expr {min($x_a, $x_b)}]
        set x2 [expr {max($x_a, $x_b)}]
        rect metal1 [expr {$x1 - $stub_width / 2}] [expr {max($low_a, $low_b)}] [expr {$x2 + $stub_width / 2}] [expr {min($high_a, $high_b)}]
        rect via1 [expr {$x1 - 0.13}] [expr {$track($net_a) - 0.13}] [expr {$x2 + 0.13}] [expr {$track($net_a) + 0.13}]
    }
}

set left [expr {min($r1_x1, $r2_x1)}]
foreach net $nets {
    set xs $track_x($net)
    if {[llength $xs] == 0} { continue }
    set x1 [expr {$net in {IIN IOUT IBIAS VSS} ? $left - 0.2 : [tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal2 $x1 [expr {$track($net) - $track_width / 2}] $x2 [expr {$track($net) + $track_width / 2}]
}

# ports, in the schematic's order
set label_x [expr {$left - 0.2}]
set index 1
foreach net {IIN IOUT IBIAS} {
    port_label $net metal2 $label_x [expr {$track($net) - $track_width / 2}] [expr {$label_x + 0.4}] \
        [expr {$track($net) + $track_width / 2}] $index
    incr index
}
port_label VDD metal1 [expr {$n_x1 + $ring_width}] [expr {$n_y2 - $ring_width}] [expr {$n_x1 + $ring_width + 0.4}] $n_y2 4
port_label VSS metal2 $label_x [expr {$track(VSS) - $track_width / 2}] [expr {$label_x + 0.4}] \
    [expr {$track(VSS) + $track_width / 2}] 5

select top cell
set bbox [box values]
puts "rccm: [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] um x [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}] um"

drc check
drc catchup
set errors [drc list count total]
puts "rccm: $errors Magic DRC errors"
if {$errors > 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why ([llength $boxes])"
    }
}

file mkdir build/gds build/mag build/lef
gds write build/gds/rccm.gds
lef write build/lef/rccm.lef
set handle [open build/lef/rccm.lef]
set lef [read $handle]
close $handle
set handle [open build/lef/rccm.lef w]
puts -nonewline $handle "# Generated by mag/sky130/rccm.tcl from sizes/sky130.json (make layout)\n$lef"
close $handle
save build/mag/rccm.mag
exit [expr {$errors > 0}]
