# loncaf_wake: f and z replicas as mirrored halves, switches in rows of singles, clamps at their ports

# Every unit comes from the kit's generators with its gate contacted on top
# only, so its stripes drop in metal1 through the bottom ring to a channel of
# metal2 buses under its row. Buses run left to one metal1 spine a net, where
# the ports are labelled. f and z stay local to the clamp row.

set pfet sky130::sky130_fd_pr__pfet_01v8
set plvt sky130::sky130_fd_pr__pfet_01v8_lvt
set nfet sky130::sky130_fd_pr__nfet_01v8
set nlvt sky130::sky130_fd_pr__nfet_01v8_lvt

# matched units abut and share their ring, contacted along its top side
proc row_unit {device w l nf} {
    return [magic::gencell_makecell $device w $w l $l nf $nf guard 1 topc 1 botc 0 viagt 100]
}
# singles take their body through the left side of the ring
proc single_unit {device w l nf} {
    return [magic::gencell_makecell $device w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
}

set unit(pmirror) [row_unit $pfet 2 1 2]
set unit(nmirror) [row_unit $nfet 1 1 1]
set unit(pfollow) [row_unit $plvt 12 1 1]
set unit(nfollow) [row_unit $nlvt 5 2 1]

# l 0.15 units stay single-finger, because the kit staggers the gate pads of
# tighter fingers onto the bottom side, where the stripes leave
set unit(head) [single_unit $pfet 5 0.15 1]
set unit(pswitch) [single_unit $pfet 1 0.15 1]
set unit(pswitch_lvt) [single_unit $plvt 1 0.35 1]
set unit(pdrive) [single_unit $pfet 0.84 1 1]
set unit(pdrive2) [single_unit $pfet 1.68 1 1]
set unit(nswitch) [single_unit $nfet 1 0.15 1]
set unit(nswitch_lvt) [single_unit $nlvt 1 0.15 1]
set unit(noff) [single_unit $nfet 2 0.15 1]
set unit(ndrive) [single_unit $nfet 0.42 1 1]
set unit(ndrive2) [single_unit $nfet 0.84 1 1]
set unit(nclamp) [single_unit $nlvt 2 0.15 1]
set unit(pclamp) [single_unit $plvt 2 0.35 8]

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

load loncaf_wake
box values 0 0 0 0
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# vias as wide as the cut, so that drops from l 0.15 stripes keep met1.2
proc via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# both metals over a box, filled with via1 cuts
proc via_block {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
}

proc place {name x y} {
    box position $x $y
    getcell $::unit($name) child 0 0
}

# Rails are wide enough for under 1 mV of drop at the replicas' full current
proc spine_width {net} { return [expr {$net in {vdd vss rep_vdd} ? 3.0 : 0.3}] }
proc bus_width {net} { return [expr {$net in {vdd vss rep_vdd} ? 2.0 : 0.32}] }

# spines, left of every row
set nets {vdd vss rep_vdd vrf vrz ibp ibn rep_en clamp rep rep_b clamp_b clamp_on nbias pbias
    f_pgate f_ngate f_out z_pgate z_ngate z_out}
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

# dummy: drain, source and gate shorted to the ring by one metal1 block
proc dummy_block {x yc hh nf pitch} {
    set half [expr {$nf * $pitch / 2.0 + 0.115}]
    rect metal1 [expr {$x - $half}] [expr {$yc - $hh + 0.505}] [expr {$x + $half}] [expr {$yc + $hh + 0.145}]
}

# Deep n-well under one isolated p-well: the kit's ring (n-well 0.4 um out and
# 1.03 um in, n+ tap on the dnwell edge), its left side in metal1 and dropped to vdd.
proc pocket {x1 y1 x2 y2 buses} {
    box values $x1 $y1 $x2 $y2
    # the kit's procedure reads the box in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    set xt [expr {$x1 - 0.03}]
    rect viali [expr {$xt - 0.085}] [expr {$y1 + 0.6}] [expr {$xt + 0.085}] [expr {$y2 - 0.6}]
    rect metal1 [expr {$xt - 0.145}] [expr {$y1 + 0.57}] [expr {$xt + 0.145}] [expr {$y2 - 0.57}]
    drop $xt [expr {$y1 + 0.7}] $buses vdd
}

# gate strap over a run of units on one gate, dropped at its first finger
proc gate_strap {run y_pad strap nf pitch buses} {
    lassign $run net first last
    rect metal1 [expr {$first - $strap}] [expr {$y_pad - 0.115}] [expr {$last + $strap}] [expr {$y_pad + 0.115}]
    drop [expr {$first - ($nf - 1) * $pitch / 2.0}] $y_pad $buses $net
}

# Width of a row of groups of abutting units, gap between ring edges
proc row_width {name groups gap} {
    lassign $::geometry($name) hw
    set count [llength [concat {*}[lmap group $groups { lindex $group 1 }]]]
    return [expr {2 * $hw * $count + $gap * ([llength $groups] - 1)}]
}

# A row of groups, each {ring units}: the units abut, share a metal1 rail on
# their top ring and a gate strap per run of one gate, and the ring's net
# comes down through the first dummy's drain. well is "" for a row on one
# rail, which then runs out to its spine, or "pocket" for a deep n-well around
# each group. Returns the bottom of the channel.
proc matched_row {name x_left top groups gap well} {
    lassign $::geometry($name) hw hh nf pitch
    set yc [expr {$well eq "pocket" ? $top - 5.0 - $hh : $top - $hh}]
    set y_rail [expr {$yc + $hh}]
    set y_pad [expr {$yc + $hh - 0.51}]
    set strap [expr {$nf * $pitch / 2.0 - 0.165}]

    set roles {}
    foreach group $groups {
        lassign $group ring units
        if {$well ne ""} { lappend roles [list $ring] }
        foreach role $units { if {$role ne "dummy"} { lappend roles $role } }
    }
    set channel_nets [role_nets $roles]
    if {$well eq "pocket"} { set channel_nets [linsert $channel_nets 0 vdd] }
    set channel_top [expr {$well eq "pocket" ? $yc - $hh - 3.2 : $yc - $hh - 0.3}]
    lassign [channel $channel_nets $channel_top] buses bottom

    set x $x_left
    foreach group $groups {
        lassign $group ring units
        set x_first $x
        set run {}
        foreach role $units {
            set xu [expr {$x + $hw}]
            set gate [expr {$role eq "dummy" ? "" : [lindex $role 2]}]
            if {[llength $run] && [lindex $run 0] ne $gate} {
                gate_strap $run $y_pad $strap $nf $pitch $buses
                set run {}
            }
            place $name $xu $yc
            set x [expr {$x + 2 * $hw}]
            if {$role eq "dummy"} {
                dummy_block $xu $yc $hh $nf $pitch
                if {$well ne "" && $xu == $x_first + $hw} {
                    drop [expr {$xu - $nf * $pitch / 2.0}] [expr {$yc - $hh + 0.6}] $buses $ring
                }
                continue
            }
            lassign $role drain source
            if {[llength $run]} { lset run 2 $xu } else { set run [list $gate $xu $xu] }
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$xu + ($k - $nf / 2.0) * $pitch}]
                drop $xs [expr {$yc - $hh + 0.6}] $buses [expr {$k % 2 ? $source : $drain}]
            }
        }
        if {[llength $run]} { gate_strap $run $y_pad $strap $nf $pitch $buses }
        set x_last $x
        set rail_left [expr {$well eq "" ? $x_first - 1.0 : $x_first - 0.145}]
        rect metal1 $rail_left [expr {$y_rail - 0.145}] [expr {$x_last + 0.145}] [expr {$y_rail + 0.145}]
        if {$well eq ""} {
            via [expr {$x_first - 0.8}] $y_rail
            to_spine $ring [expr {$x_first - 0.8}] $y_rail 0.32
        }
        if {$well eq "pocket"} {
            pocket [expr {$x_first - 2.0}] [expr {$yc - $hh - 2.0}] [expr {$x_last + 2.0}] [expr {$yc + $hh + 2.0}] $buses
        }
        set x [expr {$x_last + $gap}]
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
        drop $xs [expr {$yc - $hh + 0.6}] $buses [expr {$k % 2 ? $source : $drain}]
    }
    set y_pad [expr {$yc + $hh - 0.51}]
    set x_out [expr {$x + $hw + 0.5}]
    rect metal1 [expr {$x - $nf * $pitch / 2.0 + 0.165}] [expr {$y_pad - 0.115}] [expr {$x_out + 0.115}] [expr {$y_pad + 0.115}]
    drop $x_out [expr {$y_pad + 0.115}] $buses $gate
    drop [expr {$x - $hw}] [expr {$yc - $hh + 0.2}] $buses $body
    return [expr {$x_out + 2.2}]
}

