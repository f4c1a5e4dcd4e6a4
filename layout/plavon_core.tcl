# plavon_core drawn with the kit's device generators, placed and wired by coordinates (um)

# device sizes
set mirror_w 1;  set mirror_l 10
set cascode_w 1; set cascode_l 10
set cg_w 0.3;    set cg_l 5
set leak_w 1;    set leak_l 50
set coff_w 1;    set coff_l 1
set inv_w 0.3;   set inv_l 0.45
set xr_w 0.3;    set xr_l 0.45
set reset_w 2;   set reset_l 0.45
set pass_w 0.5;  set pass_l 0.45
set cap_unit 10.5
set c1_units 6
set c2_units 2

# PMOS row, left to right, with a shorted dummy at each end
set pmos_row {DUMA MPI_0 MPI_1 MPH_0 MCH_0 MCH_1 MPH_1 MPI_2 MPI_3 MPL DUMB}
set cascodes {MCH_0 MCH_1}
set pmos_gate {MPI_0 PB MPI_1 PB MPH_0 PB MCH_0 PC MPL PB MCH_1 PC MPH_1 PB MPI_2 PB MPI_3 PB}
set pmos_source {MPI_0 VDD MPI_1 VDD MPH_0 VDD MCH_0 MH MPL VDD MCH_1 MH MPH_1 VDD MPI_2 VDD MPI_3 VDD}
set pmos_drain {MPI_0 CMP MPI_1 CMP MPH_0 MH MCH_0 VC1 MPL X MCH_1 VC1 MPH_1 MH MPI_2 CMP MPI_3 CMP}

# NMOS row: name, generator, w, l, gate, drain, source
set nmos_row [list \
    MXR sg13_hv_nmos $xr_w $xr_l RST X VSS \
    MNI sg13_hv_nmos $inv_w $inv_l X CMP VSS \
    MCG sg13_lv_nmos $cg_w $cg_l VG X VC1 \
    MLK sg13_lv_nmos $leak_w $leak_l VSS NL VC2 \
    MCO sg13_lv_nmos $coff_w $coff_l VSS VDD NL \
    MPS sg13_hv_nmos $pass_w $pass_l SW VC2 VC1 \
    MRS sg13_hv_nmos $reset_w $reset_l RST VC1 VSS]

# floorplan
set cap_pitch [expr {$cap_unit + 2.1}]
set cap_x 16.0
set cap_y 8.0
set pmos_x 12.0
set pmos_pitch [expr {max($mirror_w, $cascode_w) + 2.6}]
set pmos_half [expr {max($mirror_l, $cascode_l) / 2.0 + 1.16}]
set nmos_gap 2.5
set port_x 1.0

# Metal3 tracks: below the devices, above the NMOS row, above the PMOS row
# NL sits between VC2 and VSS, away from VDD: its pA leakage current would take 150 us to bleed off
# what a VDD neighbour couples onto it during the supply ramp.
# X is the comparator's high-impedance node, so it takes the track nearest its devices, away from
# CMP and with an empty track below it.
set low_nets {VC1 - CMP MH VC2 NL VSS VDD - X}
set up_nets {VG RST SW}
set top_nets {VDD - MH}
set low_y [expr {$cap_y + 3 * $cap_pitch + 8}]
set pmos_y [expr {$low_y + [llength $low_nets] + 0.84 + $pmos_half}]
set ring_y [expr {$low_y + [llength $low_nets] + 1.5}]
set up_y [expr {$ring_y + 5}]
set top_y [expr {$pmos_y + $pmos_half + 1.34}]
foreach net $low_nets {set track(low,$net) [expr {$low_y + [lsearch $low_nets $net]}]}
foreach net $up_nets {set track(up,$net) [expr {$up_y + [lsearch $up_nets $net]}]}
foreach net $top_nets {set track(top,$net) [expr {$top_y + [lsearch $top_nets $net]}]}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# Metal2 from a pin to its Metal3 track, with the via2 at the track
proc drop {group net x y} {
    global track span
    set ty $track($group,$net)
    set end [expr {$ty > $y ? $ty + 0.15 : $ty - 0.15}]
    vline metal2 $x $y $end
    via via2 $x $ty 0.2
    lappend span($group,$net) $x
}

# one device cell from its generator, with its extent and pin labels in its own coordinates
proc draw_cell {type name params} {
    global cell_pins cell_box
    load pc_$name -silent
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    if {![string match cap_* $type]} {
        foreach terminal {D S G B} {
            findlabel $terminal
            set cell_pins($name,$terminal) [lrange [box values] 0 1]
        }
    }
    select top cell
    set cell_box($name) [box values]
    load plavon_core -silent
}

