# loncaf_vdet: pmos row, nmos row, slope capacitor and the two resistors, each over its own channel

# Every device is a single from the kit's generators, gate contacted on top
# and body on the left side of its ring. Stripes drop in metal1 to a channel of
# metal2 buses under the row, and the buses run left to one metal1 spine a net,
# where the ports are labelled.

set pfet sky130::sky130_fd_pr__pfet_01v8
set plvt sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet sky130::sky130_fd_pr__nfet_01v8
set nlvt sky130::sky130_fd_pr__nfet_01v8_lvt

proc single_unit {device w l nf} {
    return [magic::gencell_makecell $device w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
}

# generator widths are per finger
set unit(enable_n) [single_unit $nfet 0.42 1 1]
set unit(enable_p) [single_unit $pfet 0.84 1 1]
set unit(head) [single_unit $pfet 1 1 1]
set unit(diode) [single_unit $pfet 5 1 2]
set unit(compare) [single_unit $nlvt 4 1 4]
set unit(load) [single_unit $plvt 0.42 20 1]
set unit(load_off) [single_unit $pfet 0.42 1 1]
set unit(hysteresis) [single_unit $nlvt 4 1 2]
set unit(hys_switch) [single_unit $nfet 0.42 0.5 1]
set unit(buffer_n) [single_unit $nfet 0.42 1 1]
set unit(buffer_p) [single_unit $pfet 0.84 1 1]
set unit(out_n) [single_unit $nfet 0.84 1 1]
set unit(out_p) [single_unit $pfet 1.68 1 1]
set unit(nand_n) [single_unit $nfet 0.84 1 1]
set unit(slope_head) [single_unit $pfet 2 0.5 1]
set unit(slope_sense) [single_unit $plvt 2 1 4]
set unit(slope_pull) [single_unit $nfet 0.5 20 1]
set unit(slope_cap) [single_unit $nfet 10 10 6]

# Resistors as parallel strips of one length in one ring, chained in series in
# metal1. The ring is contacted on the generator's top side, which becomes the
# right one once the cell is turned.
proc resistor_unit {name l strips} {
    set ::unit($name) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $l nx $strips guard 1 viagt 100]
    set ::strips($name) [list $l $strips]
}
resistor_unit sense_res 50 8
resistor_unit slope_res 77 20
set strip_pitch 0.83

# half extents to the ring centre, finger count and pitch of a generated cell
proc shape {cell} {
    load $cell
    set bbox [property FIXED_BBOX]
    set parameters [property parameters]
    set nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
    set pitch [expr {[dict get $parameters l] + 0.29}]
    return [list [magic::i2u [lindex $bbox 2]] [magic::i2u [lindex $bbox 3]] $nf $pitch]
}
foreach name [array names unit] { set geometry($name) [shape $unit($name)] }

