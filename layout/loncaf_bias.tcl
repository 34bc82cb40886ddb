# loncaf_bias: reference, trim bank, masters and filters in rows of matched units

# Every matched group is a grid of single-finger units whose rows are
# point-symmetric about the grid's centre, with a dummy at each row end. As in
# loncaf_ota, units of a row abut so that their guard rings merge, gates are
# contacted on the top pads, and stripes drop in metal1 to a metal2 channel
# under the row that runs left to one metal1 spine line per net.

set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set pfet pfet_01v8
set plvt pfet_01v8_lvt

# grids: name, rows, ring rail, and per device {instance count drain source gate unit}
# with a unit of {device w l}
set grids {
    stage1 4 vdd {
        {XP1 45 stage1_mid vdd_mirror stage1_gate {pfet_01v8_lvt 1 4}}
        {XS1A 15 stage1_out vdd_mirror stage1_gate {pfet_01v8_lvt 1 4}}
        {XS1B 4 stage1_sw vdd_mirror sw1_gate {pfet_01v8_lvt 1 4}}
    }
    stage1_cascode 2 vdd {
        {XP1C 45 stage1_gate stage1_mid stage1_cas {pfet_01v8_lvt 4 0.5}}
        {XS1AC 15 stage2_cas stage1_out stage1_cas {pfet_01v8_lvt 4 0.5}}
        {XS1BC 4 stage2_cas stage1_sw stage1_cas {pfet_01v8_lvt 4 0.5}}
    }
    pmaster 4 vdd {
        {XPM 8 pmaster_mid vdd_mirror pmaster_gate {pfet_01v8_lvt 1 4}}
        {XOBCF 7 out_bcf vdd_mirror pmaster_gate {pfet_01v8_lvt 1 4}}
        {XOSOTA 13 out_sota vdd_mirror pmaster_gate {pfet_01v8_lvt 1 4}}
        {XOBREP 7 out_brep vdd_mirror rep_pgate {pfet_01v8_lvt 1 4}}
        {XONFEED 4 out_nfeed vdd_mirror pmaster_gate {pfet_01v8_lvt 1 4}}
        {XOVRF 14 out_vrf vdd_mirror pmaster_gate {pfet_01v8_lvt 1 4}}
        {XOVRZ 14 out_vrz vdd_mirror pmaster_gate {pfet_01v8_lvt 1 2}}
    }
    pmaster_cascode 2 vdd {
        {XPMC 8 pmaster_gate pmaster_mid pmaster_cas {pfet_01v8_lvt 4 0.5}}
        {XOBCFC 7 ibp_cf out_bcf pmaster_cas {pfet_01v8_lvt 4 0.5}}
        {XOSOTAC 13 isn_ota out_sota pmaster_cas {pfet_01v8_lvt 4 0.5}}
        {XOBREPC 7 ibp_rep out_brep pmaster_cas {pfet_01v8_lvt 4 0.5}}
        {XONFEEDC 4 nmaster_cas out_nfeed pmaster_cas {pfet_01v8_lvt 4 0.5}}
        {XOVRFC 14 vrf_raw out_vrf pmaster_cas {pfet_01v8_lvt 4 0.5}}
    }
    vrz_cascode 1 vdd {
        {XOVRZC 28 vrz_raw out_vrz pmaster_cas {pfet_01v8_lvt 8 0.5}}
    }
    nmaster_cascode 2 vss {
        {XNMC 4 nmaster_gate nmaster_mid nmaster_cas {nfet_01v8 4 1}}
        {XOBNCFC 7 ibn_cf out_bncf nmaster_cas {nfet_01v8 4 1}}
        {XOSPOTAC 13 isp_ota out_spota nmaster_cas {nfet_01v8 4 1}}
        {XOBNREPC 7 ibn_rep out_bnrep nmaster_cas {nfet_01v8 4 1}}
    }
    nmaster 2 vss {
        {XNM 4 nmaster_mid vss nmaster_gate {nfet_01v8 4 2}}
        {XOBNCF 7 out_bncf vss nmaster_gate {nfet_01v8 4 2}}
        {XOSPOTA 13 out_spota vss nmaster_gate {nfet_01v8 4 2}}
        {XOBNREP 7 out_bnrep vss rep_ngate {nfet_01v8 4 2}}
    }
    stage2_cascode 4 vss {
        {XN2C 49 stage2_gate stage2_mid stage2_cas {nfet_01v8 1 1}}
        {XS2AC 52 pmaster_cas stage2_out stage2_cas {nfet_01v8 1 1}}
        {XS2BC 31 pmaster_cas stage2_sw stage2_cas {nfet_01v8 1 1}}
    }
    stage2 4 vss {
        {XN2 49 stage2_mid vss stage2_gate {nfet_01v8 1 2}}
        {XS2A 52 stage2_out vss stage2_gate {nfet_01v8 1 2}}
        {XS2B 31 stage2_sw vss sw2_gate {nfet_01v8 1 2}}
    }
    reference_cascode 2 vss {
        {XREFC 20 ref_gate ref_mid ref_top {nfet_01v8 2 2}}
        {XPEDC 20 ped ped_mid ref_top {nfet_01v8 2 2}}
        {XS0AC 16 stage1_cas stage0_mid ref_top {nfet_01v8 2 2}}
        {XS0BC 2 stage1_cas stage0_sw ref_top {nfet_01v8 2 2}}
    }
    reference 4 vss {
        {XREF 20 ref_mid vss ref_gate {nfet_01v8 2 4}}
        {XPED 20 ped_mid vss ref_gate {nfet_01v8 2 4}}
        {XS0A 16 stage0_mid vss ref_gate {nfet_01v8 2 4}}
        {XS0B 2 stage0_sw vss sw0_gate {nfet_01v8 2 4}}
    }
}

