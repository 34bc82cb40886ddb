# loncaf_ota: translinear OTA in rows of matched units

# Units of a group abut so that their guard rings merge. Sources, drains and
# gate straps drop in metal1 to a metal2 channel under their row, and every
# channel net runs left to its own metal1 spine line, where the ports are labelled.

set pfet sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet sky130::sky130_fd_pr__nfet_01v8
set nlvt sky130::sky130_fd_pr__nfet_01v8_lvt

# rows: gate on the top pads only, so the stripes are free below
proc row_unit {device w l} {
    return [magic::gencell_makecell $device w $w l $l nf 2 guard 1 topc 1 botc 0 viagt 100]
}
# single devices: body through the left ring side
proc single_unit {device w l nf} {
    return [magic::gencell_makecell $device w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
}

set unit(pmirror) [row_unit $pfet 12 2]
set unit(pcascode) [row_unit $pfet 18.75 2]
set unit(nmirror) [row_unit $nfet 7.5 3]
set unit(ncascode) [row_unit $nfet 12.5 1]
set unit(tail) [row_unit $nfet 10 2]
foreach side {left middle right} ring {{viagl 100} {} {viagr 100}} {
    set unit(pair_$side) [magic::gencell_makecell $nlvt w 4 l 1 nf 2 guard 1 topc 1 botc 0 {*}$ring]
}
set unit(xpi) [single_unit $pfet 4 1 2]
set unit(xpct) [single_unit $pfet 1.58 1 1]
set unit(xpcb) [single_unit $pfet 7.5 2 8]
set unit(xnct) [single_unit $nfet 1.4 2 1]
set unit(xncb) [single_unit $nfet 5 1 4]
set unit(xrd) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 11 viagl 100]

# half extents, finger count and pitch of a generated cell
proc shape {cell} {
    load $cell
    set bbox [property FIXED_BBOX]
    set parameters [property parameters]
    set nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
    set pitch [expr {[dict exists $parameters l] ? [dict get $parameters l] + 0.29 : 0}]
    return [list [magic::i2u [lindex $bbox 2]] [magic::i2u [lindex $bbox 3]] $nf $pitch]
}
foreach name [array names unit] { set geometry($name) [shape $unit($name)] }

load loncaf_ota
box values 0 0 0 0
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {name x y {id ""}} {
    box position $x $y
    getcell $::unit($name) child 0 0
    if {$id ne ""} { identify ${id}_[incr ::placed] }
}
set placed 0

# Supply widths in um. The metal1 spines and the metal2 buses of vdd and vss
# are sized for under 1 mV from the port to the farthest source at the
# block's full current (doc/notes/ota-layout.md).
set spine_width [dict create vdd 5.0 vss 5.0]
set bus_width [dict create vdd 3.0 vss 3.0]
proc spine_width {net} { return [expr {[dict exists $::spine_width $net] ? [dict get $::spine_width $net] : 0.3}] }
proc bus_width {net} { return [expr {[dict exists $::bus_width $net] ? [dict get $::bus_width $net] : 0.3}] }

# spine lines, left of every row
set nets {vdd vss z vrz xm xp isn isp da db sa1 sa2 sb1 sb2 na nb ta0 ta1 tb0 tb1 vcp vcps vcn vcns tail_a tail_b}
set x 0.35
foreach net $nets {
    set spine($net) [expr {$x + [spine_width $net] / 2.0}]
    set reach($net) {}
    set x [expr {$x + [spine_width $net] + 0.5}]
}
set x_row [expr {$x + 1.65}]

