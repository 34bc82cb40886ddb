# loncaf_caps: C1 (f, 10 units) and C2 (z, 49 units) in one MIM array with a dummy ring

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20]

load loncaf_caps
box values 0 0 0 0
units microns

# Unit geometry from its own origin: metal3 bottom plate x -10.93..10.93 and
# y -10.2..10.2, metal4 top plate x -10.535..9.075 and y -9.805..9.805, and the
# bottom-plate via3 strip in metal4 at x 10.43..10.91, y -10.14..10.14.
set pitch_x 21.86
set pitch_y 24.0
set plate_top 9.805
set plate_mid -0.73

# Inner array of 7 rows by 9 columns, row 0 at the bottom. C1 is placed in
# point-symmetric pairs about unit (3, 4), and C2 holds that centre unit, so
# both nets share one centroid. The four inner corners are spare dummies.
set rows 7
set columns 9
set c1_units {{1 1} {1 4} {1 7} {2 2} {2 6} {4 2} {4 6} {5 1} {5 4} {5 7}}
set spare_units {{0 0} {0 8} {6 0} {6 8}}

# each signal unit reaches the channel above or below it
set f_channel {1 up 2 down 4 up 5 down}
set z_channel {0 up 1 down 2 up 3 up 4 down 5 up 6 down}

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc channel_y {row direction} {
    if {$direction eq "up"} { return [expr {[unit_y $row] + $::pitch_y / 2}] }
    return [expr {[unit_y $row] - $::pitch_y / 2}]
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# stub from the top plate to its channel
proc stub {row column direction width} {
    set x [expr {[unit_x $column] + $::plate_mid}]
    set y [unit_y $row]
    set half [expr {$width / 2}]
    set inside [expr {$::plate_top - 1.0}]
    if {$direction eq "up"} {
        rect metal4 [expr {$x - $half}] [expr {$y + $inside}] [expr {$x + $half}] [expr {[channel_y $row up] + $half}]
    } else {
        rect metal4 [expr {$x - $half}] [expr {[channel_y $row down] - $half}] [expr {$x + $half}] [expr {$y - $inside}]
    }
}

# dummy top plate shorted to its own strip
proc short_dummy {row column} {
    set x [unit_x $column]
    set y [unit_y $row]
    rect metal4 [expr {$x + 8.5}] [expr {$y - 2.0}] [expr {$x + 10.7}] [expr {$y + 2.0}]
}

# units, ring included
set role [dict create]
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {$row < 0 || $row == $rows || $column < 0 || $column == $columns} {
            dict set role $row,$column dummy
        } else {
            dict set role $row,$column z
        }
    }
}
foreach place $c1_units { dict set role [join $place ,] f }
foreach place $spare_units { dict set role [join $place ,] dummy }

set count [dict create f 0 z 0 dummy 0]
dict for {place net} $role {
    lassign [split $place ,] row column
    box position [unit_x $column] [unit_y $row]
    getcell $unit child 0 0
    identify ${net}_[dict get $count $net]
    dict incr count $net
    if {$net eq "dummy"} { short_dummy $row $column }
}

# stubs and channel extents
set f_width 0.6
set z_width 1.0
set f_reach [dict create]
set z_reach [dict create]
dict for {place net} $role {
    lassign [split $place ,] row column
    if {$net eq "f"} {
        set direction [dict get $f_channel $row]
        stub $row $column $direction $f_width
        set key [channel_y $row $direction]
        set x [expr {[unit_x $column] + $plate_mid + $f_width / 2}]
        if {![dict exists $f_reach $key] || $x > [dict get $f_reach $key]} { dict set f_reach $key $x }
    } elseif {$net eq "z"} {
        set direction [dict get $z_channel $row]
        stub $row $column $direction $z_width
        set key [channel_y $row $direction]
        set x [expr {[unit_x $column] + $plate_mid - $z_width / 2}]
        if {![dict exists $z_reach $key] || $x < [dict get $z_reach $key]} { dict set z_reach $key $x }
    }
}

# f runs left to its spine, clear of any metal3
set f_spine [expr {[unit_x -1] - 10.93 - 3.0}]
set f_low 1e9
set f_high -1e9
dict for {y x} $f_reach {
    rect metal4 [expr {$f_spine - 1.0}] [expr {$y - $f_width / 2}] $x [expr {$y + $f_width / 2}]
    set f_low [expr {min($f_low, $y - $f_width / 2)}]
    set f_high [expr {max($f_high, $y + $f_width / 2)}]
}
rect metal4 [expr {$f_spine - 1.0}] $f_low $f_spine $f_high

# z runs right to its spine, across the vss column
set z_spine [expr {[unit_x $columns] + 10.93 + 2.0}]
set z_low 1e9
set z_high -1e9
dict for {y x} $z_reach {
    rect metal4 $x [expr {$y - $z_width / 2}] [expr {$z_spine + 1.5}] [expr {$y + $z_width / 2}]
    set z_low [expr {min($z_low, $y - $z_width / 2)}]
    set z_high [expr {max($z_high, $y + $z_width / 2)}]
}
rect metal4 $z_spine $z_low [expr {$z_spine + 1.5}] $z_high

# Bottom plates abut along each row. The rows are joined in metal3 down the
# right ring column only, because metal3 under the f wiring would add to C1.
set vss_left [expr {[unit_x $columns] + 4.0}]
set vss_right [expr {[unit_x $columns] + 10.93}]
rect metal3 $vss_left [expr {[unit_y -1] - 10.2}] $vss_right [expr {[unit_y $rows] + 10.2}]
tech lock fillblock

# ports
set f_label_y [expr {($f_low + $f_high) / 2}]
box values [expr {$f_spine - 1.0}] [expr {$f_label_y - 0.5}] $f_spine [expr {$f_label_y + 0.5}]
label f c metal4
port make
set z_label_y [expr {($z_low + $z_high) / 2}]
box values $z_spine [expr {$z_label_y - 0.5}] [expr {$z_spine + 1.5}] [expr {$z_label_y + 0.5}]
label z c metal4
port make
set vss_label_y [expr {[unit_y $rows] - $pitch_y / 2}]
box values $vss_left [expr {$vss_label_y - 0.5}] $vss_right [expr {$vss_label_y + 0.5}]
label vss c metal3
port make

# Fill blocked over the whole array, so that chip fill adds nothing to f and
# z. The kit's setup locks fillblock, and a locked type paints nothing without
# a word.
tech unlock fillblock
rect fillblock [expr {$f_spine - 1.0}] [expr {[unit_y -1] - 10.2}] [expr {$z_spine + 1.5}] [expr {[unit_y $rows] + 10.2}]

writeall force
gds write loncaf_caps
quit -noprompt
