# PLACEMENT
# Rows from the top, columns from the left, inside a ring of dummies that is added below.
# RF is a reference unit, DM an inner dummy. The map is point-symmetric about B0.
set placement {
    {DM AB AB AB AB AR AB AB AB AB DM}
    {AB AB RF AB AB AR AB AB RF AB AB}
    {RF RF RF RF RF RF RF RF RF RF RF}
    {RF U2 U6 U2 U1 U4 B2 U3 U7 U1 RF}
    {RF U4 U4 U3 U7 U5 U7 U2 U5 U3 RF}
    {RF U6 B2 U6 U3 U1 U4 U5 U1 U5 RF}
    {RF U7 B1 U6 U2 B0 U2 U6 B1 U7 RF}
    {RF U5 U1 U5 U4 U1 U3 U6 B2 U6 RF}
    {RF U3 U5 U2 U7 U5 U7 U3 U4 U4 RF}
    {RF U1 U7 U3 B2 U4 U1 U2 U6 U2 RF}
    {RF RF RF RF RF RF RF RF RF RF RF}
    {AB AB RF AB AB AR AB AB RF AB AB}
    {DM AB AB AB AB AR AB AB AB AB DM}
}
set units_per_group {U1 8 U2 8 U3 8 U4 8 U5 8 U6 8 U7 8 B2 4 B1 2 B0 1 AB 32 AR 4 RF 40}

# Port order of design/unit_array.spice
set ports {VDDA VSS IREF U1 U2 U3 U4 U5 U6 U7 B2 B1 B0 AB AR}

# UNIT AND TRACK PITCH
set unit_pitch 15.3
set track_pitch 0.44
set track_width 0.28
set strap_pitch 0.8
set strap_width 0.44

proc fail {message} {
    puts stderr "unit_array: $message"
    exit 1
}

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }

proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

proc via3 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc device {cell generator parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Nets of one unit: output, source-to-cascode node, source gate, cascode gate
proc unit_nets {group} {
    switch $group {
        RF { return {GREF SREF GREF IREF} }
        DM { return {VDDA VDDA VDDA VDDA} }
        default { return [list $group S$group G C] }
    }
}

# CENTROID CHECK
set rows [llength $placement]
set columns [llength [lindex $placement 0]]
set middle_row [expr {($rows - 1) / 2}]
set middle_column [expr {($columns - 1) / 2}]
if {[lindex $placement $middle_row $middle_column] ne "B0"} { fail "B0 is not at the centre" }
foreach {group count} $units_per_group {
    set found 0
    set row_sum 0
    set column_sum 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $placement $r $c] eq $group} {
                incr found
                incr row_sum [expr {$r - $middle_row}]
                incr column_sum [expr {$c - $middle_column}]
            }
        }
    }
    if {$found != $count} { fail "$group has $found units, not $count" }
    if {$row_sum != 0 || $column_sum != 0} { fail "$group is off centre by $column_sum columns and $row_sum rows" }
}

# Grid with its dummy ring, bottom row first
set grid {}
set ring [lrepeat [expr {$columns + 2}] DM]
lappend grid $ring
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    lappend grid [concat DM [lindex $placement $r] DM]
}
lappend grid $ring
set grid_rows [llength $grid]
set grid_columns [expr {$columns + 2}]

# CHANNEL TRACKS
# Channel i lies above grid row i. It carries the outputs and inner nodes of row i and the
# gate lines of row i + 1, in this order, packed.
set track_order {VDDA G C GREF IREF U1 U2 U3 U4 U5 U6 U7 B2 B1 B0 AB AR
                 SU1 SU2 SU3 SU4 SU5 SU6 SU7 SB2 SB1 SAB SAR SREF}
set tracked {SU1 SU2 SU3 SU4 SU5 SU6 SU7 SB2 SB1 SAB SAR SREF}

