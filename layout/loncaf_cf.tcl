# loncaf_cf: unit devices in rows, drains and sources rising to the channel above, gates dropping below

# Each row item: instance, device, w, l, drain, source, gate, the net that
# its guard ring is wired to, and "pocket" for a source-tied lvt nfet. A run
# of pocket items shares one deep n-well. A dummy has every terminal on its
# ring net. Units of one device are merged by LVS.
set rows {
    A {
        {dummy pfet_01v8_lvt 12 2 vdd vdd vdd vdd}
        {XMBP pfet_01v8_lvt 12 2 ibn vdd ibn vdd}
        {XMSP pfet_01v8_lvt 12 2 shift_p vdd ibn vdd}
        {XMNS pfet_01v8_lvt 12 2 ns_d vdd ibn vdd}
        {XMBP pfet_01v8_lvt 12 2 ibn vdd ibn vdd}
        {XMSP pfet_01v8_lvt 12 2 shift_p vdd ibn vdd}
        {XMNRS pfet_01v8_lvt 12 2 bias_cn vdd ibn vdd}
        {XMNRS pfet_01v8_lvt 12 2 bias_cn vdd ibn vdd}
        {XMSP pfet_01v8_lvt 12 2 shift_p vdd ibn vdd}
        {XMBP pfet_01v8_lvt 12 2 ibn vdd ibn vdd}
        {XMNS pfet_01v8_lvt 12 2 ns_d vdd ibn vdd}
        {XMSP pfet_01v8_lvt 12 2 shift_p vdd ibn vdd}
        {XMBP pfet_01v8_lvt 12 2 ibn vdd ibn vdd}
        {dummy pfet_01v8_lvt 12 2 vdd vdd vdd vdd}
    }
    C {
        {dummy pfet_01v8 8 2 vdd vdd vdd vdd}
        {XMPI pfet_01v8 8 2 fold_p vdd gate_p vdd}
        {XMPO pfet_01v8 8 2 cas_p vdd gate_p vdd}
        {XMPO pfet_01v8 8 2 cas_p vdd gate_p vdd}
        {XMPI pfet_01v8 8 2 fold_p vdd gate_p vdd}
        {XMPI pfet_01v8 8 2 fold_p vdd gate_p vdd}
        {XMPO pfet_01v8 8 2 cas_p vdd gate_p vdd}
        {XMPO pfet_01v8 8 2 cas_p vdd gate_p vdd}
        {XMPI pfet_01v8 8 2 fold_p vdd gate_p vdd}
        {dummy pfet_01v8 8 2 vdd vdd vdd vdd}
    }
    E {
        {dummy pfet_01v8_lvt 4 1 vdd vdd vdd vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {XMPCI pfet_01v8_lvt 4 1 gate_p fold_p bias_cp vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {XMPCI pfet_01v8_lvt 4 1 gate_p fold_p bias_cp vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {XMPCO pfet_01v8_lvt 4 1 z cas_p bias_cp vdd}
        {dummy pfet_01v8_lvt 4 1 vdd vdd vdd vdd}
        {XMPR pfet_01v8_lvt 1 2 bias_cp replica_p bias_cp vdd}
        {gap 1.5}
        {XMNSC pfet_01v8 8 1 gate_n ns_d vss vdd}
        {XMNSC pfet_01v8 8 1 gate_n ns_d vss vdd}
        {XMNSC pfet_01v8 8 1 gate_n ns_d vss vdd}
        {XMNSC pfet_01v8 8 1 gate_n ns_d vss vdd}
        {gap 2.0}
        {dummy pfet_01v8_lvt 6 1 vdd vdd vdd vdd}
        {gap 2.0}
        {XM1 pfet_01v8_lvt 6 1 vss shift_p vrf shift_p}
        {gap 2.0}
        {XM4 pfet_01v8_lvt 6 1 fold_n f shift_n f}
        {XM4 pfet_01v8_lvt 6 1 fold_n f shift_n f}
        {gap 2.0}
        {XM1 pfet_01v8_lvt 6 1 vss shift_p vrf shift_p}
        {gap 2.0}
        {dummy pfet_01v8_lvt 6 1 vdd vdd vdd vdd}
    }
    B {
        {dummy nfet_01v8_lvt 4 4 vss vss vss vss}
        {XMBN nfet_01v8_lvt 4 4 ibp vss ibp vss}
        {XMSN nfet_01v8_lvt 4 4 shift_n vss ibp vss}
        {XMPS nfet_01v8_lvt 4 4 gate_p vss ibp vss}
        {XMBN nfet_01v8_lvt 4 4 ibp vss ibp vss}
        {XMSN nfet_01v8_lvt 4 4 shift_n vss ibp vss}
        {XMPRS nfet_01v8_lvt 4 4 bias_cp vss ibp vss}
        {XMPRS nfet_01v8_lvt 4 4 bias_cp vss ibp vss}
        {XMSN nfet_01v8_lvt 4 4 shift_n vss ibp vss}
        {XMBN nfet_01v8_lvt 4 4 ibp vss ibp vss}
        {XMPS nfet_01v8_lvt 4 4 gate_p vss ibp vss}
        {XMSN nfet_01v8_lvt 4 4 shift_n vss ibp vss}
        {XMBN nfet_01v8_lvt 4 4 ibp vss ibp vss}
        {dummy nfet_01v8_lvt 4 4 vss vss vss vss}
    }
    D {
        {dummy nfet_01v8 8 2 vss vss vss vss}
        {XMNI nfet_01v8 8 2 fold_n vss gate_n vss}
        {XMNO nfet_01v8 8 2 cas_n vss gate_n vss}
        {XMNO nfet_01v8 8 2 cas_n vss gate_n vss}
        {XMNI nfet_01v8 8 2 fold_n vss gate_n vss}
        {XMNI nfet_01v8 8 2 fold_n vss gate_n vss}
        {XMNO nfet_01v8 8 2 cas_n vss gate_n vss}
        {XMNO nfet_01v8 8 2 cas_n vss gate_n vss}
        {XMNI nfet_01v8 8 2 fold_n vss gate_n vss}
        {dummy nfet_01v8 8 2 vss vss vss vss}
    }
    F {
        {dummy nfet_01v8 2 1 vss vss vss vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {XMNCI nfet_01v8 2 1 gate_n fold_n bias_cn vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {XMNCI nfet_01v8 2 1 gate_n fold_n bias_cn vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {XMNCO nfet_01v8 2 1 z cas_n bias_cn vss}
        {dummy nfet_01v8 2 1 vss vss vss vss}
        {XMNR nfet_01v8 1 6 bias_cn replica_n bias_cn vss}
        {gap 1.0}
        {dummy nfet_01v8_lvt 2.5 2 shift_n shift_n shift_n shift_n pocket}
        {XM2 nfet_01v8_lvt 2.5 2 vdd shift_n vrf shift_n pocket}
        {dummy nfet_01v8_lvt 2.5 2 shift_n shift_n shift_n shift_n pocket}
        {gap 6.5}
        {dummy nfet_01v8_lvt 2.5 2 f f f f pocket}
        {XM3 nfet_01v8_lvt 2.5 2 fold_p f shift_p f pocket}
        {XM3 nfet_01v8_lvt 2.5 2 fold_p f shift_p f pocket}
        {dummy nfet_01v8_lvt 2.5 2 f f f f pocket}
        {gap 6.5}
        {dummy nfet_01v8_lvt 2.5 2 shift_n shift_n shift_n shift_n pocket}
        {XM2 nfet_01v8_lvt 2.5 2 vdd shift_n vrf shift_n pocket}
        {dummy nfet_01v8_lvt 2.5 2 shift_n shift_n shift_n shift_n pocket}
    }
    R {
        {XRP res_high_po_0p35 0.35 50 vdd replica_p "" vss}
        {XRN res_high_po_0p35 0.35 5 replica_n vss "" vss}
    }
}

# Ports first, so that their trunks form the left edge
set trunk_nets {vdd vss f z vrf ibp ibn shift_p shift_n fold_p fold_n gate_p gate_n cas_p cas_n
    bias_cp bias_cn replica_p replica_n ns_d}

# Every guard ring is contacted to metal1 on its left side, over the middle
# half only, so that the gate bars can cross it below. A resistor is turned,
# so its bottom ring side becomes the left one.
proc generator_params {item} {
    lassign $item name device w l
    if {[string match res* $device]} { return [list l $l guard 1 viagb 100] }
    return [list w $w l $l nf 1 guard 1 topc 0 viagl 50]
}

# generated cells and their half sizes to the centre of the guard ring, made
# before any use of microns
set cells [dict create]
dict for {row items} $rows {
    foreach item $items {
        lassign $item name device
        if {$name eq "gap"} { continue }
        set key [list $device {*}[generator_params $item]]
        if {[dict exists $cells $key]} { continue }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}[generator_params $item]]
        load $cell
        lassign [property FIXED_BBOX] x1 y1 x2 y2
        dict set cells $key [list $cell [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
    }
}

load loncaf_cf
box values 0 0 0 0
units microns

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# device terminal at (x, y) up or down on met1 to its net's track, remembered
# so that the track reaches it
proc connect {net x y channel} {
    set track_y [dict get $::tracks $channel $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $track_y)}] [expr {$x + 0.115}] [expr {max($y, $track_y)}]
    via $x $track_y
    dict lappend ::reach $channel,$net $x
}

# Deep n-well pocket for source-tied nfets: dnwell 2.2 um beyond the guard
# rings inside the box, an n-well ring from 1.03 um inside to 0.4 um outside
# its edge, and an n+ tap down the left side wired up to vdd.
set pocket_margin 2.6
proc pocket {x1 y1 x2 y2 channel} {
    set x1 [expr {$x1 - 2.2}]
    set y1 [expr {$y1 - 2.2}]
    set x2 [expr {$x2 + 2.2}]
    set y2 [expr {$y2 + 2.2}]
    rect dnwell $x1 $y1 $x2 $y2
    set out 0.4
    set in 1.03
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y1 + $in}]
    rect nwell [expr {$x1 - $out}] [expr {$y2 - $in}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    rect nwell [expr {$x1 - $out}] [expr {$y1 - $out}] [expr {$x1 + $in}] [expr {$y2 + $out}]
    rect nwell [expr {$x2 - $in}] [expr {$y1 - $out}] [expr {$x2 + $out}] [expr {$y2 + $out}]
    set tap_x [expr {$x1 + ($in - $out) / 2}]
    set tap_low [expr {$y1 + 0.6}]
    set tap_high [expr {$y2 - 0.6}]
    rect nsubdiff [expr {$tap_x - 0.3}] $tap_low [expr {$tap_x + 0.3}] $tap_high
    rect nsubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_low + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_high - 0.2}]
    rect locali [expr {$tap_x - 0.165}] [expr {$tap_low + 0.1}] [expr {$tap_x + 0.165}] [expr {$tap_high - 0.1}]
    rect viali [expr {$tap_x - 0.085}] [expr {$tap_low + 0.2}] [expr {$tap_x + 0.085}] [expr {$tap_high - 0.2}]
    rect metal1 [expr {$tap_x - 0.15}] [expr {$tap_low + 0.15}] [expr {$tap_x + 0.15}] [expr {$tap_high - 0.15}]
    connect vdd $tap_x [expr {($y1 + $y2) / 2}] $channel
}

# Supply widths in um. The vdd and vss trunks (metal1) and tracks (metal2) are
# sized for under 1 mV at the block's full current (doc/notes/cf-layout.md).
set trunk_width [dict create vdd 2.0 vss 2.0]
set track_width [dict create vdd 1.0 vss 1.0]
proc trunk_width {net} { return [expr {[dict exists $::trunk_width $net] ? [dict get $::trunk_width $net] : 0.3}] }
proc track_width {net} { return [expr {[dict exists $::track_width $net] ? [dict get $::track_width $net] : 0.3}] }

set pitch 0.75
set x 0.35
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$x + [trunk_width $net] / 2.0}]
    set x [expr {$x + [trunk_width $net] + 0.5}]
}
set left [expr {$x + 1.15}]
set tracks [dict create]
set reach [dict create]
set order {}
set gate_bars [dict create]
set above {}
set count 0
set y 0.0
dict for {row items} $rows {
    # channel above the row: gate tracks of the row above, then the row's own
    # source, drain and ring tracks, top down
    set nets {}
    foreach gate $above { lappend nets [list up $gate] }
    set own {}
    foreach item $items {
        lassign $item name device w l drain source gate ring pocket
        if {$name eq "gap"} { continue }
        if {$pocket ne "" && "vdd" ni $own} { lappend own vdd }
        foreach net [list $drain $source $ring] {
            if {$net ne "" && $net ni $own} { lappend own $net }
        }
    }
    foreach net $own { lappend nets [list down $net] }
    set y [expr {$y - 0.6}]
    foreach entry $nets {
        lassign $entry side net
        set extra [expr {([track_width $net] - 0.3) / 2}]
        set y [expr {$y - $extra}]
        dict set tracks $row/$side $net $y
        lappend order [list $row/$side $net $y]
        set y [expr {$y - $pitch - $extra}]
    }
    set above {}

    # items sit on one guard-ring bottom line
    set height 0
    foreach item $items {
        lassign $item name device w l drain source gate ring pocket
        if {$name eq "gap"} { continue }
        lassign [dict get $cells [list $device {*}[generator_params $item]]] cell half_x half_y
        if {[string match res* $device]} { set half_y $half_x }
        if {$pocket ne ""} { set half_y [expr {$half_y + $pocket_margin}] }
        set height [expr {max($height, 2 * $half_y)}]
    }
    set bottom [expr {$y + $pitch - 0.7 - $height}]

    set x $left
    set bar {}
    set bars {}
    for {set index 0} {$index < [llength $items]} {incr index} {
        set item [lindex $items $index]
        lassign $item name device w l drain source gate ring pocket
        if {$name eq "gap"} {
            set x [expr {$x + $device}]
            continue
        }
        lassign [dict get $cells [list $device {*}[generator_params $item]]] cell half_x half_y

        # resistors lie along the row, ends rising to the channel
        if {[string match res* $device]} {
            set centre_x [expr {$x + $half_y}]
            set centre_y [expr {$bottom + $half_x}]
            box position $centre_x $centre_y
            getcell $cell 90 child 0 0
            identify ${name}_[incr count]
            set end [expr {$half_y - 1.65}]
            connect $drain [expr {$centre_x - $end}] $centre_y $row/down
            connect $source [expr {$centre_x + $end}] $centre_y $row/down
            connect $ring [expr {$centre_x - $half_y}] $centre_y $row/down
            set x [expr {$x + 2 * $half_y + 1.0}]
            continue
        }

        # a pocket opens before the first item of its run and closes after the last
        set first_in_pocket [expr {$pocket ne "" && [lindex $items [expr {$index - 1}] 8] eq ""}]
        set last_in_pocket [expr {$pocket ne "" && [lindex $items [expr {$index + 1}] 8] eq ""}]
        if {$first_in_pocket} {
            set x [expr {$x + $pocket_margin}]
            set pocket_left $x
        }
        set margin [expr {$pocket ne "" ? $pocket_margin : 0}]
        set centre_x [expr {$x + $half_x}]
        set centre_y [expr {$bottom + $margin + $half_y}]
        box position $centre_x $centre_y
        getcell $cell child 0 0
        identify ${name}_[incr count]
        set stripe [expr {($l + 0.29) / 2}]
        set pad_low [expr {$centre_y - $half_y + 0.42}]
        set pad_high [expr {$centre_y - $half_y + 0.6}]

        connect $drain [expr {$centre_x - $stripe}] $centre_y $row/down
        connect $source [expr {$centre_x + $stripe}] $centre_y $row/down
        connect $ring [expr {$centre_x - $half_x}] $centre_y $row/down
        # ring and drain of a dummy meet on one track, so their pads merge
        if {$ring eq $drain} {
            set track_y [dict get $tracks $row/down $drain]
            foreach layer {metal1 metal2} {
                rect $layer [expr {$centre_x - $half_x - 0.22}] [expr {$track_y - 0.22}] \
                    [expr {$centre_x - $stripe + 0.22}] [expr {$track_y + 0.22}]
            }
        }
        if {$last_in_pocket} {
            pocket $pocket_left [expr {$centre_y - $half_y}] [expr {$centre_x + $half_x}] \
                [expr {$centre_y + $half_y}] $row/down
            set x [expr {$x + $pocket_margin}]
        }

        if {$name eq "dummy"} {
            # gate pad to the source stripe, and no bar runs across it
            if {[llength $bar]} { lappend bars $bar }
            set bar {}
            rect metal1 [expr {$centre_x - 0.2}] $pad_low [expr {$centre_x + $stripe + 0.115}] \
                [expr {$centre_y - $w / 2.0 + 0.8}]
        } elseif {[llength $bar] && [lindex $bar 0] eq $gate && $pocket eq ""} {
            # a run of gates on one net shares a bar and one drop
            lset bar 2 [expr {$centre_x + $l / 2.0 - 0.05}]
        } else {
            if {[llength $bar]} { lappend bars $bar }
            set bar [list $gate $centre_x [expr {$centre_x + $l / 2.0 - 0.05}] $pad_low $pad_high]
            if {$gate ni $above} { lappend above $gate }
        }
        set x [expr {$x + 2 * $half_x + 0.5}]
    }
    if {[llength $bar]} { lappend bars $bar }
    dict set gate_bars $row $bars
    set y [expr {$bottom - 0.6}]
}