# A row of singles, each {unit drain source gate body}, from x_left; returns
# the bottom of its channel
proc singles_row {items x_left top} {
    set devices [lmap item $items { expr {[lindex $item 0] eq "skip" ? [continue] : $item} }]
    set tallest 0
    foreach item $devices {
        lassign $::geometry([lindex $item 0]) hw hh
        set tallest [expr {max($tallest, $hh)}]
    }
    set base [expr {$top - 2 * $tallest}]
    lassign [channel [role_nets [lmap item $devices { lrange $item 1 end }]] [expr {$base - 0.3}]] buses bottom
    set x $x_left
    foreach item $items {
        if {[lindex $item 0] eq "skip"} {
            set x [lindex $item 1]
            continue
        }
        set x [single [lindex $item 0] $x $base {*}[lrange $item 1 end] $buses]
    }
    spine_all $buses
    set ::last_buses $buses
    return $bottom
}
proc single_width {items} {
    set width 0
    foreach item $items {
        lassign $::geometry([lindex $item 0]) hw
        set width [expr {$width + 2 * $hw + 2.7}]
    }
    return $width
}

# groups of the replica rows, f half left and z half right
set f_out_pair {dummy {vss f_out f_ngate} {vss f_out f_ngate} {vss f_out f_ngate} {vss f_out f_ngate} dummy}
set f_follow {dummy {vss f_pgate vrf} dummy}
set z_follow {dummy {vss z_pgate vrz} dummy}
set z_out_pair {dummy {vss z_out z_ngate} {vss z_out z_ngate} {vss z_out z_ngate} {vss z_out z_ngate} dummy}
set p_groups [list [list f_out $f_out_pair] [list f_pgate $f_follow] [list z_pgate $z_follow] [list z_out $z_out_pair]]