# an instance with its origin at (x, y), and its pins in the core's coordinates
proc place {name x y {orient 0}} {
    global cell_pins pin
    foreach terminal {D S G B} {
        if {![info exists cell_pins($name,$terminal)]} continue
        lassign $cell_pins($name,$terminal) px py
        if {$orient == 270} {lassign [list [expr {-$py}] $px] px py}
        set pin($name,$terminal) [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    box values 0 0 0 0
    getcell pc_$name $orient child 0 0 parent $x $y
    identify $name
}

proc device {type name params x y {orient 0}} {
    draw_cell $type $name $params
    place $name $x $y $orient
}

load plavon_core -silent

# capacitor array: C1 and C2 in two inner rows, symmetric about the centre, in a ring of dummies
set columns [expr {($c1_units + $c2_units) / 2 + 2}]
set rows 4
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {set unit($i,$j) dummy}
}
for {set i 1} {$i < $columns - 1} {incr i} {set unit($i,1) c1; set unit($i,2) c1}
for {set k 0} {$k < $c2_units / 2} {incr k} {
    set left [expr {($columns - 2) / 2 - $k}]
    set unit($left,1) c2
    set unit([expr {$columns - 1 - $left}],2) c2
}
proc cap_at {i j} {
    global cap_x cap_y cap_pitch
    list [expr {$cap_x + $i * $cap_pitch}] [expr {$cap_y + $j * $cap_pitch}]
}
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        lassign [cap_at $i $j] x y
        device cap_cmim C_${i}_${j} [list w $cap_unit l $cap_unit] $x $y
    }
}

# bottom plates on one VSS grid of Metal5 straps
set plate [expr {$cap_unit / 2 + 0.6}]
set top_plate [expr {$cap_unit / 2 - 0.2}]
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        lassign [cap_at $i $j] x y
        if {$i < $columns - 1} {hline metal5 $y [expr {$x + $plate - 0.1}] [expr {$x + $cap_pitch - $plate + 0.1}] 2}
        if {$j < $rows - 1} {vline metal5 $x [expr {$y + $plate - 0.1}] [expr {$y + $cap_pitch - $plate + 0.1}] 2}
    }
}

# dummy top plates joined around the ring on TopMetal1
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        if {$unit($i,$j) ne "dummy"} continue
        lassign [cap_at $i $j] x y
        if {$i < $columns - 1 && $unit([expr {$i + 1}],$j) eq "dummy"} {
            hline metal6 $y [expr {$x + $top_plate - 0.1}] [expr {$x + $cap_pitch - $top_plate + 0.1}] 2
        }
        if {$j < $rows - 1 && $unit($i,[expr {$j + 1}]) eq "dummy"} {
            vline metal6 $x [expr {$y + $top_plate - 0.1}] [expr {$y + $cap_pitch - $top_plate + 0.1}] 2
        }
    }
}

# dummy ring and bottom plates to the VSS track, beside the top left dummy
lassign [cap_at 0 [expr {$rows - 1}]] x y
set tie_x [expr {$x - 8.5}]
hline metal6 $y [expr {$tie_x - 1}] [expr {$x - $top_plate + 0.1}] 2
hline metal5 $y [expr {$tie_x - 1}] [expr {$x - $plate + 0.1}] 2
vline metal5 $tie_x [expr {$y - 1}] [expr {$track(low,VSS) + 0.5}] 2
via via5 $tie_x $y 0.62
via via4 $tie_x $track(low,VSS) 0.4
via via3 $tie_x $track(low,VSS) 0.4
lappend span(low,VSS) $tie_x

# C1 tops up TopMetal2 lines to a TopMetal1 strap on the VC1 track, C2 tops to a TopMetal2 strap on VC2
set c1_strap {}
set c2_strap {}
for {set i 1} {$i < $columns - 1} {incr i} {
    lassign [cap_at $i 1] x
    foreach kind {c1 c2} offset {-2.5 2.5} {
        set lowest {}
        foreach j {2 1} {
            if {$unit($i,$j) eq $kind} {set lowest $j}
        }
        if {$lowest eq {}} continue
        set line_x [expr {$x + $offset}]
        lassign [cap_at $i $lowest] - y
        if {$kind eq "c1"} {
            vline metal7 $line_x [expr {$y - 1}] [expr {$track(low,VC1) + 1}] 2
            via via6 $line_x $track(low,VC1) 1.9
            lappend c1_strap $line_x
        } else {
            vline metal7 $line_x [expr {$y - 1}] [expr {$track(low,VC2) + 1}] 2
            lappend c2_strap $line_x
        }
        foreach j {1 2} {
            if {$unit($i,$j) ne $kind} continue
            lassign [cap_at $i $j] - y
            via via6 $line_x $y 1.9
        }
    }
}
hline metal6 $track(low,VC1) [expr {[tcl::mathfunc::min {*}$c1_strap] - 1}] [expr {[tcl::mathfunc::max {*}$c1_strap] + 1}] 2
hline metal7 $track(low,VC2) [expr {[tcl::mathfunc::min {*}$c2_strap] - 1}] [expr {[tcl::mathfunc::max {*}$c2_strap] + 1}] 2