# Single devices: instance, device, w, l, nf, drain, gate, source, body. Short
# channels are drawn one finger a cell, because the generator puts their gate
# pads alternately above and below.
set pmos_singles {
    {XHEADER pfet_01v8 5 0.15 1 vdd_mirror en_b vdd vdd}
    {XHEADER pfet_01v8 5 0.15 1 vdd_mirror en_b vdd vdd}
    {XHEADER pfet_01v8 5 0.15 1 vdd_mirror en_b vdd vdd}
    {XHEADER pfet_01v8 5 0.15 1 vdd_mirror en_b vdd vdd}
    {XIEP1 pfet_01v8 0.84 1 1 en_b bias_en vdd vdd}
    {XIEP2 pfet_01v8 0.84 1 1 en en_b vdd vdd}
    {XIRP1 pfet_01v8 0.84 1 1 rep_b rep_en vdd vdd}
    {XIRP2 pfet_01v8 0.84 1 1 rep rep_b vdd vdd}
    {XIT0P1 pfet_01v8 0.84 1 1 t0_b trim0 vdd vdd}
    {XIT0P2 pfet_01v8 0.84 1 1 t0 t0_b vdd vdd}
    {XIT1P1 pfet_01v8 0.84 1 1 t1_b trim1 vdd vdd}
    {XIT1P2 pfet_01v8 0.84 1 1 t1 t1_b vdd vdd}
    {XIT2P1 pfet_01v8 0.84 1 1 t2_b trim2 vdd vdd}
    {XIT2P2 pfet_01v8 0.84 1 1 t2 t2_b vdd vdd}
    {XSWREF pfet_01v8 6 0.35 1 iref en_b ref_top iref}
    {XSWREF pfet_01v8 6 0.35 1 iref en_b ref_top iref}
    {XSWREF pfet_01v8 6 0.35 1 iref en_b ref_top iref}
    {XSWREF pfet_01v8 6 0.35 1 iref en_b ref_top iref}
    {XSW0P pfet_01v8 1 0.15 1 ref_gate t0_b sw0_gate vdd}
    {XP1OFF pfet_01v8 1 0.15 1 stage1_gate en vdd vdd}
    {XSW1P pfet_01v8 1 0.15 1 stage1_gate t1_b sw1_gate vdd}
    {XSW1OFF pfet_01v8 1 0.15 1 sw1_gate t1 vdd vdd}
    {XSW2P pfet_01v8 1 0.15 1 stage2_gate t2_b sw2_gate vdd}
    {XPMOFF pfet_01v8 1 0.15 1 pmaster_gate en vdd vdd}
    {XSWREPPP pfet_01v8 1 0.5 1 pmaster_gate rep_b rep_pgate vdd}
    {XREPPOFF pfet_01v8 1 0.5 1 rep_pgate rep vdd vdd}
    {XPDBNCF pfet_01v8 1 0.15 1 ibn_cf en vdd vdd}
    {XPDSPOTA pfet_01v8 1 0.15 1 isp_ota en vdd vdd}
    {XPDBNREP pfet_01v8 1 0.15 1 ibn_rep rep vdd vdd}
    {XBPVRFP pfet_01v8_lvt 4 0.35 1 vrf_raw rep_b vrf vdd}
    {XBPVRZP pfet_01v8_lvt 8 0.35 1 vrz_raw rep_b vrz vdd}
}
set nmos_singles {
    {XIEN1 nfet_01v8 0.42 1 1 en_b bias_en vss vss}
    {XIEN2 nfet_01v8 0.42 1 1 en en_b vss vss}
    {XIRN1 nfet_01v8 0.42 1 1 rep_b rep_en vss vss}
    {XIRN2 nfet_01v8 0.42 1 1 rep rep_b vss vss}
    {XIT0N1 nfet_01v8 0.42 1 1 t0_b trim0 vss vss}
    {XIT0N2 nfet_01v8 0.42 1 1 t0 t0_b vss vss}
    {XIT1N1 nfet_01v8 0.42 1 1 t1_b trim1 vss vss}
    {XIT1N2 nfet_01v8 0.42 1 1 t1 t1_b vss vss}
    {XIT2N1 nfet_01v8 0.42 1 1 t2_b trim2 vss vss}
    {XIT2N2 nfet_01v8 0.42 1 1 t2 t2_b vss vss}
    {XREFOFF nfet_01v8 1 0.5 1 ref_top en_b vss vss}
    {XREFGOFF nfet_01v8 1 0.5 1 ref_gate en_b vss vss}
    {XSW0N nfet_01v8 1 0.15 1 ref_gate t0 sw0_gate vss}
    {XSW0OFF nfet_01v8 1 0.15 1 sw0_gate t0_b vss vss}
    {XSW1N nfet_01v8 1 0.15 1 stage1_gate t1 sw1_gate vss}
    {XN2OFF nfet_01v8 1 0.15 1 stage2_gate en_b vss vss}
    {XSW2N nfet_01v8 1 0.15 1 stage2_gate t2 sw2_gate vss}
    {XSW2OFF nfet_01v8 1 0.15 1 sw2_gate t2_b vss vss}
    {XNMOFF nfet_01v8 1 0.15 1 nmaster_gate en_b vss vss}
    {XSWREPPN nfet_01v8 1 0.5 1 pmaster_gate rep rep_pgate vss}
    {XSWREPN nfet_01v8 1 0.5 1 nmaster_gate rep rep_ngate vss}
    {XREPNOFF nfet_01v8 1 0.5 1 rep_ngate rep_b vss vss}
    {XPDVRF nfet_01v8 1 0.5 1 vrf en_b vss vss}
    {XPDVRFR nfet_01v8 1 0.5 1 vrf_raw en_b vss vss}
    {XPDVRZ nfet_01v8 1 0.5 1 vrz en_b vss vss}
    {XPDVRZR nfet_01v8 1 0.5 1 vrz_raw en_b vss vss}
    {XPDBCF nfet_01v8 1 0.15 1 ibp_cf en_b vss vss}
    {XPDSOTA nfet_01v8 1 0.15 1 isn_ota en_b vss vss}
    {XPDBREP nfet_01v8 1 0.15 1 ibp_rep rep_b vss vss}
    {XBPVRFN nfet_01v8_lvt 2 0.15 1 vrf_raw rep vrf vss}
    {XBPVRZN nfet_01v8_lvt 4 0.15 1 vrz_raw rep vrz vss}
}