set f_out_pair {dummy {rep_vdd f_out f_pgate} {rep_vdd f_out f_pgate} {rep_vdd f_out f_pgate} {rep_vdd f_out f_pgate} dummy}
set f_follow {dummy {rep_vdd f_ngate vrf} dummy}
set z_follow {dummy {rep_vdd z_ngate vrz} dummy}
set z_out_pair {dummy {rep_vdd z_out z_pgate} {rep_vdd z_out z_pgate} {rep_vdd z_out z_pgate} {rep_vdd z_out z_pgate} dummy}
set n_groups [list [list f_out $f_out_pair] [list f_ngate $f_follow] [list z_ngate $z_follow] [list z_out $z_out_pair]]

# Bias sources: XFPS and XZPS around their diode XPB, XFNS and XZNS around
# XNB, four units each, common centroid and mirrored between f and z
set f {f_pgate rep_vdd pbias}
set b {ibn rep_vdd pbias}
set z {z_pgate rep_vdd pbias}
set p_mirror [list [list vdd [list dummy $f $b $z $z $b $f $z $b $f $f $b $z dummy]]]
set f {f_ngate vss nbias}
set b {ibp vss nbias}
set z {z_ngate vss nbias}
set n_mirror [list [list vss [list dummy $f $b $z $z $b $f $z $b $f $f $b $z dummy]]]

set pocket_gap 11.0
set width [row_width nfollow $n_groups $pocket_gap]
set x_mid [expr {$x_row + 4.0 + $width / 2}]
proc centred {name groups gap} {
    return [expr {$::x_mid - [row_width $name $groups $gap] / 2}]
}