# metal1 and metal2 over a box, with one via1 area inside it
proc via_area {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# metal2 from a point left to the spine, 0.3 um wide between vias unless a
# width is given or the net is a supply
proc to_spine {net x y {width ""}} {
    if {$width eq ""} { set width [bus_width $net] }
    set xs $::spine($net)
    set half [expr {$width / 2.0}]
    if {$width > 0.3 || [spine_width $net] > 0.3} {
        set side [expr {[spine_width $net] / 2.0}]
        rect metal2 [expr {$xs - $side}] [expr {$y - $half}] $x [expr {$y + $half}]
        via_area [expr {$xs - $side}] [expr {$y - max($half, 0.19)}] [expr {$xs + $side}] [expr {$y + max($half, 0.19)}]
    } else {
        rect metal2 $xs [expr {$y - $half}] $x [expr {$y + $half}]
        via $xs $y
    }
    lappend ::reach($net) [expr {$y - max($half, 0.19)}] [expr {$y + max($half, 0.19)}]
}

# channel of metal2 buses under a row, first net nearest; returns {bus y} and the bottom
proc channel {nets top} {
    set edge [expr {$top - 0.6}]
    set buses {}
    foreach net $nets {
        set y [expr {$edge - [bus_width $net] / 2.0}]
        dict set buses $net $y
        set edge [expr {$y - [bus_width $net] / 2.0 - 0.5}]
    }
    return [list $buses [expr {$edge + 0.25}]]
}

# metal1 drop from a stripe or ring side to its bus
proc drop {x y_from bus_y} {
    rect metal1 [expr {$x - 0.115}] [expr {$bus_y - 0.19}] [expr {$x + 0.115}] $y_from
    via $x $bus_y
    if {![info exists ::far($bus_y)] || $x > $::far($bus_y)} { set ::far($bus_y) $x }
}

# dummy: drain, source and gate shorted to the ring by one metal1 block
proc dummy_block {x yc hh nf pitch} {
    set half [expr {$nf * $pitch / 2.0 + 0.115}]
    rect metal1 [expr {$x - $half}] [expr {$yc - $hh + 0.505}] [expr {$x + $half}] [expr {$yc + $hh + 0.145}]
}

# A matched row of one or more groups laid side by side. Each group has its
# own gate strap, dropped at its first finger to the gate's bus; units are
# {drain source gate} or "dummy", and the ring rail is common. Returns the
# bottom of the channel.
proc matched_row {name top groups rail channel_nets} {
    lassign $::geometry($name) hw hh nf pitch
    set yc [expr {$top - $hh}]
    set count [llength [concat {*}$groups]]
    set x_left $::x_row
    set x_right [expr {$x_left + 2 * $hw * $count}]
    lassign [channel $channel_nets [expr {$yc - $hh - 0.3}]] buses bottom

    # rail on the top ring, out to the spine
    set y_rail [expr {$yc + $hh}]
    rect metal1 [expr {$x_left - 1.0}] [expr {$y_rail - 0.145}] $x_right [expr {$y_rail + 0.145}]
    via [expr {$x_left - 0.8}] $y_rail
    to_spine $rail [expr {$x_left - 0.8}] $y_rail 0.3

    set y_pad [expr {$yc + $hh - 0.51}]
    set strap [expr {$nf * $pitch / 2.0 - 0.165}]
    set i 0
    foreach group $groups {
        set first ""
        foreach role $group {
            set x [expr {$x_left + $hw + 2 * $hw * $i}]
            incr i
            place $name $x $yc ${name}_[lindex $role 0]
            if {$role eq "dummy"} {
                dummy_block $x $yc $hh $nf $pitch
                continue
            }
            lassign $role drain source gate
            if {$first eq ""} { set first $x }
            set last $x
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
                set net [expr {$k % 2 ? $source : $drain}]
                drop $xs [expr {$yc - $hh + 0.6}] [dict get $buses $net]
            }
        }
        rect metal1 [expr {$first - $strap}] [expr {$y_pad - 0.115}] [expr {$last + $strap}] [expr {$y_pad + 0.115}]
        drop [expr {$first - ($nf - 1) * $pitch / 2.0}] $y_pad [dict get $buses $gate]
    }

    spine_all $buses
    return $bottom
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
        drop $xs [expr {$yc - $hh + 0.6}] [dict get $buses [expr {$k % 2 ? $source : $drain}]]
    }
    set y_pad [expr {$yc + $hh - 0.51}]
    set x_out [expr {$x + $hw + 0.5}]
    rect metal1 [expr {$x - $nf * $pitch / 2.0 + 0.165}] [expr {$y_pad - 0.115}] [expr {$x_out + 0.115}] [expr {$y_pad + 0.115}]
    drop $x_out [expr {$y_pad + 0.115}] [dict get $buses $gate]
    drop [expr {$x - $hw}] [expr {$yc - $hh + 0.2}] [dict get $buses $body]
    return [expr {$x_out + 2.2}]
}

# buses of a channel out to the spine, each from its farthest drop
proc spine_all {buses} {
    dict for {net y} $buses {
        set x [expr {[info exists ::far($y)] ? $::far($y) : $::x_row}]
        to_spine $net $x $y
    }
}