# strap stacks down to the Metal3 tracks
set vc1_x [expr {[lindex $c1_strap 0] + 4}]
via via5 $vc1_x $track(low,VC1) 0.62
via via4 $vc1_x $track(low,VC1) 0.4
via via3 $vc1_x $track(low,VC1) 0.4
lappend span(low,VC1) $vc1_x
set vc2_x [expr {([lindex $c2_strap 0] + [lindex $c2_strap end]) / 2.0}]
via via6 $vc2_x $track(low,VC2) 1.9
via via5 $vc2_x $track(low,VC2) 0.62
via via4 $vc2_x $track(low,VC2) 0.4
via via3 $vc2_x $track(low,VC2) 0.4
lappend span(low,VC2) $vc2_x

# PMOS row, all in one orientation: source up, drain down
set x $pmos_x
foreach name $pmos_row {
    if {$name in $cascodes} {
        set params [list w $cascode_w l $cascode_l guard 1]
    } else {
        set params [list w $mirror_w l $mirror_l guard 1]
    }
    device sg13_lv_pmos $name $params $x $pmos_y 270
    set pmos_at($name) $x
    set x [expr {$x + $pmos_pitch}]
}
set row_left [expr {$pmos_x - 1.55}]
set row_right [expr {$x - $pmos_pitch + 1.55}]
rect nwell $row_left [expr {$pmos_y - $pmos_half}] $row_right [expr {$pmos_y + $pmos_half}]

foreach name $pmos_row {
    set x $pmos_at($name)
    lassign $pin($name,S) - source_y
    lassign $pin($name,D) - drain_y
    lassign $pin($name,G) gate_x
    if {[string match DUM* $name]} {
        # shorted dummy: gate strip joined to source and drain
        rect metal2 [expr {$gate_x - 0.145}] [expr {$source_y - 0.4}] [expr {$x - 0.3}] [expr {$source_y + 0.1}]
        rect metal2 [expr {$gate_x - 0.145}] [expr {$drain_y - 0.1}] [expr {$x - 0.3}] [expr {$drain_y + 0.4}]
        drop top VDD $x $source_y
        continue
    }
    drop top [dict get $pmos_source $name] $x $source_y
    drop low [dict get $pmos_drain $name] $x $drain_y
    set gate [dict get $pmos_gate $name]
    set gate_y [expr {$pmos_y + ($gate eq "PB" ? 2 : -2)}]
    via via2 $gate_x $gate_y 0.2
    lappend span(gate,$gate) $gate_x
}

# wells tied along the ring tops
set ring_top [expr {$pmos_y + $pmos_half - 0.46}]
set tie_x [expr {$pmos_x - 1.8}]
hline metal1 $ring_top [expr {$tie_x - 0.2}] [expr {$row_right - 0.54}] 0.16
rect metal1 [expr {$tie_x - 0.2}] [expr {$ring_top - 0.2}] [expr {$tie_x + 0.2}] [expr {$ring_top + 0.2}]
via via1 $tie_x $ring_top 0.3
drop top VDD $tie_x $ring_top

# cascode nodes cross the row between their devices
foreach {net left right} {MH MPH_0 MCH_0} {
    set x [expr {($pmos_at($left) + $pmos_at($right)) / 2.0}]
    drop top $net $x $track(low,$net)
    drop low $net $x $track(top,$net)
}

# VDD from the top track to the low track, left of the row
set x [expr {$pmos_x - 3.6}]
drop top VDD $x $track(low,VDD)
drop low VDD $x $track(top,VDD)