# gate bars, each dropping to its track in the channel below its row
set names [dict keys $rows]
dict for {row bars} $gate_bars {
    set below [lindex $names [expr {[lsearch $names $row] + 1}]]
    foreach bar $bars {
        lassign $bar gate x1 x2 low high
        rect metal1 [expr {$x1 - 0.3}] $low $x2 $high
        connect $gate $x1 [expr {($low + $high) / 2}] $below/up
    }
}

# tracks on met2 out to the trunks on met1
set trunk_low [dict create]
set trunk_high [dict create]
foreach entry $order {
    lassign $entry channel net track_y
    if {![dict exists $reach $channel,$net]} { continue }
    set x [dict get $trunk_x $net]
    set side [expr {[trunk_width $net] / 2}]
    set half [expr {max([track_width $net] / 2, 0.22)}]
    set far [tcl::mathfunc::max {*}[dict get $reach $channel,$net]]
    rect metal2 [expr {$x - $side}] [expr {$track_y - [track_width $net] / 2}] [expr {$far + 0.15}] \
        [expr {$track_y + [track_width $net] / 2}]
    if {$side > 0.15} {
        foreach layer {metal1 metal2} {
            rect $layer [expr {$x - $side}] [expr {$track_y - $half}] [expr {$x + $side}] [expr {$track_y + $half}]
        }
        rect via1 [expr {$x - $side + 0.09}] [expr {$track_y - $half + 0.09}] [expr {$x + $side - 0.09}] \
            [expr {$track_y + $half - 0.09}]
    } else {
        via $x $track_y
    }
    set low [expr {$track_y - $half}]
    set high [expr {$track_y + $half}]
    if {![dict exists $trunk_low $net] || $low < [dict get $trunk_low $net]} { dict set trunk_low $net $low }
    if {![dict exists $trunk_high $net] || $high > [dict get $trunk_high $net]} { dict set trunk_high $net $high }
}
foreach net $trunk_nets {
    set x [dict get $trunk_x $net]
    set side [expr {[trunk_width $net] / 2}]
    rect metal1 [expr {$x - $side}] [dict get $trunk_low $net] [expr {$x + $side}] [dict get $trunk_high $net]
}

# ports at the top of their trunks
foreach port {f z vrf ibp ibn vdd vss} {
    set x [dict get $trunk_x $port]
    set side [expr {[trunk_width $port] / 2}]
    set top [dict get $trunk_high $port]
    box values [expr {$x - $side}] [expr {$top - 0.5}] [expr {$x + $side}] $top
    label $port c metal1
    port make
    puts "port $port at [format %.2f $x] [format %.2f $top]"
}

writeall force
gds write loncaf_cf
quit -noprompt
