# Micora core layout: the master VCO beside resonator 2, drawn from the kit's device generators
# Run headless from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/micora_core.tcl

# unit transconductor sizes: name type W L fingers drain gate source
# Widths are totals, as in the schematic, so a change there is copied here.
set unit_devices {
    M1a  n 20   0.5  4 fold_p inp    src_p
    M1b  n 20   0.5  4 fold_n inn    src_n
    M2   n 1.8  4    1 src_p  vtune  src_n
    M3a  n 7.8  2    1 src_p  vbn    vss
    M3b  n 7.8  2    1 src_n  vbn    vss
    M4a  n 4    0.5  1 outn   vbnc   sink_p
    M4b  n 4    0.5  1 outp   vbnc   sink_n
    M5a  n 1.37 4    1 sink_p vbs    vss
    M5b  n 1.37 4    1 sink_n vbs    vss
    M9a  n 2    1    1 sense  senp   cm_a
    M9b  n 2    1    1 cmfb   vcm    cm_a
    M9c  n 2    1    1 sense  senn   cm_b
    M9d  n 2    1    1 cmfb   vcm    cm_b
    M10a n 1.28 4    1 cm_a   vbn    vss
    M10b n 1.28 4    1 cm_b   vbn    vss
    M6a  p 6.51 4    1 fold_p vbp    vdd
    M6b  p 6.51 4    1 fold_n vbp    vdd
    M7a  p 2.1  0.5  5 fold_p cmfb   vdd
    M7b  p 2.1  0.5  5 fold_n cmfb   vdd
    M8a  p 6    0.25 1 outn   vbpc   fold_p
    M8b  p 6    0.25 1 outp   vbpc   fold_n
    M11a p 0.84 0.5  2 sense  sense  vdd
    M11b p 0.84 0.5  2 cmfb_x cmfb   vdd
    M12  p 0.96 0.25 1 cmfb   vbpc   cmfb_x
}
# phase lead capacitor: top plate, bottom plate, width, and length as a function of the units
# of its transconductor (one piece per unit, so the pieces add up to the schematic's area)
set unit_lead {src_p src_n 5.3}
proc lead_length {units} { return [expr {(5.45 * $units - 0.15) / $units}] }

# nonlinear conductance sizes, as in its schematic (nlvt: low-threshold nfet)
set conductance_devices {
    M1a     n    48   0.5  6 p       n       tail
    M1b     n    48   0.5  6 n       p       tail
    M2      n    8.5  2    1 tail    vbn     vss
    M2b     n    0.66 2    1 tail    share   vss
    Mshare  n    2    2    1 share   share   vss
    Mfollow n    4    1    1 copy    sense_d vgs
    Msense  nlvt 8    1    2 sense_d vgs     vss
    M3a     n    20   0.5  2 p       p       deg_p
    M3b     n    20   0.5  2 n       n       deg_n
    M4a     n    18   2    3 deg_p   vbn     vss
    M4b     n    18   2    3 deg_n   vbn     vss
    M5a     n    2.86 0.75 1 deg_p   p       deg_n
    M5b     n    2.86 0.75 1 deg_p   n       deg_n
    M7a     n    2    8    1 sense   p       cm_a
    M7b     n    2    8    1 ctl     vcm     cm_a
    M7c     n    2    8    1 sense   n       cm_b
    M7d     n    2    8    1 ctl     vcm     cm_b
    M8a     n    3    2    1 cm_a    vbn     vss
    M8b     n    3    2    1 cm_b    vbn     vss
    M6a     p    11   4    1 p       vbp     vdd
    M6b     p    11   4    1 n       vbp     vdd
    M10a    p    4    1    1 p       ctl     vdd
    M10b    p    4    1    1 n       ctl     vdd
    M9a     p    4    1    1 sense   sense   vdd
    M9b     p    4    1    1 ctl     sense   vdd
    Mshare_p p   1    1    1 share   copy    vdd
    Mcopy   p    4    1    1 copy    copy    vdd
    Msense_p p   1    4    1 sense_d vbp     vdd
}
# its Vgs / R resistors, high-resistance poly on the substrate: name W L ends
set conductance_resistors {
    Rvgs1 1 116 vgs r_1
    Rvgs2 1 116 r_1 vss
}
set conductance_capacitors {Cc 30 30 ctl vdd}