# short resistors along a row: instance, l, ends
set resistor_rows {
    {{XRNM 112 nmaster_cas nmaster_gate}}
    {{XRN2 63 stage2_cas stage2_gate} {XRREF 22 ref_top ref_gate} {XRPM 15 pmaster_gate pmaster_cas} {XRP1 2 stage1_gate stage1_cas}}
}

# Filter resistors as upright series segments joined alternately at top and
# bottom, an even count so that both ends come out at the bottom, each under
# its own cap
set filters {
    {XRFVRF 50 43 vrf_raw vrf}
    {XRFVRZ 72 75 vrz_raw vrz}
}
set caps {{XCFVRF 38 vrf} {XCFVRZ 59 vrz}}

# generated cells

proc make {args} {
    set key $args
    if {![info exists ::cells($key)]} {
        if {$::drawing} { error "cell $key made after units microns" }
        lassign $args device
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}[lrange $args 1 end]]
        load $name
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        set ::cells($key) [list $name [expr {max(-$x1, $x2) * 0.005}] [expr {max(-$y1, $y2) * 0.005}]]
    }
    return $key
}

# grid unit, gate on the top pads and the ring contacted along its top
proc unit {device w l {ring viagt}} {
    set contacts [expr {$ring eq "" ? {} : [list $ring 100]}]
    return [make $device w $w l $l nf 1 guard 1 topc 1 botc 0 {*}$contacts]
}
# w is the total over the fingers, as in the schematic
proc single_cell {device w l nf} {
    return [make $device w [expr {$w / $nf}] l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
}

set drawing 0
foreach {name rows rail devices} $grids {
    foreach device $devices { unit {*}[lindex $device 5] }
}
foreach item [concat $pmos_singles $nmos_singles] {
    lassign $item name device w l nf
    single_cell $device $w $l $nf
}
foreach row $resistor_rows {
    foreach item $row { make res_high_po_0p35 l [lindex $item 1] guard 1 viagt 100 viagb 100 }
}
foreach item $filters {
    lassign $item name count length
    make res_high_po_0p35 l $length nx $count guard 1 viagl 100
}
foreach item $caps {
    lassign $item name size
    make cap_mim_m3_1 w $size l $size wmax $size lmax $size
}
foreach side {viagl viagr {}} {
    unit $nlvt 20 0.5 $side
    unit $nlvt 5 2 $side
}
unit $nfet 3.3 1 viagl
unit $nfet 3.3 1 {}

load loncaf_bias
box values 0 0 0 0
drc off
units microns
set drawing 1

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y {metal1 0.19}} {
    rect metal1 [expr {$x - $metal1}] [expr {$y - 0.19}] [expr {$x + $metal1}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc place {key x y {orientation ""}} {
    box position $x $y
    getcell [lindex $::cells($key) 0] {*}$orientation child 0 0
}

proc half {key} { return [lrange $::cells($key) 1 2] }

# spine lines, left of every row; the supplies are wide for a low drop
set rails {vdd 4.0 vss 6.0 vdd_mirror 4.0}
set ports {iref trim0 trim1 trim2 bias_en rep_en ibp_cf ibn_cf isn_ota isp_ota ibp_rep ibn_rep ped vrf vrz vdd vss}
set nets [lrange $ports 0 end-2]
foreach {name rows rail devices} $grids {
    foreach device $devices {
        foreach net [lrange $device 2 4] { if {$net ni $nets} { lappend nets $net } }
    }
}
foreach item [concat $pmos_singles $nmos_singles] {
    foreach net [lrange $item 5 8] { if {$net ni $nets} { lappend nets $net } }
}
# the supplies nearest the rows, for short supply buses
set nets [concat [lsearch -all -inline -not -regexp $nets {^(vdd|vss|vdd_mirror)$}] vrf_low vrz_low vdd vdd_mirror vss]
set x_spine 0.0
foreach net $nets {
    set width [expr {[dict exists $rails $net] ? [dict get $rails $net] : 0.3}]
    set spine($net) [expr {$x_spine + $width / 2}]
    set spine_width($net) $width
    set x_spine [expr {$x_spine + $width + 0.4}]
    set reach($net) {}
}
set x_row [expr {$x_spine + 2.0}]

# metal2 from a point left to the spine, as wide as its bus, with four vias
# onto a supply spine
proc to_spine {net x y} {
    set xs $::spine($net)
    set half [expr {[info exists ::bus_half($y)] ? $::bus_half($y) : 0.15}]
    rect metal2 $xs [expr {$y - $half}] $x [expr {$y + $half}]
    if {$half > 0.3} {
        foreach dx {-0.5 0.5} { foreach dy {-0.4 0.4} { via [expr {$xs + $dx}] [expr {$y + $dy}] } }
    } else {
        via $xs $y
    }
    lappend ::reach($net) $y
}

# Channel of metal2 buses, first net nearest the top; returns {bus y} and the
# bottom. Supply buses are 1.4 um wide, to keep their drop along a row small.
proc channel {nets top} {
    set y [expr {$top - 0.45}]
    set half 0
    set buses {}
    foreach net $nets {
        set previous $half
        set half [expr {$net in {vdd vss vdd_mirror} ? 0.7 : 0.15}]
        set y [expr {$y - $previous - $half - ($previous > 0 ? 0.5 : 0)}]
        dict set buses $net $y
        set ::bus_half($y) $half
    }
    return [list $buses [expr {$y - $half - 0.25}]]
}

# Metal1 drop from a stripe or ring side to its bus. Where stripes are closer
# than 0.9 um the via's metal1 is only as wide as the cut, to keep met1.2 to
# the neighbouring drop, and reaches further along the drop for via.5a.
proc drop {x y_from bus_y {metal1 0.19}} {
    rect metal1 [expr {$x - 0.115}] [expr {$bus_y - 0.19}] [expr {$x + 0.115}] $y_from
    via $x $bus_y $metal1
    if {![info exists ::far($bus_y)] || $x > $::far($bus_y)} { set ::far($bus_y) $x }
    lappend ::vias($bus_y) $x
}

# vias of one bus closer than their pads allow are joined in both metals
proc join_vias {y} {
    if {![info exists ::vias($y)]} { return }
    set xs [lsort -real $::vias($y)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.8} {
            rect metal1 $a [expr {$y - 0.19}] $b [expr {$y + 0.19}]
            rect metal2 $a [expr {$y - 0.19}] $b [expr {$y + 0.19}]
        }
    }
}

proc spine_all {buses} {
    dict for {net y} $buses {
        join_vias $y
        set x [expr {[info exists ::far($y)] ? $::far($y) : $::x_row}]
        to_spine $net $x $y
    }
}

# Units abutting from x_left on one centre line: each is {key role}, with a
# role of "dummy" or {drain source gate}. A run of units on one gate shares a
# strap and drops once. Returns the right end.
proc units_at {x_left yc units buses} {
    set x $x_left
    set run {}
    foreach item [concat $units {{{} end}}] {
        lassign $item key role
        if {[llength $run] && ($role eq "end" || $role eq "dummy" || [lindex $role 2] ne [lindex $run 0])} {
            lassign $run gate first last pitch
            set y_pad [expr {$yc + $::row_hh - 0.51}]
            rect metal1 [expr {$first - $pitch / 2 + 0.165}] [expr {$y_pad - 0.115}] [expr {$last + $pitch / 2 - 0.165}] [expr {$y_pad + 0.115}]
            drop $first $y_pad [dict get $buses $gate] [expr {$pitch < 0.9 ? 0.13 : 0.19}]
            set run {}
        }
        if {$role eq "end"} { break }
        lassign [half $key] hw hh
        set l [lindex $key 4]
        set pitch [expr {$l + 0.29}]
        set x [expr {$x + $hw}]
        place $key $x $yc
        if {$role eq "dummy"} {
            rect metal1 [expr {$x - $pitch / 2 - 0.115}] [expr {$yc - $hh + 0.505}] [expr {$x + $pitch / 2 + 0.115}] [expr {$yc + $hh + 0.145}]
        } else {
            lassign $role drain source gate
            set narrow [expr {$pitch < 0.9 ? 0.13 : 0.19}]
            drop [expr {$x - $pitch / 2}] [expr {$yc - $hh + 0.6}] [dict get $buses $drain] $narrow
            drop [expr {$x + $pitch / 2}] [expr {$yc - $hh + 0.6}] [dict get $buses $source] $narrow
            if {[llength $run]} { lset run 2 $x } else { set run [list $gate $x $x $pitch] }
        }
        set x [expr {$x + $hw}]
    }
    return $x
}

# one row of units centred on x_centre, its ring rail on the top side
proc unit_row {x_centre top units rail} {
    set width 0
    set nets [list $rail]
    set ::row_hh 0
    foreach item $units {
        lassign $item key role
        lassign [half $key] hw hh
        set width [expr {$width + 2 * $hw}]
        set ::row_hh [expr {max($::row_hh, $hh)}]
        if {$role ne "dummy"} {
            foreach net $role { if {$net ni $nets} { lappend nets $net } }
        }
    }
    set yc [expr {$top - $::row_hh}]
    set x_left [expr {$x_centre - $width / 2}]
    if {$x_left - 1.0 < $::x_row} { error "row of [format %.1f $width] um reaches the spines" }
    lassign [channel $nets [expr {$yc - $::row_hh - 0.3}]] buses bottom
    set x_right [units_at $x_left $yc $units $buses]
    set y_rail [expr {$yc + $::row_hh}]
    rect metal1 [expr {$x_left - 1.0}] [expr {$y_rail - 0.145}] $x_right [expr {$y_rail + 0.145}]
    via [expr {$x_left - 0.8}] $y_rail
    to_spine $rail [expr {$x_left - 0.8}] $y_rail
    spine_all $buses
    return $bottom
}

# Point-symmetric placement of whole counts on a grid: every slot pairs with
# its mirror through the centre and each pair goes to one device, spread
# evenly in scan order. A device with an odd count takes the centre slot, or
# shares the pair nearest the centre with another odd one. Returns the rows.
proc pattern {counts rows} {
    set total 0
    dict for {name count} $counts { incr total $count }
    set columns [expr {($total + $rows - 1) / $rows}]
    set slots [expr {$rows * $columns}]
    if {$slots > $total} { dict set counts spare [expr {$slots - $total}] }
    set pairs {}
    set centre ""
    for {set i 0} {$i < $slots} {incr i} {
        set mirror [expr {$slots - 1 - $i}]
        if {$i < $mirror} { lappend pairs [list $i $mirror] } elseif {$i == $mirror} { set centre $i }
    }
    set odd {}
    dict for {name count} $counts { if {$count % 2} { lappend odd $name } }
    if {"spare" in $odd} { set odd [concat [lsearch -all -inline -not $odd spare] spare] }
    set place [dict create]
    if {$centre ne ""} {
        set name [lindex $odd 0]
        set odd [lrange $odd 1 end]
        dict set place $centre $name
        dict incr counts $name -1
    }
    foreach {a b} $odd {
        lassign [lindex $pairs end] i j
        set pairs [lrange $pairs 0 end-1]
        dict set place $i $a
        dict set place $j $b
        dict incr counts $a -1
        dict incr counts $b -1
    }
    set given [dict create]
    dict for {name count} $counts { dict set given $name 0 }
    set step 0
    foreach pair $pairs {
        incr step
        set best ""
        set lead -1e9
        dict for {name count} $counts {
            if {2 * [dict get $given $name] >= $count} { continue }
            set lag [expr {$count / 2.0 / [llength $pairs] * $step - [dict get $given $name]}]
            if {$lag > $lead} { set lead $lag; set best $name }
        }
        dict incr given $best
        foreach i $pair { dict set place $i $best }
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} { lappend row [dict get $place [expr {$r * $columns + $c}]] }
        lappend result $row
    }
    return $result
}