# Deep n-well under one isolated p-well: the kit's ring (n-well 0.4 um out and
# 1.03 um in, n+ tap on the dnwell edge), with the tap's left side in metal1 and
# dropped to its bus.
proc pocket {x1 y1 x2 y2 bus_y} {
    box values $x1 $y1 $x2 $y2
    # the kit's procedure reads the box in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    set xt [expr {$x1 - 0.03}]
    rect viali [expr {$xt - 0.085}] [expr {$y1 + 0.6}] [expr {$xt + 0.085}] [expr {$y2 - 0.6}]
    rect metal1 [expr {$xt - 0.145}] [expr {$y1 + 0.57}] [expr {$xt + 0.145}] [expr {$y2 - 0.57}]
    drop $xt [expr {$y1 + 0.7}] $bus_y
}

# pmos mirrors, each copy between its two halves, side A then side B
set mirror_a {dummy {sa1 vdd da} {sa2 vdd da} {da vdd da} {da vdd da} {sa2 vdd da} {sa1 vdd da} dummy}
set mirror_b {dummy {sb1 vdd db} {sb2 vdd db} {db vdd db} {db vdd db} {sb2 vdd db} {sb1 vdd db} dummy}
set top [matched_row pmirror 0 [list $mirror_a $mirror_b] vdd {vdd da sa1 sa2 db sb1 sb2}]

# pmos cascodes, common centroid over 16 units
set a1 {xm sa1 vcp}
set a2 {na sa2 vcp}
set b1 {xp sb1 vcp}
set b2 {nb sb2 vcp}
set half [list $a1 $a2 $b1 $b2 $b2 $b1 $a2 $a1]
set top [matched_row pcascode [expr {$top - 1.5}] [list [list dummy {*}$half {*}$half dummy]] vdd {sa1 sa2 sb1 sb2 xm na xp nb vcp}]

# cascode gate and bias devices
lassign $geometry(xpcb) hw hh
set base [expr {$top - 2.0 - 2 * $hh}]
lassign [channel {vdd isp vcn vcps vcp vss vcns} [expr {$base - 0.3}]] buses bottom
set x $x_row
set x [single xpi $x $base isp vdd isp vdd $buses]
set x [single xpi $x $base vcn vdd isp vdd $buses]
set x [single xpct $x $base vcps vdd vcp vdd $buses]
set x [single xpcb $x $base vcp vcps vcp vdd $buses]
set x [single xnct [expr {$x + 1.0}] $base vcns vss vcn vss $buses]
set x [single xncb $x $base vcn vcns vcn vss $buses]
spine_all $buses
set top $bottom

# input pair: A | B B | A, each pocket with a dummy at both ends, shorted to
# the pocket's source through the outer ring sides
lassign $geometry(pair_middle) hw hh nf pitch
set top [expr {$top - 6.0}]
set y_vrz [expr {$top - 0.5}]
set y_z [expr {$top - 1.3}]
spine_all [dict create vrz $y_vrz z $y_z]
set yc [expr {$top - 5.5 - $hh}]
lassign [channel {vdd da db tail_a tail_b vss} [expr {$yc - $hh - 3.2}]] buses bottom
set x [expr {$x_row + 4.0}]
set dummy_half [expr {$nf * $pitch / 2.0 + 0.115}]
foreach group {{da tail_a z 1} {db tail_b vrz 2} {da tail_a z 1}} {
    lassign $group drain source gate active
    set count [expr {$active + 2}]
    set x_first $x
    for {set i 0} {$i < $count} {incr i} {
        set xu [expr {$x + $hw + 2 * $hw * $i}]
        if {$i == 0} {
            place pair_left $xu $yc
            rect metal1 [expr {$xu - $hw - 0.145}] [expr {$yc - $hh + 0.505}] [expr {$xu + $dummy_half}] [expr {$yc + $hh - 0.3}]
            drop [expr {$xu - $hw}] [expr {$yc - $hh + 0.2}] [dict get $buses $source]
        } elseif {$i == $count - 1} {
            place pair_right $xu $yc
            rect metal1 [expr {$xu - $dummy_half}] [expr {$yc - $hh + 0.505}] [expr {$xu + $hw + 0.145}] [expr {$yc + $hh - 0.3}]
            drop [expr {$xu + $hw}] [expr {$yc - $hh + 0.2}] [dict get $buses $source]
        } else {
            place pair_middle $xu $yc
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$xu + ($k - $nf / 2.0) * $pitch}]
                drop $xs [expr {$yc - $hh + 0.6}] [dict get $buses [expr {$k % 2 ? $source : $drain}]]
            }
            set y_pad [expr {$yc + $hh - 0.51}]
            set strap [expr {$nf * $pitch / 2.0 - 0.165}]
            rect metal1 [expr {$xu - $strap}] [expr {$y_pad - 0.115}] [expr {$xu + $strap}] [expr {$y_pad + 0.115}]
            set x_gate [expr {$xu - ($nf - 1) * $pitch / 2.0}]
            set y_bus [expr {$gate eq "z" ? $y_z : $y_vrz}]
            rect metal1 [expr {$x_gate - 0.115}] [expr {$y_pad - 0.115}] [expr {$x_gate + 0.115}] [expr {$y_bus + 0.19}]
            via $x_gate $y_bus
            rect metal2 $x_row [expr {$y_bus - 0.19}] [expr {$x_gate + 0.19}] [expr {$y_bus + 0.19}]
        }
    }
    set x_last [expr {$x + 2 * $hw * $count}]
    pocket [expr {$x_first - 2.0}] [expr {$yc - $hh - 2.0}] [expr {$x_last + 2.0}] [expr {$yc + $hh + 2.0}] [dict get $buses vdd]
    set x [expr {$x_last + 11.0}]
}