# pmos switches and the replica header, header nearest the vdd port
set top 0.0
set items {
    {head rep_vdd vdd rep_b vdd} {head rep_vdd vdd rep_b vdd} {head rep_vdd vdd rep_b vdd} {head rep_vdd vdd rep_b vdd}
    {pswitch pbias vdd rep vdd} {pswitch ibp nbias rep_b vdd} {pswitch_lvt ibn pbias rep_b vdd}
    {pdrive rep_b vdd rep_en vdd} {pdrive rep vdd rep_b vdd} {pdrive clamp_b vdd clamp vdd} {pdrive2 clamp_on vdd clamp_b vdd}
}
set top [expr {[singles_row $items $x_row $top] - 1.0}]

# pmos bias sources
set top [expr {[matched_row pmirror [centred pmirror $p_mirror 0] $top $p_mirror 0 ""] - 1.0}]

# pmos followers and output halves, each group in its own n-well on its source
set top [expr {[matched_row pfollow [centred pfollow $p_groups 2.5] $top $p_groups 2.5 well] - 1.0}]

# nmos followers and output halves in isolated p-wells
set top [expr {[matched_row nfollow [centred nfollow $n_groups $pocket_gap] $top $n_groups $pocket_gap pocket] - 1.0}]

# nmos bias sources
set top [expr {[matched_row nmirror [centred nmirror $n_mirror 0] $top $n_mirror 0 ""] - 1.0}]

# nmos switches and drivers, f and z pulls at their own ends
set items {
    {nswitch f_pgate vss rep_b vss} {noff f_out vss rep_b vss}
    {nswitch ibp nbias rep vss} {nswitch nbias vss rep_b vss} {nswitch_lvt ibn pbias rep vss}
    {ndrive rep_b vss rep_en vss} {ndrive rep vss rep_b vss} {ndrive clamp_b vss clamp vss} {ndrive2 clamp_on vss clamp_b vss}
    {noff z_out vss rep_b vss} {nswitch z_pgate vss rep_b vss}
}
set top [expr {[singles_row $items $x_row $top] - 1.0}]

# clamps next to the f and z ports, mirrored about the replicas' axis
set f_clamps {
    {nclamp f_out f clamp_on vss} {nclamp f_out f clamp_on vss} {nclamp f_out f clamp_on vss} {nclamp f_out f clamp_on vss}
    {pclamp f_out f clamp_b vdd}
}
set z_clamps {
    {pclamp z_out z clamp_b vdd}
    {nclamp z_out z clamp_on vss} {nclamp z_out z clamp_on vss} {nclamp z_out z clamp_on vss} {nclamp z_out z clamp_on vss}
}
set x_f [expr {$x_mid - $width / 2}]
set x_z [expr {$x_mid + $width / 2 - [single_width $z_clamps]}]
set bottom [singles_row [concat $f_clamps [list [list skip $x_z]] $z_clamps] $x_f $top]
set clamp_buses $last_buses

# spine lines and ports
foreach net $nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set side [expr {[spine_width $net] / 2}]
    rect metal1 [expr {$spine($net) - $side}] $low [expr {$spine($net) + $side}] $high
}
foreach port {vdd vss vrf vrz ibp ibn rep_en clamp} {
    set high [tcl::mathfunc::max {*}$reach($port)]
    set side [expr {[spine_width $port] / 2}]
    box values [expr {$spine($port) - $side}] [expr {$high - 0.3}] [expr {$spine($port) + $side}] $high
    label $port c metal1
    port make
}

# f and z on the first source drop of their clamps
foreach port {f z} {
    set y [dict get $clamp_buses $port]
    set x [tcl::mathfunc::min {*}$drops($y)]
    box values [expr {$x - 0.115}] [expr {$y + 0.16}] [expr {$x + 0.115}] [expr {$y + 0.5}]
    label $port c metal1
    port make
}

writeall force
gds write loncaf_wake
quit -noprompt