# NMOS row: gates up, drains and sources down, rings bridged to a VSS rail below them
set nmos_x [expr {$row_right + 2.9}]
set rail_y [expr {$ring_y - 1.1}]
set x $nmos_x
foreach {name type w l gate drain source} $nmos_row {
    # the wider gate contact spacing keeps the kit's narrow hv devices clear of Metal1 spacing
    set params [list w $w l $l guard 1 gate_to_polycont 0.25]
    draw_cell $type $name $params
    lassign $cell_box($name) left - right
    set origin_y [expr {$ring_y - [lindex $cell_pins($name,B) 1]}]
    set x [expr {$x - $left}]
    place $name $x $origin_y
    rect metal1 [expr {$x - 0.1}] [expr {$rail_y + 0.4}] [expr {$x + 0.1}] $ring_y
    set x [expr {$x + $right + $nmos_gap}]
    lassign $pin($name,G) gx gy
    set lower_gate_y [expr {2 * $origin_y - $gy}]

    # The kit's contacts on a narrow or short device fall below the minimum Metal1 and Metal2 areas.
    foreach terminal {D S} side {-1 1} {
        lassign $pin($name,$terminal) px py
        if {$w < 0.4} {
            rect metal1 [expr {$px - $side * 0.15}] [expr {$py - 0.105}] [expr {$px + $side * 0.25}] [expr {$py + 0.105}]
            rect metal1 [expr {$px + $side * 0.05}] [expr {$py - 0.22}] [expr {$px + $side * 0.25}] [expr {$py + 0.22}]
        }
    }
    if {$l < 1} {
        rect metal2 [expr {$gx - 0.115}] [expr {$lower_gate_y - 0.6}] [expr {$gx + 0.115}] $lower_gate_y
        rect metal2 [expr {$gx - 0.115}] $gy [expr {$gx + 0.115}] [expr {$gy + 0.6}]
    }

    # drains and sources step out from the lower gate strip before they turn down
    foreach terminal {D S} net [list $drain $source] side {-1 1} {
        lassign $pin($name,$terminal) px py
        set jog [expr {$px + $side * 0.35}]
        set pad_bottom [expr {$py - max($w / 2.0 - 0.03, 0.145)}]
        rect metal2 $px $pad_bottom [expr {$jog + $side * 0.1}] [expr {$py + 0.1}]
        if {$net eq "VSS"} {
            vline metal2 $jog [expr {$py + 0.1}] [expr {$rail_y - 0.25}]
            via via1 $jog $rail_y 0.3
        } else {
            drop low $net $jog [expr {$py + 0.1}]
        }
    }
    if {$gate eq "X"} {
        drop low X $gx $lower_gate_y
    } elseif {$gate eq "VSS"} {
        # gate tied to its own ring, just above it
        set ring_top [expr {2 * $origin_y - $ring_y}]
        vline metal2 $gx $gy [expr {$ring_top + 0.85}]
        rect metal1 [expr {$gx - 0.25}] [expr {$ring_top - 0.08}] [expr {$gx + 0.25}] [expr {$ring_top + 0.9}]
        via via1 $gx [expr {$ring_top + 0.6}] 0.3
    } else {
        drop up $gate $gx $gy
    }
}
set rail_left [expr {$nmos_x - 0.1}]
set rail_right [expr {$x - $nmos_gap + 2.0}]
rect metal1 $rail_left [expr {$rail_y - 0.5}] $rail_right [expr {$rail_y + 0.5}]
set x [expr {$rail_right - 0.6}]
via via1 $x $rail_y 0.3
drop low VSS $x [expr {$rail_y + 0.15}]

# tracks, PB and PC carried out to the core's edge
foreach net {PB PC} {lappend span(gate,$net) $port_x}
foreach key [array names span] {
    lassign [split $key ,] group net
    set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.3}]
    set width [expr {$net in {VDD VSS} ? 0.5 : 0.3}]
    if {$group eq "gate"} {
        hline metal3 [expr {$pmos_y + ($net eq "PB" ? 2 : -2)}] $x1 $x2 $width
    } else {
        hline metal3 $track($group,$net) $x1 $x2 $width
    }
}

proc port_label {name group {at min}} {
    global span track pmos_y
    set x [expr {[tcl::mathfunc::$at {*}$span($group,$name)]}]
    if {$group eq "gate"} {
        set y [expr {$pmos_y + ($name eq "PB" ? 2 : -2)}]
    } else {
        set y $track($group,$name)
    }
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c metal3
    port make
}
port_label VDD low
port_label VSS low
port_label VG up max
port_label PB gate
port_label PC gate
port_label RST up max
port_label SW up max
port_label VC1 low
port_label CMP low

select top cell
puts "plavon_core bounding box: [box values]"
file mkdir build/layout
gds write build/layout/plavon_core.gds
quit -noprompt