# degeneration between the two tails, body on vss
lassign $geometry(xrd) hw_r hh_r
set x_res [expr {$x - 4.0 + $hw_r}]
place xrd $x_res $yc
drop $x_res [expr {$yc - $hh_r + 1.0}] [dict get $buses tail_a]
set x_out [expr {$x_res + $hw_r + 0.6}]
rect metal1 [expr {$x_res - 0.5}] [expr {$yc + $hh_r - 2.2}] [expr {$x_out + 0.115}] [expr {$yc + $hh_r - 1.6}]
drop $x_out [expr {$yc + $hh_r - 1.6}] [dict get $buses tail_b]
drop [expr {$x_res - $hw_r}] [expr {$yc - $hh_r + 0.2}] [dict get $buses vss]
spine_all $buses
set top [expr {$bottom - 1.0}]

# nmos cascodes, common centroid over 8 units
set ka0 {na ta0 vcn}
set ka1 {xp ta1 vcn}
set kb0 {nb tb0 vcn}
set kb1 {xm tb1 vcn}
set top [matched_row ncascode $top [list [list dummy $ka0 $ka1 $kb0 $kb1 $kb1 $kb0 $ka1 $ka0 dummy]] vss {na xp nb xm ta0 ta1 tb0 tb1 vcn}]

# nmos mirrors, side A then side B
set mirror_a {dummy {ta0 vss na} {ta1 vss na} {ta1 vss na} {ta0 vss na} dummy}
set mirror_b {dummy {tb0 vss nb} {tb1 vss nb} {tb1 vss nb} {tb0 vss nb} dummy}
set top [matched_row nmirror [expr {$top - 1.0}] [list $mirror_a $mirror_b] vss {vss ta0 ta1 tb0 tb1 na nb}]

# Tail copies and bias diodes on one centroid. Five A and five B units can't
# mirror onto themselves about a centre, so each takes one unit of five mirrored
# pairs, chosen so that both sums come out even, and a dummy holds the centre.
# Its gate is on vss, so the isn strap is split into two groups around it.
set i0 {isn vss isn}
set ta {tail_a vss isn}
set tb {tail_b vss isn}
set cp {vcp vss isn}
set left [list dummy $cp $tb $ta $tb $ta $ta $i0 dummy]
set right [list $i0 $tb $tb $ta $tb $ta $cp dummy]
set top [matched_row tail [expr {$top - 1.0}] [list $left $right] vss {vss isn tail_a tail_b vcp}]

# spine lines and ports
foreach net $nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set side [expr {[spine_width $net] / 2.0}]
    rect metal1 [expr {$spine($net) - $side}] $low [expr {$spine($net) + $side}] $high
}
foreach port {z vrz xm xp isn isp vdd vss} {
    set high [expr {[tcl::mathfunc::max {*}$reach($port)] - 0.19}]
    set side [expr {[spine_width $port] / 2.0}]
    box values [expr {$spine($port) - $side}] [expr {$high - 0.15}] [expr {$spine($port) + $side}] [expr {$high + 0.15}]
    label $port c metal1
    port make
}

writeall force
gds write loncaf_ota
quit -noprompt