load loncaf_vdet
box values 0 0 0 0
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via_block {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

proc place {name x y {orientation ""}} {
    box position $x $y
    getcell $::unit($name) {*}$orientation child 0 0
}

# The block draws about 3 uA, and up to 7 uA while vdd ramps fast, so these
# rails drop well under 1 mV (doc/notes/vdet-layout.md).
proc spine_width {net} { return [expr {$net in {vdd vss} ? 2.0 : 0.3}] }
proc bus_width {net} { return [expr {$net in {vdd vss} ? 1.2 : 0.32}] }

# spines, left of every row
set nets {vdd vss pd vdd_ok sense low pd_b good good_b slow ramp steady}
set x 0.5
foreach net $nets {
    set width [spine_width $net]
    set spine($net) [expr {$x + $width / 2}]
    set reach($net) {}
    set x [expr {$x + $width + 0.5}]
}
set x_row [expr {$x + 1.5}]

# metal2 from a point left to the spine, with cuts across the spine
proc to_spine {net x y {height ""}} {
    if {$height eq ""} { set height [bus_width $net] }
    set half [expr {$height / 2}]
    set side [expr {[spine_width $net] / 2}]
    set xs $::spine($net)
    rect metal2 [expr {$xs - $side}] [expr {$y - $half}] $x [expr {$y + $half}]
    via_block [expr {$xs - $side}] [expr {$y - $half}] [expr {$xs + $side}] [expr {$y + $half}]
    lappend ::reach($net) [expr {$y - $half}] [expr {$y + $half}]
}

# channel of metal2 buses under a row, first net nearest; returns {buses bottom}
proc channel {nets top} {
    set y $top
    set buses {}
    foreach net $nets {
        set height [bus_width $net]
        set y [expr {$y - 0.48 - $height / 2}]
        dict set buses $net $y
        set y [expr {$y - $height / 2}]
    }
    return [list $buses [expr {$y - 0.3}]]
}

# metal1 drop from a stripe or ring side to its bus, three cuts on a rail
proc drop {x y_from buses net} {
    set y [dict get $buses $net]
    set half [expr {[bus_width $net] / 2}]
    if {$half > 0.3} {
        set cuts [list [expr {$y + $half - 0.16}] $y [expr {$y - $half + 0.16}]]
    } else {
        set cuts [list $y]
    }
    set low [tcl::mathfunc::min {*}$cuts]
    rect metal1 [expr {$x - 0.115}] [expr {$low - 0.16}] [expr {$x + 0.115}] $y_from
    foreach cut $cuts { via $x $cut }
    # Cuts 0.44 um apart leave notches between their pads, so fill them in.
    set high [tcl::mathfunc::max {*}$cuts]
    rect metal1 [expr {$x - 0.13}] [expr {$low - 0.16}] [expr {$x + 0.13}] [expr {$high + 0.16}]
    lappend ::drops($y) $x
}

# buses out to their spines from the farthest drop; a net without a spine
# spans only its own drops
proc spine_all {buses} {
    dict for {net y} $buses {
        if {![info exists ::drops($y)]} { error "no drop on $net" }
        set far [expr {[tcl::mathfunc::max {*}$::drops($y)] + 0.13}]
        if {[info exists ::spine($net)]} {
            to_spine $net $far $y
        } else {
            set near [expr {[tcl::mathfunc::min {*}$::drops($y)] - 0.13}]
            set half [expr {[bus_width $net] / 2}]
            rect metal2 $near [expr {$y - $half}] $far [expr {$y + $half}]
        }
    }
}

# nets of a list of roles, in order of first use
proc role_nets {roles} {
    set found {}
    foreach role $roles {
        foreach net $role {
            if {$net ni $found} { lappend found $net }
        }
    }
    return $found
}

# A single device with its body on the left ring side, gate brought out right
# and down. Returns the x after it.
proc single {name x_left bottom drain source gate body buses} {
    lassign $::geometry($name) hw hh nf pitch
    set x [expr {$x_left + $hw}]
    set yc [expr {$bottom + $hh}]
    place $name $x $yc
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        drop $xs [expr {$yc - $hh + 0.6}] $buses [expr {$k % 2 ? $source : $drain}]
    }
    set y_pad [expr {$yc + $hh - 0.51}]
    set x_out [expr {$x + $hw + 0.5}]
    rect metal1 [expr {$x - $nf * $pitch / 2.0 + 0.165}] [expr {$y_pad - 0.115}] [expr {$x_out + 0.115}] [expr {$y_pad + 0.115}]
    drop $x_out [expr {$y_pad + 0.115}] $buses $gate
    drop [expr {$x - $hw}] [expr {$yc - $hh + 0.2}] $buses $body
    return [expr {$x_out + 2.2}]
}

# A row of singles, each {unit drain source gate body}, with their ring
# bottoms level; returns the bottom of its channel
proc singles_row {items x_left top} {
    set tallest 0
    foreach item $items {
        lassign $::geometry([lindex $item 0]) hw hh
        set tallest [expr {max($tallest, $hh)}]
    }
    set base [expr {$top - 2 * $tallest}]
    lassign [channel [role_nets [lmap item $items { lrange $item 1 end }]] [expr {$base - 0.3}]] buses bottom
    set x $x_left
    foreach item $items {
        set x [single [lindex $item 0] $x $base {*}[lrange $item 1 end] $buses]
    }
    spine_all $buses
    return $bottom
}