# node capacitor pieces and trim bits, as in the schematics (ten pieces a node, W 30)
proc resonator_piece {units parasitic} { return [expr {(30.15 * $units - 0.15 - $parasitic / 60.3 - 9 * 0.1888) / 10}] }
# allowances (fF, differential) that the node capacitors give up, as in the schematics
set resonator_parasitic 1520
set master_parasitic 1505
set master_piece [expr {(30.15 * 4.6 - 0.15 - $master_parasitic / 60.3 - 9 * 0.1888) / 10}]
set trim_lengths {2.865 5.88 11.91 23.97}
set trim_widths {1 2 4 8}
set dummy_length 10

# drawing grid
set track_pitch 1.0
set stub_pitch 1.0
set device_gap 0.5

# geometry helpers, in um
proc um {x} { return [format %.3fum [expr {round($x * 200.0) / 200.0}]] }
proc setbox {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    setbox [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    sky130::via${kind}_draw
}
proc snap_up {x grid offset} { return [expr {ceil(($x - $offset) / $grid - 1e-6) * $grid + $offset}] }

# tap strip: diffusion (psd or nsd) with its contacts, li and met1 along the long side
proc tap_strip {diffusion x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        rect $contact [expr {$x1 + 0.2}] [expr {$y1 + 0.21}] [expr {$x2 - 0.2}] [expr {$y2 - 0.21}]
        rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.13}] [expr {$x2 - 0.1}] [expr {$y2 - 0.13}]
        rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.21}] [expr {$x2 - 0.2}] [expr {$y2 - 0.21}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        rect $contact [expr {$x1 + 0.21}] [expr {$y1 + 0.2}] [expr {$x2 - 0.21}] [expr {$y2 - 0.2}]
        rect li [expr {$x1 + 0.13}] [expr {$y1 + 0.1}] [expr {$x2 - 0.13}] [expr {$y2 - 0.1}]
        rect viali [expr {$x1 + 0.21}] [expr {$y1 + 0.2}] [expr {$x2 - 0.21}] [expr {$y2 - 0.2}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# substrate guard ring on vss, 0.6 um wide, outside the box
proc guard_ring {x1 y1 x2 y2} {
    tap_strip psd [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] $y1
    tap_strip psd [expr {$x1 - 0.6}] $y2 [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    tap_strip psd [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] $x1 [expr {$y2 + 0.6}]
    tap_strip psd $x2 [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
}

# vertical met2 stub from a device terminal to its met3 track
proc stub {x y1 y2} {
    rect metal2 [expr {$x-0.14}] $y1 [expr {$x+0.14}] $y2
    via 2 $x $y2
    reach $x $y2
}

# how far each track is reached, so that a local net's track can stop there
proc reach {x y} {
    global reaches
    set key [format %.3f $y]
    if {[dict exists $reaches $key]} {
        lassign [dict get $reaches $key] low high
        dict set reaches $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reaches $key [list $x $x]
    }
}

# One MOSFET from the kit's generator, with its fingers joined.
# Gates join on met1 at the channel side, drains on met2 at the channel end of the strips, and
# sources on met2 beyond the far end of the strips. Stubs leave on the stub grid: the gate's left
# of the device, the drain's over the first drain strip, the source's right of the device.
# Returns the device's right edge.
proc mos {name type w l nf x y flip drain_y gate_y source_y grid_offset} {
    global stub_pitch
    set finger_w [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set generator [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8} $type]
    if {[polarity $type] eq "n"} {
        set ox 0.145; set oy 0.13; set pad_gap 0.16
    } else {
        set ox 0.325; set oy 0.31; set pad_gap 0.205
    }
    # gate stub at the first grid point, first drain strip a whole number of grid steps later
    set gate_x [snap_up $x $stub_pitch $grid_offset]
    set steps [expr {ceil(($pitch + 0.45) / $stub_pitch - 1e-6)}]
    set x0 [expr {$gate_x + $steps * $stub_pitch - $pitch - $ox}]
    set params [sky130::sky130_fd_pr__${generator}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $nf
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    setbox $x0 $y $x0 $y
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$params
    select cell $name
    set height [expr {[magic::i2u [box height]]}]
    if {$flip} { upsidedown }
    select clear
    set sign [expr {$flip ? -1 : 1}]
    set base [expr {$flip ? $y + $height : $y}]

    set strip_bottom [expr {$base + $sign * $oy}]
    set strip_top [expr {$base + $sign * ($oy + $finger_w)}]
    set gate_mid [expr {$base + $sign * ($oy + $finger_w + $pad_gap + 0.115)}]
    set drain_mid [expr {$strip_top - $sign * 0.13}]
    set source_mid [expr {$strip_bottom - $sign * 0.55}]
    set last_strip [expr {$x0 + $ox + $nf * $pitch}]

    # gate
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    set pad_end [expr {$x0 + $ox + ($nf - 0.5) * $pitch + $pad_half}]
    rect metal1 [expr {$gate_x - 0.18}] [expr {$gate_mid - 0.115}] $pad_end [expr {$gate_mid + 0.115}]
    via 1 $gate_x $gate_mid
    stub $gate_x $gate_mid $gate_y

    # drains, odd strips
    set drain_x [expr {$x0 + $ox + $pitch}]
    for {set i 1} {$i <= $nf} {incr i 2} {
        via 1 [expr {$x0 + $ox + $i * $pitch}] $drain_mid
    }
    if {$nf > 2} {
        rect metal2 $drain_x [expr {$drain_mid - 0.14}] [expr {$x0 + $ox + ($nf - 1 + $nf % 2) * $pitch}] [expr {$drain_mid + 0.14}]
    }
    stub $drain_x $drain_mid $drain_y

    # sources, even strips, reached past the strips' far end
    set source_x [snap_up [expr {$last_strip + 0.45}] $stub_pitch $grid_offset]
    for {set i 0} {$i <= $nf} {incr i 2} {
        set strip_x [expr {$x0 + $ox + $i * $pitch}]
        rect metal1 [expr {$strip_x - 0.115}] $strip_bottom [expr {$strip_x + 0.115}] $source_mid
        via 1 $strip_x $source_mid
    }
    rect metal2 [expr {$x0 + $ox - 0.13}] [expr {$source_mid - 0.14}] [expr {$source_x + 0.14}] [expr {$source_mid + 0.14}]
    stub $source_x $source_mid $source_y
    return [expr {$source_x + 0.14}]
}

proc polarity {type} { return [string index $type 0] }

# High-resistance poly resistor from the kit's generator, laid along the row with its lower left
# at x y. Each end's met1 drops to a via1 on the stub grid and a met2 stub to its track.
# Returns the resistor's right edge.
proc poly_resistor {name w l x y a_y b_y} {
    global stub_pitch
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set params w $w
    dict set params l $l
    dict set params wmin $w
    dict set params wmax $w
    dict set params guard 0
    setbox $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}$params
    select cell $name
    clockwise 90
    select clear
    # the generator's ends are 2.16 um long, the body l - 0.16, the width 1.41 um
    set length [expr {$l + 4.16}]
    set mid [expr {$y + 0.705}]
    foreach {end_x end_y} [list [expr {$x + 1.08}] $a_y [expr {$x + $length - 1.08}] $b_y] {
        set via_x [expr {round($end_x / $stub_pitch) * $stub_pitch}]
        rect metal1 [expr {min($end_x, $via_x) - 0.2}] [expr {$mid - 0.2}] [expr {max($end_x, $via_x) + 0.2}] [expr {$mid + 0.2}]
        via 1 $via_x $mid
        stub $via_x $mid $end_y
    }
    return [expr {$x + $length}]
}

# MIM capacitor from the kit's generator; its two met4 terminals drop onto met3 tracks
proc mim {name width length x y top_y bottom_y} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $width
    dict set params l $length
    setbox $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select clear
    set top_x [expr {$x + 0.2 + $width / 2.0}]
    set bottom_x [expr {$x + 1.6 + $width}]
    rect metal4 [expr {$top_x - 0.2}] [expr {$y + 1}] [expr {$top_x + 0.2}] $top_y
    via 3 $top_x $top_y
    reach $top_x $top_y
    rect metal4 [expr {$bottom_x - 0.2}] [expr {$y + 1}] [expr {$bottom_x + 0.2}] $bottom_y
    via 3 $bottom_x $bottom_y
    reach $bottom_x $bottom_y
}

# Row of tiles on one channel of met3 tracks: NMOS below the channel, PMOS and capacitors above.
# A tile is a dict: devices (name type W L fingers drain gate source, on row nets) and capacitors
# (name W L top bottom). Tracks of local nets stop where they are last reached; the others run
# to the row's left end for the trunks. Records the row's track heights in track_ys and
# returns {right top}.
proc device_row {prefix x y tiles tracks {local {}}} {
    global track_pitch device_gap track_ys reaches
    set reaches {}
    set nmos_height 0; set pmos_height 0
    foreach tile $tiles {
        foreach {name type w l nf d g s} [dict get $tile devices] {
            set h [expr {double($w) / $nf + ([polarity $type] eq "n" ? 0.57 : 0.81)}]
            if {[polarity $type] eq "n"} { set nmos_height [expr {max($nmos_height, $h)}] } else { set pmos_height [expr {max($pmos_height, $h)}] }
        }
        foreach {name w l top bottom} [dict get $tile capacitors] {
            set pmos_height [expr {max($pmos_height, $l + 1.5)}]
        }
    }
    set rail 0.6
    set nmos_y [expr {$y + $rail + 1.3}]
    set channel_y [expr {$nmos_y + $nmos_height + 0.8}]
    set pmos_y [expr {$channel_y + [llength $tracks] * $track_pitch + 1.6}]
    set top [expr {$pmos_y + $pmos_height + 1.3 + $rail}]
    set track_ys {}
    set index 0
    foreach net $tracks {
        dict set track_ys $net [expr {$channel_y + 0.4 + $track_pitch * $index}]
        incr index
    }

    # tiles
    set tile_x [expr {$x + 2.0}]
    set index 0
    foreach tile $tiles {
        set nmos_x $tile_x; set pmos_x $tile_x
        foreach {name type w l nf d g s} [dict get $tile devices] {
            if {[polarity $type] eq "n"} {
                set nmos_x [expr {[mos ${prefix}${index}_$name $type $w $l $nf $nmos_x $nmos_y 0 \
                    [track_y $d] [track_y $g] [track_y $s] 0.0] + $device_gap}]
            } else {
                set pmos_x [expr {[mos ${prefix}${index}_$name p $w $l $nf $pmos_x $pmos_y 1 \
                    [track_y $d] [track_y $g] [track_y $s] 0.5] + $device_gap}]
            }
        }
        foreach {name w l a b} [resistors $tile] {
            set nmos_x [expr {[poly_resistor ${prefix}${index}_$name $w $l [expr {$nmos_x + 1.0}] $nmos_y \
                [track_y $a] [track_y $b]] + 1.0 + $device_gap}]
        }
        foreach {name w l top_net bottom_net} [dict get $tile capacitors] {
            mim ${prefix}${index}_$name $w $l $pmos_x [expr {$pmos_y + 0.3}] [track_y $top_net] [track_y $bottom_net]
            set pmos_x [expr {$pmos_x + $w + 5.0}]
        }
        set tile_x [expr {max($nmos_x, $pmos_x)}]
        incr index
    }
    set right [expr {$tile_x + 0.5}]

    # tracks
    foreach net $tracks {
        if {[string match gap/* $net]} continue
        set ty [track_y $net]
        if {$net in $local} {
            lassign [dict get $reaches [format %.3f $ty]] low high
            rect metal3 [expr {$low - 0.3}] [expr {$ty - 0.2}] [expr {$high + 0.3}] [expr {$ty + 0.2}]
        } else {
            rect metal3 $x [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
        }
    }

    # substrate rail, well rails and a guard ring that closes on the substrate rail
    tap_strip psd $x $y $right [expr {$y + $rail}]
    set well_y [expr {$top - $rail}]
    rect nwell [expr {$x - 0.2}] [expr {$pmos_y - 1.1}] [expr {$right + 0.2}] [expr {$top + 0.2}]
    tap_strip nsd $x $well_y $right $top
    guard_ring [expr {$x - 0.9}] [expr {$y + 0.6}] [expr {$right + 0.9}] [expr {$top + 0.9}]

    # second well tap below the PMOS, within latch-up reach of a tall row
    set tap_y [expr {$pmos_y - 0.9}]
    tap_strip nsd $x $tap_y $right [expr {$tap_y + $rail}]
    via 1 [expr {$x + 1.5}] [expr {$tap_y + 0.3}]

    # rails to their tracks
    via 1 [expr {$x + 1.0}] [expr {$y + 0.3}]
    stub [expr {$x + 1.0}] [expr {$y + 0.3}] [track_y vss]
    via 1 [expr {$x + 1.5}] [expr {$well_y + 0.3}]
    stub [expr {$x + 1.5}] [expr {$well_y + 0.3}] [track_y vdd]
    return [list $right [expr {$top + 1.5}]]
}

proc resistors {tile} { return [expr {[dict exists $tile resistors] ? [dict get $tile resistors] : {}}] }

proc track_y {net} { global track_ys; return [dict get $track_ys $net] }

# one unit of a transconductor: map takes unit nets to row nets, prefix names its inner nets
proc unit_tile {map prefix units} {
    global unit_devices unit_lead
    set devices {}
    foreach {name type w l nf d g s} $unit_devices {
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        lappend devices $name $type [expr {double($w)}] $l $nf {*}$nets
    }
    lassign $unit_lead top bottom width
    foreach side {top bottom} {
        set $side [expr {[dict exists $map [set $side]] ? [dict get $map [set $side]] : "$prefix.[set $side]"}]
    }
    return [dict create devices $devices capacitors [list Clead $width [lead_length $units] $top $bottom]]
}

# Each master node and its resonator 2 counterpart. Every node track has an empty slot on
# each side and a vss shield beyond, in the same pattern for both, which keeps their couplings
# small and matched and keeps the master's swing off resonator 2.
set counterparts {vco_ip n2p_i vco_in n2n_i vco_qp n2p_q vco_qn n2n_q}

proc order_tracks {nets} {
    global counterparts
    set nets [lsort -unique $nets]
    set tracks {vss}
    set gap 0
    set shield 0
    foreach node $counterparts {
        if {$node ni $nets} continue
        lappend tracks gap/[incr gap] $node gap/[incr gap] vss/[incr shield]
    }
    foreach net $nets {
        if {$net ni $counterparts && $net ni {vss vdd}} { lappend tracks $net }
    }
    return [concat $tracks vdd]
}

# row nets; balance adds the counterpart of every node in the row, as a plain wire
proc row_tracks {tiles {balance 0}} {
    global counterparts
    set nets {}
    foreach tile $tiles {
        foreach {name type w l nf d g s} [dict get $tile devices] { lappend nets $d $g $s }
        foreach {name w l top bottom} [dict get $tile capacitors] { lappend nets $top $bottom }
        foreach {name w l a b} [resistors $tile] { lappend nets $a $b }
    }
    if {$balance} {
        foreach {master resonator} $counterparts {
            if {$master in $nets} { lappend nets $resonator }
            if {$resonator in $nets} { lappend nets $master }
        }
    }
    return [order_tracks $nets]
}

# a cell's devices on the nets of map; other nets are named prefix.net
proc map_tile {devices capacitors map prefix {resistors {}}} {
    set mapped {}
    foreach {name type w l nf d g s} $devices {
        set nets {}
        foreach net [list $d $g $s] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        lappend mapped $name $type [expr {double($w)}] $l $nf {*}$nets
    }
    set caps {}
    foreach {name w l top bottom} $capacitors {
        set nets {}
        foreach net [list $top $bottom] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        lappend caps $name $w $l {*}$nets
    }
    set bars {}
    foreach {name w l a b} $resistors {
        set nets {}
        foreach net [list $a $b] {
            lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix.$net"}]
        }
        lappend bars $name $w $l {*}$nets
    }
    return [dict create devices $mapped capacitors $caps resistors $bars]
}

# Row of MIM capacitors over one channel: slots are {column name L top bottom}.
# Records the row's track heights in track_ys and returns the row's top.
proc capacitor_row {prefix x y slots} {
    global track_pitch track_ys reaches
    set reaches {}
    set nets {}
    set longest 0
    foreach slot $slots {
        lassign $slot column name length top bottom
        lappend nets $top $bottom
        set longest [expr {max($longest, $length)}]
    }
    set tracks [order_tracks $nets]
    set track_ys {}
    set index 0
    foreach net $tracks {
        dict set track_ys $net [expr {$y + 0.8 + $track_pitch * $index}]
        incr index
    }
    set band_y [expr {$y + 0.8 + [llength $tracks] * $track_pitch + 1.0}]
    set right $x
    foreach slot $slots {
        lassign $slot column name length top bottom
        set cap_x [expr {$x + 1.0 + 35.0 * $column}]
        mim $prefix$name 30 $length $cap_x [expr {$band_y + ($longest - $length) / 2.0}] [track_y $top] [track_y $bottom]
        set right [expr {max($right, $cap_x + 33.0)}]
    }
    foreach net $tracks {
        if {[string match gap/* $net]} continue
        set ty [track_y $net]
        rect metal3 $x [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
    }
    global row_right
    set row_right $right
    return [expr {$band_y + $longest + 0.4}]
}

# The core. Rows of eleven units hold the integrators of the master and of resonator 2
# interdigitated about one centroid, with a dummy-load unit at the centre; two more rows hold
# the dummy loads. Every row net that leaves its row goes through a vertical met4 trunk at the left.
proc core_cell {cell} {
    global conductance_devices conductance_capacitors conductance_resistors master_piece trim_lengths trim_widths dummy_length track_ys
    load $cell
    set shared {vcm vcm vbn vbn vbs vbs vbnc vbnc vbp vbp vbpc vbpc vdd vdd vss vss}
    foreach {name inp inn outp outn vt} {
        m_q2i vco_qp vco_qn vco_in vco_ip vtune
        m_i2q vco_ip vco_in vco_qp vco_qn vtune
        m_din_i vco_ip vco_in dummy_i dummy_i vtune
        m_dout_i vcm vcm vco_ip vco_in vtune
        m_din_q vco_qp vco_qn dummy_q dummy_q vtune
        m_dout_q vcm vcm vco_qp vco_qn vtune
        r_q2i n2p_q n2n_q n2n_i n2p_i vtune_f
        r_i2q n2p_i n2n_i n2p_q n2n_q vtune_f
    } {
        set units [expr {[string match *_d* $name] ? 6 : 5}]
        set map [dict create inp $inp inn $inn outp $outp outn $outn senp $outp senn $outn vtune $vt {*}$shared]
        set tile($name) [unit_tile $map $name $units]
    }

    # unit rows: a for the master, b for resonator 2, d for a dummy-load unit
    set rows {}
    foreach {master resonator centre} {m_q2i r_q2i m_din_i  m_i2q r_i2q m_din_q} {
        set tiles {}
        foreach slot [split "abbaadbbaba" ""] {
            lappend tiles $tile([dict get [list a $master b $resonator d $centre] $slot])
        }
        lappend rows $tiles
    }
    foreach {input output} {m_din_i m_dout_i  m_din_q m_dout_q} {
        set tiles {}
        foreach slot [split "oioioioioio" ""] {
            lappend tiles $tile([dict get [list i $input o $output] $slot])
        }
        lappend rows $tiles
    }

    # amplitude control
    set tiles {}
    foreach {name p n level} {nl_i vco_ip vco_in dummy_i nl_q vco_qp vco_qn dummy_q} {
        set map [dict create {*}$shared p $p n $n vcm $level]
        lappend tiles [map_tile $conductance_devices $conductance_capacitors $map $name $conductance_resistors]
    }
    lappend rows $tiles

    # start-up kick, and the slicer dummy on Q
    set devices {Men0 p 1 0.15 1 en_b en vdd  Men1 n 0.5 0.15 1 en_b en vss  Mkick n 1 0.5 1 vco_ip en_b vss}
    set slicer {
        Msd1a n 8 1 2 sd_left  vco_qn   sd_tail
        Msd1b n 8 1 2 sd_right vco_qp   sd_tail
        Msd2  n 6 2 1 sd_tail  vbn      vss
        Msd3a p 4 1 1 sd_left  sd_left  vdd
        Msd3b p 4 1 1 sd_right sd_right vdd
    }
    lappend rows [list [dict create devices $devices capacitors {}] [dict create devices $slicer capacitors {}]]

    # draw the rows, leaving room for the trunks at the left
    set trunk_room 120.0
    set y 0.0
    set row_tracks {}
    set index 0
    foreach tiles $rows {
        lassign [device_row r${index}_ $trunk_room $y $tiles [row_tracks $tiles 1]] right top
        lappend row_tracks $track_ys
        set y [expr {$top + 3.0}]
        incr index
    }

    # Capacitor array: resonator 2 (a, b) and master (c, d) node pieces about one centroid,
    # trim bits mirrored about the centre, and a ring of dummies with both plates on vss.
    set pieces(a) {n2p_i n2n_i} ; set pieces(b) {n2p_q n2n_q}
    set pieces(c) {vco_ip vco_in} ; set pieces(d) {vco_qp vco_qn}
    set length(a) [resonator_piece 5 $::resonator_parasitic] ; set length(b) $length(a)
    set length(c) $master_piece ; set length(d) $master_piece
    set array_rows {}
    set array_vss {}
    set ring {}
    foreach column {0 1 2 3 4 5 6 7 8 9} { lappend ring [list $column D$column $dummy_length vss vss] }
    lappend array_rows [list capacitors $ring]
    # Trim rows hold each bit's switch under its capacitor, so that an open switch's node stays
    # small: its wiring shunts the open bit's capacitance to ground.
    foreach {left right} {in qn  ip qp} {
        set slots [list [list D0 [lindex $trim_lengths 3] vss vss {}]]
        foreach bit {3 2 1 0} { lappend slots [list $bit $left] }
        foreach bit {0 1 2 3} { lappend slots [list $bit $right] }
        lappend slots [list D9 [lindex $trim_lengths 3] vss vss {}]
        lappend array_rows [list trim $slots]
        if {$left eq "in"} {
            foreach pattern {acbddbca bdaccadb acbddbca bdaccadb acbddbca} {
                set slots [list [list 0 D0 $length(a) vss vss] [list 9 D9 $length(a) vss vss]]
                set column 1
                foreach group [split $pattern ""] {
                    lassign $pieces($group) top bottom
                    lappend slots [list $column C$group$column $length($group) $top $bottom]
                    incr column
                }
                lappend array_rows [list capacitors $slots]
            }
        }
    }
    lappend array_rows [list capacitors $ring]
    set array_y [expr {$y - 1.0}]
    set array_right 0
    set index 0
    foreach row $array_rows {
        lassign $row kind slots
        if {$kind eq "capacitors"} {
            set top [capacitor_row a${index}_ $trunk_room $y $slots]
            set right $::row_right
        } else {
            set tiles {}
            set local {}
            foreach slot $slots {
                if {[llength $slot] == 5} {
                    lassign $slot name size top bottom
                    lappend tiles [dict create devices {} capacitors [list $name 30 $size $top $bottom]]
                    continue
                }
                lassign $slot bit node
                set w [lindex $trim_widths $bit]
                set switch sw${bit}_$node
                lappend local $switch
                # At L 0.15 the generator puts alternate gate contacts at the far end, so a
                # two-finger switch is drawn as two single-finger halves.
                if {$w > 4} {
                    set devices [list S${bit}${node}a n [expr {$w / 2}] 0.15 1 $switch trim$bit vss \
                        S${bit}${node}b n [expr {$w / 2}] 0.15 1 $switch trim$bit vss]
                } else {
                    set devices [list S$bit$node n $w 0.15 1 $switch trim$bit vss]
                }
                lappend tiles [dict create devices $devices \
                    capacitors [list C$bit$node 30 [lindex $trim_lengths $bit] vco_$node $switch]]
            }
            lassign [device_row a${index}_ $trunk_room $y $tiles [row_tracks $tiles 1] $local] right top
        }
        lappend row_tracks $track_ys
        set array_right [expr {max($array_right, $right)}]
        if {[dict exists $track_ys vss]} { lappend array_vss [dict get $track_ys vss] }
        set y [expr {$top + 2.0}]
        incr index
    }

    # guard ring round the array, tied to each row's vss track
    set ring_x [expr {$trunk_room - 1.5}]
    guard_ring [expr {$ring_x + 0.6}] $array_y [expr {$array_right + 1.5}] [expr {$y - 1.0}]
    foreach ty $array_vss {
        via 1 [expr {$ring_x + 0.3}] $ty
        rect metal2 [expr {$ring_x + 0.3}] [expr {$ty - 0.14}] [expr {$ring_x + 1.0}] [expr {$ty + 0.14}]
        via 2 [expr {$ring_x + 1.0}] $ty
    }

    # trunks: every net in more than one row, and every port
    set ports {n2p_i n2n_i n2p_q n2n_q vco_ip vco_in vco_qp vco_qn vtune vtune_f en trim0 trim1 trim2 trim3 vcm vbn vbs vbnc vbp vbpc vdd vss}
    # trunks in the rows' track order, with empty columns beside the nodes' trunks
    set trunk_order [order_tracks $ports]
    set count [dict create]
    foreach ys $row_tracks { foreach net [dict keys $ys] { dict incr count [lindex [split $net /] 0] } }
    set trunks {}
    foreach net $trunk_order { if {$net ni $trunks} { lappend trunks $net } }
    foreach net [lsort [dict keys $count]] {
        if {[dict get $count $net] > 1 && $net ni $trunks && $net ne "gap"} { lappend trunks $net }
    }
    if {[llength $trunks] > $trunk_room - 2} { error "too many trunks" }
    set column 0
    foreach net $trunks {
        set trunk_x [expr {1.0 + $column}]
        if {[string first / $net] >= 0} { incr column; continue }
        set low {} ; set high {}
        foreach ys $row_tracks {
            dict for {name ty} $ys {
                if {[lindex [split $name /] 0] ne $net} continue
                rect metal3 [expr {$trunk_x - 0.25}] [expr {$ty - 0.2}] $trunk_room [expr {$ty + 0.2}]
                via 3 $trunk_x $ty
                if {$low eq "" || $ty < $low} { set low $ty }
                if {$high eq "" || $ty > $high} { set high $ty }
            }
        }
        set high [expr {$high + 0.6}]
        rect metal4 [expr {$trunk_x - 0.2}] [expr {$low - 0.2}] [expr {$trunk_x + 0.2}] $high
        if {$net in $ports} { port_label $net $trunk_x $high metal4 }
        incr column
    }
}

proc port_label {name x y layer} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name center $layer
    port make
}

# A failure must stop make, so it leaves Magic with a non-zero status.
if {![info exists only_procs]} {
    file mkdir build/layout
    if {[catch {core_cell micora_core; gds write build/layout/micora_core.gds} problem]} {
        puts stderr "micora_core.tcl: $problem"
        exit 1
    }
    quit -noprompt
}