set widest 0
for {set i -1} {$i < $grid_rows} {incr i} {
    set nets {VDDA}
    if {$i >= 0} {
        foreach group [lindex $grid $i] {
            lassign [unit_nets $group] out inner
            lappend nets $out
            if {$inner in $tracked} { lappend nets $inner }
        }
    }
    if {$i + 1 < $grid_rows} {
        foreach group [lindex $grid [expr {$i + 1}]] {
            lassign [unit_nets $group] out inner gate cascode_gate
            lappend nets $gate $cascode_gate
        }
    }
    set slot 0
    foreach net $track_order {
        if {$net in $nets} {
            set track($i,$net) $slot
            incr slot
        }
    }
    if {$slot > $widest} { set widest $slot }
}

# Row pitch set by the widest channel, with 2.0 um clear above the drains and 2.05 um below the gates
set row_pitch [expr {ceil((4.05 + $track_width + ($widest - 1) * $track_pitch) * 100.0) / 100.0}]

proc track_y {i net} {
    global track row_pitch track_pitch track_width
    return [expr {$i * $row_pitch + 2.0 + $track_width / 2.0 + $track($i,$net) * $track_pitch}]
}

# DEVICES
device unit_source sky130_fd_pr__pfet_01v8_lvt {w 3 l 12 nf 1 m 1 guard 0 topc 0}
device unit_cascode sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.5 nf 1 m 1 guard 0 topc 0}
device gate_caps sky130_fd_pr__cap_mim_m3_1 {w 32 l 32 nx 1 ny 6}
device filter_gate sky130_fd_pr__res_high_po_0p35 {w 0.35 l 10}
device filter_cascode sky130_fd_pr__res_high_po_0p35 {w 0.35 l 3}
device level_shift sky130_fd_pr__res_high_po_0p69 {w 0.69 l 20}

# UNIT CELL
# The cascode sits left of its source with both diffusion tops level. The stubs cross the
# whole channel, so a via alone picks the track. Offsets follow the generated devices, whose
# contact columns lie 6.03 to 6.26 um either side of the source centre and 0.28 to 0.51 um
# either side of the cascode centre.
load array_unit -silent
place unit_cascode 0 1.0
place unit_source 7.15 0
set up_top [expr {$row_pitch - 2.0}]
set down_bottom [expr {1.95 - $row_pitch}]

# Source-to-cascode node
rect metal1 0.28 1.42 1.12 1.68

# N-well tap on VDDA
rect nsubdiff 13.86 -1.32 14.27 1.68
rect nsubdiffcont 13.98 -1.2 14.15 1.56
rect locali 13.98 -1.28 14.15 1.64
rect mcon 13.98 -1.0 14.15 1.4
rect metal1 13.95 -1.06 14.18 1.68
rect metal1 13.15 1.42 14.18 1.68

# Stubs
rect metal1 -0.54 1.0 -0.28 $up_top
rect metal1 0.86 1.42 1.12 $up_top
rect metal1 13.15 1.42 13.41 $up_top
rect metal1 -0.13 $down_bottom 0.13 0.475
rect metal1 7.02 $down_bottom 7.28 -1.525
set stub_out -0.41
set stub_inner 0.99
set stub_vdda 13.28
set stub_cascode_gate 0.0
set stub_gate 7.15

# GRID
load unit_array -silent
set via_x [dict create]
for {set i 0} {$i < $grid_rows} {incr i} {
    for {set j 0} {$j < $grid_columns} {incr j} {
        set x [expr {$j * $unit_pitch}]
        set y [expr {$i * $row_pitch}]
        place array_unit $x $y
        lassign [unit_nets [lindex $grid $i $j]] out inner gate cascode_gate

        # Up into channel i, down into channel i - 1
        set stubs [list $i $out $stub_out $i VDDA $stub_vdda \
                       [expr {$i - 1}] $gate $stub_gate [expr {$i - 1}] $cascode_gate $stub_cascode_gate]
        if {[info exists track($i,$inner)]} { lappend stubs $i $inner $stub_inner }
        foreach {channel net offset} $stubs {
            set stub_x [expr {$x + $offset}]
            via1 $stub_x [track_y $channel $net]
            dict lappend via_x "$channel $net" $stub_x
        }
    }
}