# a matched grid, each row centred and ended by dummies
set x_centre [expr {$x_row + 62.0}]
proc grid {top rows rail devices} {
    set counts [dict create]
    foreach device $devices {
        lassign $device name count drain source gate unit
        dict set counts $name $count
        set role($name) [list [unit {*}$unit] [list $drain $source $gate]]
    }
    set dummy [list [lindex $role([lindex $devices 0 0]) 0] dummy]
    set role(spare) $dummy
    foreach names [pattern $counts $rows] {
        set units [list $dummy]
        foreach name $names { lappend units $role($name) }
        lappend units $dummy
        set top [expr {[unit_row $::x_centre $top $units $rail] - 1.0}]
        puts "grid row: [join $names { }]"
    }
    return $top
}

# A single device bottom-aligned on a channel, body on the left ring side and
# gate strapped out to the right. Returns the x after it.
proc single {item x_left bottom buses} {
    lassign $item name device w l nf drain gate source body
    set key [single_cell $device $w $l $nf]
    lassign [half $key] hw hh
    set pitch [expr {$l + 0.29}]
    set x [expr {$x_left + $hw}]
    set yc [expr {$bottom + $hh}]
    place $key $x $yc
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        drop $xs [expr {$yc - $hh + 0.6}] [dict get $buses [expr {$k % 2 ? $source : $drain}]] [expr {$pitch < 0.9 ? 0.13 : 0.19}]
    }
    set y_pad [expr {$yc + $hh - 0.51}]
    set x_out [expr {$x + $hw + 0.5}]
    rect metal1 [expr {$x - $nf * $pitch / 2.0 + 0.165}] [expr {$y_pad - 0.115}] [expr {$x_out + 0.115}] [expr {$y_pad + 0.115}]
    drop $x_out [expr {$y_pad + 0.115}] [dict get $buses $gate]
    drop [expr {$x - $hw}] [expr {$yc - $hh + 0.2}] [dict get $buses $body]
    return [expr {$x_out + 2.2}]
}