# Resistor turned so that the strips lie along the row. Strip ends alternate
# between the right and left bridges, so with an even count the first and last
# strip both end on the left, where the top one leaves around the ring. Returns
# the bottom of its channel.
proc resistor_row {name first last ring x_left top} {
    lassign $::geometry($name) half_y half_x
    lassign $::strips($name) l strips
    if {$strips % 2} { error "$name: odd strip count" }
    set pitch $::strip_pitch
    set xc [expr {$x_left + $half_x}]
    set yc [expr {$top - $half_y}]
    place $name $xc $yc 90
    lassign [channel [role_nets [list $first $last $ring]] [expr {$yc - $half_y - 0.3}]] buses bottom

    # metal1 of the contact heads, measured from the centre along a strip
    set pad_in [expr {$l / 2.0 - 0.055}]
    set pad_out [expr {$l / 2.0 + 2.05}]
    set y_first [expr {$yc + ($strips - 1) / 2.0 * $pitch}]
    for {set i 0} {$i < $strips - 1} {incr i} {
        set upper [expr {$y_first - $i * $pitch}]
        set lower [expr {$upper - $pitch}]
        set side [expr {$i % 2 ? -1 : 1}]
        set x1 [expr {$xc + $side * $pad_in}]
        set x2 [expr {$xc + $side * $pad_out}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$lower - 0.125}] [expr {max($x1, $x2)}] [expr {$upper + 0.125}]
    }

    set x_around [expr {$xc - $half_x - 0.6}]
    rect metal1 [expr {$x_around - 0.115}] [expr {$y_first - 0.125}] [expr {$xc - $pad_out + 0.2}] [expr {$y_first + 0.125}]
    drop $x_around $y_first $buses $first
    set y_last [expr {$y_first - ($strips - 1) * $pitch}]
    drop [expr {$xc - $pad_out + 0.5}] $y_last $buses $last
    drop [expr {$xc + $half_x}] [expr {$yc - $half_y + 0.5}] $buses $ring
    spine_all $buses
    return $bottom
}

# pmos: header and diode first, so that the sense node stays short
set items {
    {head top vdd pd vdd} {diode sense top sense top} {load low vdd pd vdd} {load_off low vdd pd_b vdd}
    {enable_p pd_b vdd pd vdd} {slope_head topsl vdd pd vdd} {slope_sense ramp topsl slow vdd}
    {buffer_p steady vdd ramp vdd} {buffer_p good vdd low vdd} {buffer_p good_b vdd good vdd}
    {buffer_p good_b vdd steady vdd} {out_p vdd_ok vdd good_b vdd}
}
set top [expr {[singles_row $items $x_row 0.0] - 1.0}]

# nmos: the comparator under the diode, hysteresis pair beside it
set items {
    {compare low vss sense vss} {hysteresis low hys sense vss} {hys_switch hys vss good vss}
    {enable_n pd_b vss pd vss} {slope_pull ramp vss vdd vss} {buffer_n steady vss ramp vss}
    {buffer_n good vss low vss} {nand_n good_b b2mid good vss} {nand_n b2mid vss steady vss}
    {out_n vdd_ok vss good_b vss}
}
set top [expr {[singles_row $items $x_row $top] - 1.0}]

# slope capacitor, in a row of its own because it is the tallest device
set top [expr {[singles_row {{slope_cap vss vss slow vss}} $x_row $top] - 1.0}]

# sense resistor, then the slope resistor as long as the rows above
set top [expr {[resistor_row sense_res sense vss vss $x_row $top] - 1.0}]
resistor_row slope_res slow vdd vss $x_row $top

# spine lines and ports
foreach net $nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set side [expr {[spine_width $net] / 2}]
    rect metal1 [expr {$spine($net) - $side}] $low [expr {$spine($net) + $side}] $high
}
foreach port {pd vdd_ok vdd vss} {
    set high [tcl::mathfunc::max {*}$reach($port)]
    set side [expr {[spine_width $port] / 2}]
    box values [expr {$spine($port) - $side}] [expr {$high - 0.3}] [expr {$spine($port) + $side}] $high
    label $port c metal1
    port make
}

writeall force
gds write loncaf_vdet
quit -noprompt