set grid_left -0.72
set grid_right [expr {($grid_columns - 1) * $unit_pitch + 14.45}]
set grid_bottom [expr {-$row_pitch + 1.9}]
set grid_top [expr {($grid_rows - 1) * $row_pitch + $row_pitch - 1.9}]

# Common n-well
rect nwell [expr {$grid_left - 0.3}] -2.2 [expr {$grid_right + 0.3}] [expr {($grid_rows - 1) * $row_pitch + 2.2}]

# STRAPS
# Outputs leave on the right, inner nodes and gate lines on the left. Straps are metal 3.
set right_nets {U1 U2 U3 U4 U5 U6 U7 B2 B1 B0 AB AR VDDA}
set left_nets {VDDA SREF SAR SAB SB1 SB2 SU7 SU6 SU5 SU4 SU3 SU2 SU1 IREF GREF C G}
set k 0
foreach net $right_nets {
    set right_strap($net) [expr {$grid_right + 2.0 + $k * $strap_pitch}]
    incr k
}
set k 0
foreach net $left_nets {
    set left_strap($net) [expr {$grid_left - 2.0 - $k * $strap_pitch}]
    incr k
}

# Track spans and their strap vias
set strap_y [dict create]
dict for {key xs} $via_x {
    lassign $key channel net
    set y [track_y $channel $net]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {[info exists left_strap($net)]} {
        set low [expr {$left_strap($net) - $strap_width / 2.0}]
        via2 $left_strap($net) $y
        dict lappend strap_y "left $net" $y
    }
    if {[info exists right_strap($net)]} {
        set high [expr {$right_strap($net) + $strap_width / 2.0}]
        via2 $right_strap($net) $y
        dict lappend strap_y "right $net" $y
    }
    rect metal2 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
}

# FILTER RESISTORS
# Below the grid, side by side, with each pad 1.0 um beyond its end of the body. Each end rises
# or falls in metal 2 to its own level and runs left to its strap. The leftmost resistor takes
# the nearest levels, so no two runs cross.
set resistor_middle [expr {$grid_bottom - 18.0}]
set resistors {
    level_shift    0.69 10.0 GREF IREF
    filter_gate    0.35  5.0 G    GREF
    filter_cascode 0.35  1.5 C    IREF
}
set resistor_top [expr {$resistor_middle + 13.5}]
set resistor_bottom [expr {$resistor_middle - 13.5}]
set k 0
foreach {cell width half_length top_net bottom_net} $resistors {
    set x [expr {$grid_left + 4.0 + $k * 5.0}]
    place $cell $x $resistor_middle
    set pad [expr {max(0.18, $width / 2.0 - 0.05)}]
    foreach {net pad_y level} [list \
            $top_net [expr {$resistor_middle + $half_length + 1.0}] [expr {$resistor_top + $k * 1.0}] \
            $bottom_net [expr {$resistor_middle - $half_length - 1.0}] [expr {$resistor_bottom - $k * 1.0}]] {
        rect metal1 [expr {$x - $pad}] [expr {$pad_y - 0.2}] [expr {$x + $pad}] [expr {$pad_y + 0.2}]
        via1 $x $pad_y
        rect metal2 [expr {$x - 0.14}] [expr {min($pad_y, $level) - 0.2}] [expr {$x + 0.14}] [expr {max($pad_y, $level) + 0.2}]
        rect metal2 [expr {$left_strap($net) - $strap_width / 2.0}] [expr {$level - 0.14}] [expr {$x + 0.14}] [expr {$level + 0.14}]
        via2 $left_strap($net) $level
        dict lappend strap_y "left $net" $level
    }
    incr k
}

# VSS label on the level-shift guard ring
set x [expr {$grid_left + 4.0 - 0.91}]
rect mcon [expr {$x - 0.085}] [expr {$resistor_middle - 0.085}] [expr {$x + 0.085}] [expr {$resistor_middle + 0.085}]
rect metal1 [expr {$x - 0.115}] [expr {$resistor_middle - 0.6}] [expr {$x + 0.115}] [expr {$resistor_middle + 0.6}]
set vss_label [list [expr {$x - 0.115}] [expr {$resistor_middle - 0.6}] [expr {$x + 0.115}] [expr {$resistor_middle + 0.6}] metal1]

