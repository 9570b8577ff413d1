# units in each replica; the schematic's MR1..MR4 and its dummy count MD follow by hand
set replica_units 5

set unit_w 20
set unit_l 4
set rows 6

set build [file normalize build]
file mkdir $build

# groups: name, units, gate net, drain net
set groups [list \
    {M0 1 gate0 vx} {M7 1 gate_low vx} \
    {M1 2 gate1 vx} {M2 4 gate2 vx} {M3 8 gate3 vx} \
    {M4 16 gate4 vx} {M5 32 gate5 vx} {M6 64 gate6 vx}]
foreach k {1 2 3 4} {
    lappend groups [list MR$k $replica_units vb$k drain$k]
}
set gate_nets {gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low vb1 vb2 vb3 vb4}
set drain_nets {drain1 drain2 drain3 drain4}

# pitch and row bands, all in um from the unit centre
set pitch_x 5.71
set pitch_y 28.2
set band(avss) {-10.0 -2.4}
set band(vx) {-1.9 5.4}
set band(drain1) {5.9 6.5}
set band(drain2) {6.9 7.5}
set band(drain3) {7.9 8.5}
set band(drain4) {8.9 9.5}
set source_x -2.145
set drain_x 2.145
set track_y0 10.7
set track_pitch 0.5
set track_w 0.3

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc band_centre {net} {
    global band
    lassign $band($net) y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# metal1 column up to a metal3 band
proc column_to_band {x y} {
    centred m1 $x $y 0.40 0.50
    centred m2 $x $y 0.46 0.56
    centred via1 $x $y 0.26 0.26
    centred via2 $x $y 0.32 0.32
}

# and on up to a metal5 row
proc column_to_row {x y} {
    column_to_band $x $y
    centred m3 $x $y 0.60 0.60
    centred m4 $x $y 1.18 1.40
    centred via3 $x $y 0.32 0.32
    centred via4 $x $y 1.18 1.18
}

proc tap {x y} {
    centred mvpsd $x $y 0.50 0.50
    centred mvpsc $x $y 0.17 0.17
    centred li $x $y 0.33 0.33
    centred mcon $x $y 0.17 0.17
}

# unit cell from the kit's generator
load stim_unit -silent
box values 0 0 0 0
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w $unit_w
dict set params l $unit_l
dict set params nf 1
dict set params guard 0
sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $params
column_to_row $source_x [band_centre avss]

# placement
set active 0
foreach group $groups {
    incr active [lindex $group 1]
}
set cols [expr {($active + $rows - 1) / $rows}]
set fillers [expr {$rows * $cols - $active}]

# Each site is paired with its mirror through the array centre, and the
# pairs are dealt out nearest first, so every group keeps the centroid.
set pairs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set mr [expr {$rows - 1 - $r}]
        set mc [expr {$cols - 1 - $c}]
        if {$r * $cols + $c > $mr * $cols + $mc} continue
        set dx [expr {($c - ($cols - 1) / 2.0) * $pitch_x}]
        set dy [expr {($r - ($rows - 1) / 2.0) * $pitch_y}]
        set angle [expr {atan2($dy, $dx)}]
        lappend pairs [list [expr {hypot($dx, $dy)}] $angle $r $c $mr $mc]
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

proc put {site name} {
    global sites
    set sites($site) $name
}

# M0 and M7 take the centre pair, then odd leftovers pair up across it
set queue $pairs
lassign [lindex $queue 0] d a r c mr mc
put $r,$c M0
put $mr,$mc M7
set queue [lrange $queue 1 end]

set odd {}
foreach group $groups {
    lassign $group name count
    if {$name in {M0 M7}} continue
    set left($name) [expr {$count / 2}]
    if {$count % 2} {lappend odd $name}
}
foreach {first second} $odd {
    lassign [lindex $queue 0] d a r c mr mc
    put $r,$c $first
    put $mr,$mc $second
    set queue [lrange $queue 1 end]
}

# fillers take the outermost pairs
for {set i 0} {$i < $fillers / 2} {incr i} {
    lassign [lindex $queue end] d a r c mr mc
    put $r,$c dummy
    put $mr,$mc dummy
    set queue [lrange $queue 0 end-1]
}

# interleave the rest by largest remaining share
set total 0
foreach name [array names left] {
    incr total $left($name)
    set given($name) 0
}
set dealt 0
foreach pair $queue {
    incr dealt
    set best ""
    set best_lag -1e9
    foreach group $groups {
        set name [lindex $group 0]
        if {![info exists left($name)] || $given($name) >= $left($name)} continue
        set lag [expr {double($left($name)) * $dealt / $total - $given($name)}]
        if {$lag > $best_lag} {
            set best_lag $lag
            set best $name
        }
    }
    incr given($best)
    lassign $pair d a r c mr mc
    put $r,$c $best
    put $mr,$mc $best
}

foreach group $groups {
    lassign $group name count gate drain
    set gate_of($name) $gate
    set drain_of($name) $drain
}

# top cell
load stim_array_cells -silent
set rows_all [expr {$rows + 2}]
set cols_all [expr {$cols + 2}]
set x_left [expr {-$pitch_x / 2.0}]
set x_right [expr {($cols_all - 0.5) * $pitch_x}]

set floor_plan {}
for {set r 0} {$r < $rows_all} {incr r} {
    set line {}
    for {set c 0} {$c < $cols_all} {incr c} {
        set x [expr {$c * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell stim_unit child 0 0
        set site [expr {$r - 1}],[expr {$c - 1}]
        if {[info exists sites($site)]} {
            set name $sites($site)
        } else {
            set name dummy
        }
        lappend line $name
        if {$name eq "dummy"} {
            rect m1 [expr {$x - 2.26}] [expr {$y + 9.90}] [expr {$x + 2.26}] [expr {$y + 10.39}]
            continue
        }

        # drain to its band, gate up to its track
        column_to_band [expr {$x + $drain_x}] [expr {$y + [band_centre $drain_of($name)]}]
        set track [lsearch $gate_nets $gate_of($name)]
        set ty [expr {$y + $track_y0 + $track * $track_pitch + $track_w / 2.0}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 10.20}] [expr {$x + 0.15}] [expr {$ty + 0.16}]
        centred via1 $x $ty 0.26 0.26
    }
    lappend floor_plan $line
}

# vx and drain bands on metal3, gate tracks on metal2
set drain_x1 [expr {$x_right + 2.0 + ([llength $drain_nets] - 1) * 1.5 + 0.4}]
for {set r 0} {$r < $rows_all} {incr r} {
    set y [expr {$r * $pitch_y}]
    lassign $band(vx) y0 y1
    rect m3 $x_left [expr {$y + $y0}] $x_right [expr {$y + $y1}]
    foreach net $drain_nets {
        lassign $band($net) y0 y1
        rect m3 $x_left [expr {$y + $y0}] $drain_x1 [expr {$y + $y1}]
    }
    set i 0
    foreach net $gate_nets {
        set ty [expr {$y + $track_y0 + $i * $track_pitch}]
        set gx [expr {$x_left - 2.0 - $i * 1.2}]
        rect m2 [expr {$gx - 0.3}] $ty $x_right [expr {$ty + $track_w}]
        centred via2 $gx [expr {$ty + $track_w / 2.0}] 0.28 0.28
        incr i
    }
}

# gate risers on metal3, drain risers on metal4
set riser_y0 [expr {$track_y0 - 1.0}]
set riser_y1 [expr {($rows_all - 1) * $pitch_y + $track_y0 + [llength $gate_nets] * $track_pitch}]
set i 0
foreach net $gate_nets {
    set gx [expr {$x_left - 2.0 - $i * 1.2}]
    rect m3 [expr {$gx - 0.3}] $riser_y0 [expr {$gx + 0.3}] $riser_y1
    box values [expr {$gx - 0.3}]um ${riser_y0}um [expr {$gx + 0.3}]um [expr {$riser_y0 + 0.6}]um
    label $net c metal3
    incr i
}
set i 0
foreach net $drain_nets {
    set dx [expr {$x_right + 2.0 + $i * 1.5}]
    lassign $band($net) y0 y1
    rect m4 [expr {$dx - 0.4}] [expr {$y0 - 0.5}] [expr {$dx + 0.4}] [expr {($rows_all - 1) * $pitch_y + $y1 + 0.5}]
    for {set r 0} {$r < $rows_all} {incr r} {
        set y [expr {$r * $pitch_y}]
        centred via3 $dx [expr {$y + ($y0 + $y1) / 2.0}] 0.32 0.32
    }
    box values [expr {$dx - 0.4}]um [expr {$y0 - 0.5}]um [expr {$dx + 0.4}]um [expr {$y0 + 0.1}]um
    label $net c metal4
    incr i
}

# one wide vx strap on metal4 down the centre column, which keeps vx a tree
set centre_x [expr {($cols_all - 1) * $pitch_x / 2.0}]
set centre_y [expr {($rows_all - 1) * $pitch_y / 2.0}]
set strap_y0 [expr {[lindex $band(avss) 0] - 0.2}]
set strap_y1 [expr {($rows_all - 1) * $pitch_y + [lindex $band(vx) 1] + 0.2}]
rect m4 [expr {$centre_x - 1.15}] $strap_y0 [expr {$centre_x + 2.55}] $strap_y1
for {set r 0} {$r < $rows_all} {incr r} {
    set y [expr {$r * $pitch_y}]
    lassign $band(vx) y0 y1
    rect via3 [expr {$centre_x - 1.05}] [expr {$y + $y0 + 0.3}] [expr {$centre_x + 2.45}] [expr {$y + $y1 - 0.3}]
}

# Every source climbs to its own metal5 row and the rows meet in one spine,
# so the avss metal is a tree. Loops would cost the extracted netlist
# thousands of resistors for no gain in matching.
set tie_y [expr {[lindex $band(avss) 0] - 1.7}]
lassign $band(avss) y0 y1
for {set r 0} {$r < $rows_all} {incr r} {
    set y [expr {$r * $pitch_y}]
    rect m5 $x_left [expr {$y + $y0}] $x_right [expr {$y + $y1}]
}
rect m5 [expr {$centre_x - 3.0}] [expr {$tie_y - 0.8}] [expr {$centre_x + 3.0}] [expr {($rows_all - 1) * $pitch_y + $y1}]

# Taps lie within reach of LU.2 from every unit, in one row below the array
# and one above each row of units, clear of the gate stubs. Each tap row is a
# metal1 strip, the strips hang off one metal1 trunk at the right edge, and
# the tree meets the avss spine only at the centre of the bottom row, so no
# source current flows in it and it closes no loop.
set tap_y [expr {$track_y0 + [llength $gate_nets] * $track_pitch + 0.125}]
set tap_x0 [expr {-2.29 - 1.0 - 0.25}]
set tap_x1 [expr {($cols_all - 1) * $pitch_x + 2.29 + 1.0}]
set tap_rows [list $tie_y]
for {set r 0} {$r < $rows_all} {incr r} {
    lappend tap_rows [expr {$r * $pitch_y + $tap_y}]
}
foreach y $tap_rows {
    for {set x $tap_x0} {$x < $tap_x1} {set x [expr {$x + 5.0}]} {
        tap $x $y
        set trunk_x $x
    }
    rect m1 [expr {$tap_x0 - 0.2}] [expr {$y - 0.175}] [expr {$trunk_x + 0.2}] [expr {$y + 0.175}]
}
rect m1 [expr {$trunk_x - 0.2}] [expr {$tie_y - 0.175}] [expr {$trunk_x + 0.2}] [expr {[lindex $tap_rows end] + 0.175}]

tap $centre_x $tie_y
centred li $centre_x $tie_y 0.60 0.60
column_to_row $centre_x $tie_y

box values [expr {$centre_x - 2.0}]um [expr {$centre_y - 2.0}]um [expr {$centre_x + 2.0}]um [expr {$centre_y + 2.0}]um
label avss c metal5
set x [expr {$centre_x + 1.425}]
box values [expr {$x - 0.5}]um [expr {$strap_y1 - 1.0}]um [expr {$x + 0.5}]um [expr {$strap_y1 - 0.2}]um
label vx c metal4

# report
set dummies [expr {$rows_all * $cols_all - $active}]
puts "stim_array: $rows_all rows by $cols_all columns, $active units, $dummies dummies"
for {set r [expr {$rows_all - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    foreach name [lindex $floor_plan $r] {
        lappend line [format %-5s [expr {$name eq "dummy" ? "." : $name}]]
    }
    puts [join $line ""]
}

# one flat cell, since the thick-oxide implant of the taps and of the units differs between levels
flatten stim_array
load stim_array
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "stim_array: %.2f um by %.2f um" [expr {($x1 - $x0) * 0.005}] [expr {($y1 - $y0) * 0.005}]]
gds write $build/stim_array.gds
quit -noprompt