# singles in rows of at most one width
proc singles {top items width} {
    while {[llength $items]} {
        set row {}
        set x $::x_row
        set height 0
        foreach item $items {
            lassign $item name device w l nf
            lassign [half [single_cell $device $w $l $nf]] hw hh
            if {[llength $row] && $x + 2 * $hw + 2.7 > $::x_row + $width} { break }
            lappend row $item
            set x [expr {$x + 2 * $hw + 2.7}]
            set height [expr {max($height, 2 * $hh)}]
        }
        set items [lrange $items [llength $row] end]
        set nets {}
        foreach item $row {
            foreach net [lrange $item 5 8] { if {$net ni $nets} { lappend nets $net } }
        }
        set base [expr {$top - $height}]
        lassign [channel $nets [expr {$base - 0.3}]] buses bottom
        set x [expr {$::x_row + 1.0}]
        foreach item $row { set x [single $item $x $base $buses] }
        spine_all $buses
        set top [expr {$bottom - 1.5}]
    }
    return $top
}

# short resistors lying along a row, ends dropping to the channel, ring on vss
proc resistors {top items} {
    set height 0
    set nets {vss}
    foreach item $items {
        lassign $item name l a b
        lassign [half [make res_high_po_0p35 l $l guard 1 viagt 100 viagb 100]] hw hh
        set height [expr {max($height, 2 * $hw)}]
        foreach net [list $a $b] { if {$net ni $nets} { lappend nets $net } }
    }
    set yc [expr {$top - $height / 2}]
    lassign [channel $nets [expr {$top - $height - 0.3}]] buses bottom
    set x [expr {$::x_row + 1.0}]
    foreach item $items {
        lassign $item name l a b
        set key [make res_high_po_0p35 l $l guard 1 viagt 100 viagb 100]
        lassign [half $key] hw hh
        # turned, the cell is hh wide and hw high
        set x [expr {$x + $hh}]
        place $key $x $yc 90
        set end [expr {$hh - 1.65}]
        drop [expr {$x - $end}] $yc [dict get $buses $a]
        drop [expr {$x + $end}] $yc [dict get $buses $b]
        drop [expr {$x + $hh}] $yc [dict get $buses vss]
        set x [expr {$x + $hh + 2.0}]
    }
    spine_all $buses
    return [expr {$bottom - 1.5}]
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

# A source-tied lvt group in its own pocket, a dummy on its source at each end
# and the pocket's p-well ring dropped to the source from its left side
proc pocket_group {x yc device w l count drain source gate buses} {
    set dummy [list $source $source $source]
    set units [list [list [unit $device $w $l viagl] $dummy]]
    for {set i 0} {$i < $count} {incr i} { lappend units [list [unit $device $w $l {}] [list $drain $source $gate]] }
    lappend units [list [unit $device $w $l viagr] $dummy]
    lassign [half [unit $device $w $l {}]] hw hh
    set ::row_hh $hh
    set x_first [expr {$x + 2.5}]
    set x_last [units_at $x_first $yc $units $buses]
    drop $x_first [expr {$yc - $hh + 0.2}] [dict get $buses $source]
    drop $x_last [expr {$yc - $hh + 0.2}] [dict get $buses $source]
    pocket $x [expr {$yc - $hh - 2.0}] [expr {$x_last + 2.5}] [expr {$yc + $hh + 2.0}] [dict get $buses vdd]
    return [expr {$x_last + 11.0}]
}

# Filter resistor: segments joined alternately at the top and the bottom of
# their heads, both ends and the ring dropping to the channel below
proc filter {x top count length a b buses} {
    set key [make res_high_po_0p35 l $length nx $count guard 1 viagl 100]
    lassign [half $key] hw hh
    set xc [expr {$x + $hw}]
    set yc [expr {$top - $hh}]
    place $key $xc $yc
    set y_head [expr {$length / 2.0 + 0.6}]
    for {set i 0} {$i < $count - 1} {incr i} {
        set x1 [expr {$xc + ($i - ($count - 1) / 2.0) * 0.83 - 0.125}]
        set y [expr {$i % 2 ? $yc - $y_head : $yc + $y_head}]
        rect metal1 $x1 [expr {$y - 0.4}] [expr {$x1 + 1.08}] [expr {$y + 0.4}]
    }
    set y_low [expr {$yc - $y_head - 0.5}]
    drop [expr {$xc - ($count - 1) / 2.0 * 0.83}] $y_low [dict get $buses $a]
    drop [expr {$xc + ($count - 1) / 2.0 * 0.83}] $y_low [dict get $buses $b]
    drop [expr {$xc - $hw}] [expr {$yc - $hh + 0.5}] [dict get $buses vss]
    return [expr {$xc + $hw + 3.0}]
}

# contacts up the stack, each cut with its metal around it
proc via2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# MIM centred on xc under top. The top plate comes down in metal4 to a via3
# clear of the bottom plate, and both plates reach their buses in metal3, so
# the cap can lie over the filter resistor.
proc mim {xc top size net buses} {
    set key [make cap_mim_m3_1 w $size l $size wmax $size lmax $size]
    set hw [expr {$size / 2.0 + 0.93}]
    set hh [expr {$size / 2.0 + 0.2}]
    set yc [expr {$top - $hh}]
    place $key $xc $yc
    set plate_bottom [expr {$yc - $size / 2.0 + 0.195}]
    set y3 [expr {$yc - $hh - 1.8}]
    rect metal4 [expr {$xc - 1.0}] [expr {$y3 - 0.25}] [expr {$xc + 1.0}] $plate_bottom
    via3 $xc $y3
    foreach {x bus y_from} [list $xc [dict get $buses $net] $y3 [expr {$xc - $hw + 0.5}] [dict get $buses vss] [expr {$yc - $hh + 0.1}]] {
        rect metal3 [expr {$x - 0.25}] [expr {$bus - 0.25}] [expr {$x + 0.25}] $y_from
        via2 $x $bus
        if {$x > $::far($bus)} { set ::far($bus) $x }
    }
}

# rows, top down: pmos logic and switches, pmos mirrors, nmos mirrors, nmos
# logic and switches, short resistors, the reference diodes and the filters
set top 0.0
set top [singles $top $pmos_singles 115.0]
foreach {name rows rail devices} $grids {
    if {$rail eq "vss" && ![info exists nmos_top]} { set nmos_top [set top [expr {$top - 3.0}]] }
    puts "grid $name"
    set top [grid [expr {$top - 1.0}] $rows $rail $devices]
}
set top [singles [expr {$top - 1.0}] $nmos_singles 115.0]
foreach row $resistor_rows { set top [resistors $top $row] }

# vrz diodes as A | B | A, and below them the vrf pair as A | B | A with
# XTVRF between two pockets
lassign [half [unit $nlvt 20 0.5 {}]] hw hh
set top [expr {$top - 3.0}]
set yc [expr {$top - 2.0 - $hh}]
lassign [channel {vdd vss vrz_raw vrz_low} [expr {$yc - $hh - 3.2}]] buses bottom
set x [expr {$x_row + 1.0}]
set x [pocket_group $x $yc $nlvt 20 0.5 6 vrz_raw vrz_low vrz_raw $buses]
set x [pocket_group $x $yc $nlvt 20 0.5 12 vrz_low vss vrz_low $buses]
set x [pocket_group $x $yc $nlvt 20 0.5 6 vrz_raw vrz_low vrz_raw $buses]
spine_all $buses
set top [expr {$bottom - 3.0}]

lassign [half [unit $nlvt 5 2 {}]] hw hh
set yc [expr {$top - 2.0 - $hh}]
lassign [channel {vdd vss vrf_raw vrf_low} [expr {$yc - $hh - 3.2}]] buses bottom
set x [expr {$x_row + 1.0}]
set x [pocket_group $x $yc $nlvt 5 2 1 vrf_raw vrf_low vrf_raw $buses]
set dummy {vss vss vss}
set row_hh [lindex [half [unit $nfet 3.3 1 {}]] 1]
set x_end [units_at $x $yc [list [list [unit $nfet 3.3 1 viagl] $dummy] [list [unit $nfet 3.3 1 {}] {vrf_low vss vrf_raw}] [list [unit $nfet 3.3 1 {}] $dummy]] $buses]
drop $x [expr {$yc - $row_hh + 0.2}] [dict get $buses vss]
set x [pocket_group [expr {$x_end + 7.0}] $yc $nlvt 5 2 1 vrf_raw vrf_low vrf_raw $buses]
spine_all $buses
set top [expr {$bottom - 3.0}]

# filters with their caps over them, on one channel
lassign [channel {vss vrf_raw vrf vrz_raw vrz} [expr {$top - 81.0}]] buses bottom
set x [expr {$x_row + 1.0}]
foreach item $filters cap $caps {
    lassign $item name count length a b
    set x_left $x
    set x [filter $x $top $count $length $a $b $buses]
    lassign $cap name size net
    mim [expr {($x_left + $x - 3.0) / 2}] [expr {$top - 0.5}] $size $net $buses
}
spine_all $buses

# spine lines and ports
foreach net $nets {
    if {![llength $reach($net)]} { continue }
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    set half_width [expr {$spine_width($net) / 2}]
    set end [expr {$half_width > 0.3 ? 0.6 : 0.19}]
    rect metal1 [expr {$spine($net) - $half_width}] [expr {$low - $end}] [expr {$spine($net) + $half_width}] [expr {$high + $end}]
}
foreach port $ports {
    set high [tcl::mathfunc::max {*}$reach($port)]
    box values [expr {$spine($port) - 0.15}] [expr {$high - 0.15}] [expr {$spine($port) + 0.15}] [expr {$high + 0.15}]
    label $port c metal1
    port make
}

writeall force
gds write loncaf_bias
quit -noprompt