# MIM CAPACITORS
# Six on G and six on C, with every bottom plate on VDDA. A 0.2 um gap between the columns
# keeps the wide metal 4 plates apart, and metal 3 fills it to join the bottom plates.
set cap_half_width 16.93
set cap_half_height 100.8
set cap_middle [expr {($grid_top + $grid_bottom) / 2.0}]
set cap_c_x [expr {$left_strap(G) - 2.5 - $cap_half_width}]
set cap_g_x [expr {$cap_c_x - 2.0 * $cap_half_width - 0.2}]
place gate_caps $cap_g_x $cap_middle
place gate_caps $cap_c_x $cap_middle
set cap_top [expr {$cap_middle + $cap_half_height}]
set cap_bottom [expr {$cap_middle - $cap_half_height}]
rect metal3 [expr {$cap_g_x + $cap_half_width - 0.1}] [expr {$cap_bottom + 0.6}] [expr {$cap_c_x - $cap_half_width + 0.1}] [expr {$cap_top - 0.6}]

# The top plate strip lies 0.73 um left of the generator cell's origin, and the bottom plate
# strip starts 16.41 um right of it.
set cap_g_plate [expr {$cap_g_x - 0.73}]
set cap_c_plate [expr {$cap_c_x - 0.73}]
set cap_c_bottom_strip [expr {$cap_c_x + 16.41}]

# G from below, C from above, VDDA straight across
set level [expr {$cap_bottom - 2.0}]
rect metal4 [expr {$cap_g_plate - 0.5}] [expr {$level - 0.2}] [expr {$cap_g_plate + 0.5}] [expr {$cap_bottom + 0.1}]
rect metal4 [expr {$cap_g_plate - 0.5}] [expr {$level - 0.2}] [expr {$left_strap(G) + 0.2}] [expr {$level + 0.2}]
via3 $left_strap(G) $level
dict lappend strap_y "left G" $level
set level [expr {$cap_top + 2.0}]
rect metal4 [expr {$cap_c_plate - 0.5}] [expr {$cap_top - 0.1}] [expr {$cap_c_plate + 0.5}] [expr {$level + 0.2}]
rect metal4 [expr {$cap_c_plate - 0.5}] [expr {$level - 0.2}] [expr {$left_strap(C) + 0.2}] [expr {$level + 0.2}]
via3 $left_strap(C) $level
dict lappend strap_y "left C" $level
rect metal4 $cap_c_bottom_strip [expr {$cap_middle - 1.0}] [expr {$left_strap(VDDA) + 0.2}] [expr {$cap_middle + 1.0}]
via3 $left_strap(VDDA) $cap_middle
dict lappend strap_y "left VDDA" $cap_middle

# PORTS
# Every port strap runs to the top edge and is labelled there.
set block_top [expr {max($grid_top, $cap_top + 3.0) + 1.0}]
dict for {key ys} $strap_y {
    lassign $key side net
    if {$side eq "left"} { set x $left_strap($net) } else { set x $right_strap($net) }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net in $ports && !($net eq "VDDA" && $side eq "left")} {
        set high $block_top
        set label($net) [list [expr {$x - $strap_width / 2.0}] [expr {$block_top - 1.0}] [expr {$x + $strap_width / 2.0}] $block_top metal3]
    }
    rect metal3 [expr {$x - $strap_width / 2.0}] $low [expr {$x + $strap_width / 2.0}] $high
}
set label(VSS) $vss_label

set index 1
foreach net $ports {
    if {![info exists label($net)]} { fail "port $net has no label" }
    lassign $label($net) x1 y1 x2 y2 layer
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
units microns
select top cell
puts "unit_array: [lindex [box size] 0] x [lindex [box size] 1], row pitch $row_pitch um, $widest tracks in the widest channel"
gds write unit_array.gds
quit -noprompt
