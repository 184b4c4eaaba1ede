# JORDS leaf layouts, drawn from the PDK's device generators

set out_dir build/layout
file mkdir $out_dir
snap internal

# geometry helpers, in um
proc u {x} { return [expr {round($x * 200.0)}] }

# move the selection so that its bounding box is centred on (cx, cy) um
proc centre_selection {cx cy} {
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with its metal2 and metal3 pads, half-sizes in um
proc via2 {x y m2x m2y m3} {
    rect metal2 [expr {$x - $m2x}] [expr {$y - $m2y}] [expr {$x + $m2x}] [expr {$y + $m2y}]
    rect metal3 [expr {$x - $m3}] [expr {$y - $m3}] [expr {$x + $m3}] [expr {$y + $m3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Devices
#
# The generator centres a device on its origin when it has gate contacts at
# both ends. Its source and drain pads sit l/2 + 0.145 from the centre, and
# its gate pads w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) above and below.
proc device {name type cx cy w l} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1 full_metal 1
    select cell $name
    centre_selection $cx $cy
    select clear
    set dev($name) [list $type $cx $cy $w $l]

    # A short device's gate pad is under the metal1 minimum area, so each is
    # lengthened outwards in case no wire reaches it.
    if {$l < 0.5} {
        foreach side {GT GB} sign {1 -1} {
            lassign [pin $name $side] x y
            rect metal1 [expr {$x - 0.145}] [expr {$y - $sign * 0.115}] \
                [expr {$x + 0.145}] [expr {$y + $sign * 0.2}]
        }
    }
}

# terminal position: L and R are the diffusion pads, GT and GB the gate pads
proc pin {name side} {
    global dev
    lassign $dev($name) type cx cy w l
    set sdx [expr {$l / 2.0 + 0.145}]
    set gy [expr {$w / 2.0 + ($type eq "nfet" ? 0.275 : 0.32)}]
    switch $side {
        L  { return [list [expr {$cx - $sdx}] $cy] }
        R  { return [list [expr {$cx + $sdx}] $cy] }
        GT { return [list $cx [expr {$cy + $gy}]] }
        GB { return [list $cx [expr {$cy - $gy}]] }
    }
}

# A diffusion pad escapes sideways clear of the gate pads, then runs vertically.
proc escape_x {name side} {
    lassign [pin $name $side] x y
    return [expr {$side eq "L" ? $x - 0.37 : $x + 0.37}]
}

# half the room a device takes in its row, out to its escape via
proc half_width {l} { return [expr {$l / 2.0 + 0.675}] }

# Rows and channel
#
# Every leaf has its pfets in a row in one nwell under the VDD rail, its nfets
# in a row over the VSS rail, and a channel between the rows. In the channel
# each net that leaves its column owns one horizontal metal2 track, and every
# terminal reaches its track on a vertical metal1 line through a via.

# terminal to a horizontal level: a metal1 line, and a via when the level is a track
proc drop {name side y {via 1}} {
    lassign [pin $name $side] x0 y0
    if {$side in {L R}} {
        set x [escape_x $name $side]
        hwire metal1 $y0 $x0 $x
    } else {
        set x $x0
    }
    vwire metal1 $x $y0 $y
    if {$via} { via1 $x $y }
    return $x
}

# neighbouring diffusion pads in one row, joined at pad level
proc link {first second} {
    lassign [pin {*}$first] x1 y
    lassign [pin {*}$second] x2 y
    hwire metal1 $y $x1 $x2
}

# one net: its track, and each terminal dropped onto it
proc net {y terminals} {
    set xs {}
    foreach terminal $terminals {
        lassign $terminal name side
        lappend xs [drop $name $side $y]
    }
    set x_min [tcl::mathfunc::min {*}$xs]
    hwire metal2 $y $x_min [tcl::mathfunc::max {*}$xs]
    return $x_min
}

# substrate or well tap under a metal1 strip, 0.6 um across
proc tap {net x1 y1 x2 y2} {
    set diff [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
    rect $diff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set xc 0.2; set yc [expr {($y2 - $y1) / 2.0 - 0.085}]
        set xv 0.3; set yv $yc
    } else {
        set xc [expr {($x2 - $x1) / 2.0 - 0.085}]; set yc 0.2
        set xv $xc; set yv 0.3
    }
    rect ${diff}cont [expr {$x1 + $xc}] [expr {$y1 + $yc}] [expr {$x2 - $xc}] [expr {$y2 - $yc}]
    rect locali [expr {$x1 + $xc - 0.08}] [expr {$y1 + $yc - 0.08}] [expr {$x2 - $xc + 0.08}] [expr {$y2 - $yc + 0.08}]
    rect viali [expr {$x1 + $xv}] [expr {$y1 + $yv}] [expr {$x2 - $xv}] [expr {$y2 - $yv}]
}

proc rail {net y x1 x2} {
    tap $net $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

proc port_label {name index layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make $index
}

proc finish {cell} {
    global out_dir
    select top cell
    gds write $out_dir/$cell.gds
}

# Tail
#
# Columns, each a pfet over an nfet on one gate: the LN inverter, then the set
# gate's LNB, LP and Q inputs, then the output gate's QB and RST inputs. Source
# and drain sides are chosen so that no pfet drop and nfet rise share a column
# side on different nets. Each row is aligned on its channel edge, so the wide
# devices grow towards their rail and the channel stays as short as the
# narrowest column's. The LN inverter's drains face left, away from the QB
# drop beside the LNB gate: LNB rises while QB falls on a set, so coupling
# between them counts about twice.
proc tail {} {
    global dev
    array unset dev
    load tail -force
    snap internal

    # pfet, its width, nfet, its width
    set columns {
        MPinv 2.5  MNinv 0.42
        MPlnb 0.42 MNlnb 1.68
        MPlp  0.84 MNlp  1.26
        MPq   0.84 MNq   0.42
        MPqb  4.0  MNqb  0.42
        MPrst 4.0  MNrst 0.84
    }
    set pitch 1.7
    set y_p_edge 3.4
    set y_n_edge 0.21
    set x 0.0
    set wp_max 0
    set wn_max 0
    foreach {mp wp mn wn} $columns {
        device $mp pfet $x [expr {$y_p_edge + $wp / 2.0}] $wp 0.15
        device $mn nfet $x [expr {$y_n_edge - $wn / 2.0}] $wn 0.15
        lappend gates [list $mp $mn]
        set wp_max [expr {max($wp_max, $wp)}]
        set wn_max [expr {max($wn_max, $wn)}]
        set x [expr {$x + $pitch}]
    }
    set x_last [expr {$x - $pitch}]

    # gates, pfet to nfet in each column
    foreach pair $gates {
        lassign $pair mp mn
        lassign [pin $mp GB] xg yt
        lassign [pin $mn GT] xg yb
        vwire metal1 $xg $yt $yb
    }

    # rails
    set y_vdd [expr {$y_p_edge + $wp_max + 1.1}]
    set y_vss [expr {$y_n_edge - $wn_max - 1.09}]
    set x_left -1.2
    set x_right [expr {$x_last + 1.2}]
    rect nwell [expr {$x_left - 0.4}] [expr {$y_p_edge - 0.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.7}]
    rail VDD $y_vdd $x_left $x_right
    rail VSS $y_vss $x_left $x_right
    foreach terminal {{MPinv R} {MPq R} {MPrst R}} {
        drop {*}$terminal $y_vdd 0
    }
    foreach terminal {{MNinv R} {MNlnb R} {MNlp L} {MNq R} {MNqb L} {MNrst R}} {
        drop {*}$terminal $y_vss 0
    }

    # The stack nodes join neighbouring pfets directly, level with the
    # narrower pad, which lies inside the wider one because the row is
    # aligned on its lower edge.
    foreach {first second} {{MPlnb R} {MPlp L} {MPlp R} {MPq L} {MPqb R} {MPrst L}} {
        lassign [pin {*}$first] x1 y1
        lassign [pin {*}$second] x2 y2
        hwire metal1 [expr {min($y1, $y2)}] $x1 $x2
    }

    # channel tracks, top down
    set tracks {
        Q   {{MPq GB} {MPqb L} {MNqb R} {MNrst L}}
        LNB {{MPinv L} {MNinv L} {MPlnb GB}}
        QB  {{MPlnb L} {MNlnb L} {MNlp R} {MNq L} {MPqb GB}}
    }
    set y 2.4
    foreach {name terminals} $tracks {
        set track($name) [list $y [net $y $terminals]]
        set y [expr {$y - 0.6}]
    }

    # ports, in the schematic's order: the inputs on their gate lines
    set x_port [expr {$x_left + 0.15}]
    port_label VDD 1 metal1 $x_port $y_vdd
    port_label VSS 2 metal1 $x_port $y_vss
    port_label LN 3 metal1 [lindex [pin MPinv GB] 0] 1.5
    port_label LP 4 metal1 [lindex [pin MPlp GB] 0] 1.5
    port_label RST 5 metal1 [lindex [pin MPrst GB] 0] 1.5
    lassign $track(Q) y x_min
    hwire metal2 $y [expr {$x_min - 0.6}] $x_min
    port_label Q 6 metal2 [expr {$x_min - 0.5}] $y
    finish tail
}

# Keeper
#
# Left, three columns on the PD and PDB gates: the PDB inverter, MPkeep over
# MNhold, MPhold over MNkeep. Their drains on LN and LP face each other, so each
# line is one short link. Then the start-up: MPstart over MNcap on the SU gate
# line, and MNleak with its gate on VSS. Right, the reference's mirror units:
# seventeen nfets in one row, where the eight K units, the three diode units
# and the six IBN units each have their centroid on MNdiode2, and above them
# the pfets as output, diode, mirror, output, then MPsense, shifted along the
# row so that no pfet drop shares a column with an nfet rise. MNk4 is the row's
# one lvt unit, and it and the diode and IBN units are narrower than the rest.
# They share the K units' length and so their pitch. The resistor lies under
# the VSS rail as the generator's array of strips, turned on its side and
# joined in series at alternate ends, with a dummy strip tied to VSS at each
# end.

# an lvt unit placed as the device procedure places its svt units
proc keeper_lvt_unit {name cx cy w l} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 1 full_metal 1
    select cell $name
    centre_selection $cx $cy
    select clear
    set dev($name) [list nfet $cx $cy $w $l]
}

proc keeper {} {
    global dev
    array unset dev
    load keeper -force
    snap internal

    # reference units in row order, their sizes, and the resistor
    set nfet_units {
        MNk1 MNout1 MNk2 MNout2 MNk3 MNout3 MNdiode1 MNk4 MNdiode2
        MNk5 MNdiode3 MNout4 MNk6 MNout5 MNk7 MNout6 MNk8
    }
    set pfet_units {MPout1 MPdiode MPmir MPout2 MPsense}
    lassign {3 6 2 8} w_nunit l_nunit w_punit l_punit
    # With the pfets from the sixth unit on, a PBIAS gate via fell 0.03 um
    # from a K unit's drain via, which breaks the via spacing rule.
    set pfet_first 4
    set lvt_units {MNk4}
    set unit_width {MNk4 1.2}
    foreach name {MNdiode1 MNdiode2 MNdiode3 MNout1 MNout2 MNout3 MNout4 MNout5 MNout6} {
        lappend unit_width $name 0.6
    }
    set resistor_strips 16
    set resistor_length 124.2

    set y_p 6.6
    set y_n 0.0
    set y_vdd 8.8
    set y_vss -3.5

    # logic columns: pfet, its w and l, nfet, its w and l
    set columns {
        MPinv  0.84 0.15 MNinv  0.42 0.15
        MPkeep 0.42 1    MNhold 0.42 0.15
        MPhold 0.42 0.15 MNkeep 0.42 1
    }
    set x 0.0
    set half_last {}
    foreach {mp wp lp mn wn ln} $columns {
        set half [half_width [expr {max($lp, $ln)}]]
        if {$half_last ne {}} { set x [expr {$x + $half_last + $half + 0.3}] }
        device $mp pfet $x $y_p $wp $lp
        device $mn nfet $x $y_n $wn $ln
        lassign [pin $mp GB] xg yt
        lassign [pin $mn GT] xg yb
        vwire metal1 $xg $yt $yb
        set half_last $half
    }
    link {MPkeep R} {MPhold L}
    link {MNhold R} {MNkeep L}

    # start-up: MPstart and MNcap share the SU gate line
    set half [half_width 2]
    set x [expr {$x + $half_last + $half + 0.3}]
    device MPstart pfet $x $y_p 0.42 0.5
    device MNcap nfet $x -0.5 2 2
    vwire metal1 $x [lindex [pin MPstart GB] 1] [lindex [pin MNcap GT] 1]
    set x [expr {$x + $half + [half_width 0.15] + 0.3}]
    device MNleak nfet $x $y_n 1 0.15
    set half_last [half_width 0.15]

    # mirror units, their top gate pads level with the logic nfets'
    set pitch_n [expr {2 * [half_width $l_nunit] + 0.3}]
    set pitch_p [expr {2 * [half_width $l_punit] + 0.3}]
    set x_mirror [expr {$x + $half_last + [half_width $l_nunit] + 0.4}]
    set k 0
    foreach name $nfet_units {
        set w $w_nunit
        if {[dict exists $unit_width $name]} { set w [dict get $unit_width $name] }
        set x_unit [expr {$x_mirror + $k * $pitch_n}]
        set y_unit [expr {0.5 - $w / 2.0}]
        if {$name in $lvt_units} {
            keeper_lvt_unit $name $x_unit $y_unit $w $l_nunit
        } else {
            device $name nfet $x_unit $y_unit $w $l_nunit
        }
        incr k
    }

    # The pfet row's offset keeps its drops as far as it can from every nfet
    # rise, since the rows' verticals share the channel.
    set reach_n [expr {$l_nunit / 2.0 + 0.515}]
    set reach_p [expr {$l_punit / 2.0 + 0.515}]
    set x_pfets [expr {$x_mirror + $pfet_first * $pitch_n}]
    set best -1
    for {set step 0} {$step * 0.05 < $pitch_p} {incr step} {
        set offset [expr {$step * 0.05}]
        set gap 1e9
        for {set i 0} {$i < [llength $nfet_units]} {incr i} {
            for {set j 0} {$j < [llength $pfet_units]} {incr j} {
                set xn [expr {$x_mirror + $i * $pitch_n}]
                set xp [expr {$x_pfets + $offset + $j * $pitch_p}]
                foreach dn [list -$reach_n 0 $reach_n] {
                    foreach dp [list -$reach_p 0 $reach_p] {
                        set gap [expr {min($gap, abs($xn + $dn - $xp - $dp))}]
                    }
                }
            }
        }
        if {$gap > $best} { set best $gap; set x_offset $offset }
    }
    set k 0
    foreach name $pfet_units {
        device $name pfet [expr {$x_pfets + $x_offset + $k * $pitch_p}] $y_p $w_punit $l_punit
        incr k
    }
    set x_mirror_end [escape_x [lindex $nfet_units end] R]

    # wells, rails and taps
    set x_left [expr {-[half_width 0.15] - 0.5}]
    set x_right [expr {$x_mirror_end + 1.2}]
    rect nwell [expr {$x_left - 0.4}] [expr {$y_p - 1.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.7}]
    rail VDD $y_vdd $x_left $x_right
    rail VSS $y_vss $x_left $x_right
    foreach terminal {{MPinv L} {MPkeep L} {MPhold R} {MPstart L}
            {MPout1 L} {MPdiode L} {MPmir L} {MPout2 R} {MPsense R}} {
        drop {*}$terminal $y_vdd 0
    }
    foreach terminal {{MNinv L} {MNhold L} {MNkeep R} {MNcap L} {MNcap R} {MNleak L} {MNleak GB}
            {MNout1 L} {MNout2 L} {MNout3 L} {MNdiode1 L} {MNdiode2 R} {MNdiode3 R}
            {MNout4 R} {MNout5 R} {MNout6 R}} {
        drop {*}$terminal $y_vss 0
    }

    # channel tracks, top down; RS is last so that it can leave downwards
    set rs_terminals {}
    foreach name {MNk1 MNk2 MNk3 MNk4 MNk5 MNk6 MNk7 MNk8} {
        lappend rs_terminals [list $name L]
        lappend pbias_drains [list $name R]
    }
    set nbias_gates {}
    foreach name $nfet_units { lappend nbias_gates [list $name GT] }
    set pbias_gates {}
    foreach name $pfet_units { lappend pbias_gates [list $name GB] }
    set tracks [list \
        IBP   {{MPout1 R} {MPout2 L}} \
        PBIAS [concat $pbias_gates {{MPdiode R}} $pbias_drains] \
        PDB   {{MPinv R} {MNinv R} {MPhold GB}} \
        PD    {{MPinv GB} {MPkeep GB}} \
        SU    {{MPstart GB} {MPsense L} {MNleak R}} \
        NBIAS [concat $nbias_gates {{MNdiode1 R} {MNdiode2 L} {MNdiode3 L} {MPmir R} {MPstart R}}] \
        IBN   {{MNout1 R} {MNout2 R} {MNout3 R} {MNout4 L} {MNout5 L} {MNout6 L}} \
        RS    $rs_terminals]
    set y 4.7
    foreach {name terminals} $tracks {
        set track($name) [list $y [net $y $terminals]]
        set y [expr {$y - 0.5}]
    }

    # resistor: the generator's strips, turned so that they run along x, with
    # a dummy above and below the strips in use
    set x_res_left [escape_x MNk1 L]
    set res_half [expr {$resistor_length / 2.0 + 1.0}]
    set x_res_centre [expr {$x_res_left + $res_half}]
    set strip_pitch 0.83
    set y_dummy_top [expr {$y_vss - 2.0}]
    set y_res_top [expr {$y_dummy_top - $strip_pitch}]
    set y_res_centre [expr {$y_res_top - ($resistor_strips - 1) * $strip_pitch / 2.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rarray w 0.35 l $resistor_length \
        nx [expr {$resistor_strips + 2}] m 1 guard 0 full_metal 1
    select cell Rarray
    rotate 90
    centre_selection $x_res_centre $y_res_centre
    select clear

    # strips in series: right ends join 0-1, 2-3 and so on, left ends 1-2, 3-4
    set x_res_right [expr {$x_res_centre + $res_half}]
    for {set k 0} {$k < $resistor_strips - 1} {incr k} {
        set y_upper [expr {$y_res_top - $k * $strip_pitch}]
        set y_lower [expr {$y_upper - $strip_pitch}]
        set x_join [expr {$k % 2 ? $x_res_left : $x_res_right}]
        vwire metal1 $x_join $y_upper $y_lower
    }

    # RS leaves its track straight down to the top strip; the bottom strip's
    # free end climbs to the VSS rail left of the strip ends
    lassign $track(RS) y_rs
    vwire metal2 $x_res_left $y_rs $y_res_top
    via1 $x_res_left $y_res_top
    set y_res_bottom [expr {$y_res_top - ($resistor_strips - 1) * $strip_pitch}]
    set x_tie [expr {$x_res_left - 1.7}]
    hwire metal1 $y_res_bottom $x_tie $x_res_left
    vwire metal1 $x_tie $y_res_bottom $y_vss

    # Dummies: the top one rises to the rail at both ends, and the bottom one
    # joins its ends on metal2 along the strip, because the series joins hold
    # the right-hand column above it.
    foreach x [list $x_res_left $x_res_right] {
        vwire metal1 $x $y_dummy_top $y_vss
    }
    set y_dummy_bottom [expr {$y_res_bottom - $strip_pitch}]
    hwire metal1 $y_dummy_bottom $x_tie $x_res_left
    vwire metal1 $x_tie $y_dummy_bottom $y_res_bottom
    foreach x [list $x_res_left $x_res_right] { via1 $x $y_dummy_bottom }
    hwire metal2 $y_dummy_bottom $x_res_left $x_res_right

    # ports, in the schematic's order
    set x_port [expr {$x_left + 0.15}]
    port_label VDD 1 metal1 $x_port $y_vdd
    port_label VSS 2 metal1 $x_port $y_vss
    set index 3
    foreach name {PD PDB} {
        lassign $track($name) y x_min
        hwire metal2 $y [expr {$x_min - 0.6}] $x_min
        port_label $name $index metal2 [expr {$x_min - 0.5}] $y
        incr index
    }
    port_label LN 5 metal1 [expr {([lindex [pin MPkeep R] 0] + [lindex [pin MPhold L] 0]) / 2.0}] $y_p
    port_label LP 6 metal1 [expr {([lindex [pin MNhold R] 0] + [lindex [pin MNkeep L] 0]) / 2.0}] $y_n
    lassign $track(IBN) y x_min
    port_label IBN 7 metal2 [expr {$x_min + 0.5}] $y
    lassign $track(IBP) y x_min
    port_label IBP 8 metal2 [expr {$x_min + 0.5}] $y
    finish keeper
}

# head_n
#
# The nfet row holds the shunt Mh1 and the clamp Mpd on the left, then the
# sense and replica units interdigitated as Mr1 Ms1 Ms2 Mr2 Mr3 Ms3 Ms4 Mr4,
# whose two centroids coincide, and the comparator sink Mk as a ninth unit,
# with a poly stub at each end at the unit pitch. The feeds and the bias
# diode sit above as Mf1 Mf2 Mb Mf3 Mf4, centred on Mb.
#
# The comparator sums a few hundred nanoamperes on X, XC and Y, so every
# femtofarad there costs tens of picoseconds. Its devices stand together
# right of Mk: Mq above Mk and the stub, Ml over Mc, then the two inverter
# columns and the line driver. X and Y are short metal1, the sense drains
# meet in pairs on one metal2 strap, G runs under the row, IBN over the VDD
# rail and R on metal3, so the channel holds little beside XC. Rb lies under
# the VSS rail and Cr under Rb, clear of every comparator node, and Cc
# stands over the shunt.
proc head_n_via2 {x y} { via2 $x $y 0.185 0.16 0.25 }

proc head_n_via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# MIM capacitor from the generator, its bottom plate's metal3 centred on (cx, cy)
proc head_n_mim {name cx cy side} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny 1
    select cell $name
    centre_selection $cx $cy
    select clear
}

# A head device with its gate contact on one end only, the end its gate is
# wired from (GB or GT), so no unused gate pad sits beside X, XC or G. The
# generator then no longer centres the device: its bounding box reaches
# 0.44 um (nfet) or 0.5 um (pfet) past the diffusion on the contact end and
# 0.13 or 0.31 um on the other.
proc gate_end_device {name model cx cy w l gate} {
    global dev
    set type [string range $model 0 3]
    set bottom [expr {$gate eq "GB"}]
    set shift [expr {($type eq "nfet" ? (0.44 - 0.13) : (0.5 - 0.31)) / 2.0 * ($bottom ? 1 : -1)}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 m 1 \
        guard 0 topc [expr {!$bottom}] botc $bottom full_metal 1
    select cell $name
    centre_selection $cx [expr {$cy - $shift}]
    select clear
    set dev($name) [list $type $cx $cy $w $l]

    # a short device's gate pad is under the metal1 minimum area
    if {$l < 0.5} {
        set sign [expr {$bottom ? -1 : 1}]
        lassign [pin $name $gate] x y
        rect metal1 [expr {$x - 0.145}] [expr {$y - $sign * 0.115}] \
            [expr {$x + 0.145}] [expr {$y + $sign * 0.2}]
    }
}

proc head_n {} {
    global dev
    array unset dev
    load head_n -force
    snap internal

    set units {Mr1 Ms1 Ms2 Mr2 Mr3 Ms3 Ms4 Mr4 Mk}
    array set side {
        Mr1 {VSS R}  Ms1 {VSS XC}  Ms2 {XC VSS}  Mr2 {R VSS}  Mr3 {VSS R}
        Ms3 {VSS XC}  Ms4 {XC VSS}  Mr4 {R VSS}  Mk {VSS Y}
    }
    set feeds {Mf1 2.2 Mf2 2.2 Mb 4 Mf3 2.2 Mf4 2.2}
    set feed_slot 2.5
    lassign {2 0.5} w_unit l_unit
    set x_centroid 15.0
    set x_diode 14.0
    set y_p 2.6
    set y_vss -3.09
    set y_vdd [expr {$y_p + 1.94}]
    set y_g -2.275
    set y_xc 0.9
    set y_r 1.75
    set x_left -2.8

    # shunt and clamp, drains joined on PW
    device Mpd nfet 0.0 -0.5 1 0.15
    device Mh1 nfet 2.225 -0.5 1 1.0
    link {Mpd R} {Mh1 L}
    set x_pw [expr {([lindex [pin Mpd R] 0] + [lindex [pin Mh1 L] 0]) / 2.0}]

    # Matched row at the unit pitch, a stub at each end. The sense units
    # take their gate from below, the replicas and Mk from above.
    set pitch [expr {2 * [half_width $l_unit] + 0.3}]
    set k 1
    foreach name $units {
        gate_end_device $name nfet_01v8 [expr {$x_centroid + ($k - 4.5) * $pitch}] [expr {-$w_unit / 2.0}] \
            $w_unit $l_unit [expr {[string index $name 1] eq "s" ? "GB" : "GT"}]
        incr k
    }
    foreach k {0 10} {
        set x [expr {$x_centroid + ($k - 4.5) * $pitch}]
        rect poly [expr {$x - $l_unit / 2.0}] [expr {-$w_unit - 0.13}] [expr {$x + $l_unit / 2.0}] 0.13
    }
    set x_k [lindex $dev(Mk) 1]

    # feeds and bias diode, centred on Mb
    set width 0
    foreach {name l} $feeds { set width [expr {$width + 2 * [half_width [expr {max($l, $feed_slot)}]] + 0.3}] }
    set x [expr {$x_diode - ($width - 0.3) / 2.0}]
    foreach {name l} $feeds {
        set half [half_width [expr {max($l, $feed_slot)}]]
        set x [expr {$x + $half}]
        gate_end_device $name pfet_01v8 $x [expr {$y_p + 0.21}] 0.42 $l GT
        set x [expr {$x + $half + 0.3}]
    }

    # Comparator: Mq's drain stands over Mk's and Mc's drain rises straight
    # into Ml's. The inverter columns follow. These pfets stand lower than
    # the feeds, in a well of their own, which shortens X, Y and the gate
    # columns.
    set x_q [expr {$x_k + 1.555}]
    set x_l [expr {$x_q + 1.2}]
    set x_c [expr {$x_l + 0.195}]
    set y_low 1.6
    gate_end_device Mq pfet_01v8 $x_q [expr {$y_low + 0.42}] 0.84 0.15 GB
    gate_end_device Ml pfet_01v8 $x_l [expr {$y_low + 0.275}] 0.55 0.5 GT
    device Mc nfet $x_c -0.21 0.42 0.15
    set x [expr {$x_c + 1.6}]
    foreach {mp wp mn wn} {Mi2p 0.42 Mi2n 0.84 Mi3p 0.84 Mi3n 0.42} {
        device $mp pfet $x [expr {$y_low + $wp / 2.0}] $wp 0.15
        device $mn nfet $x [expr {-$wn / 2.0}] $wn 0.15
        lassign [pin $mp GB] xg yt
        lassign [pin $mn GT] xg yb
        vwire metal1 $xg $yt $yb
        set x [expr {$x + 1.8}]
    }
    device Md nfet $x -0.42 0.84 0.15
    set x_right [expr {$x + 1.2}]

    # wells, rails and taps
    rect nwell [expr {$x_left - 0.4}] [expr {$y_p - 0.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.7}]
    rect nwell [expr {$x_k + 0.95}] [expr {$y_low - 0.6}] [expr {$x_right + 0.4}] $y_p
    rail VDD $y_vdd $x_left $x_right
    rail VSS $y_vss $x_left $x_right
    foreach terminal {{Mf1 L} {Mf2 L} {Mb L} {Mf3 L} {Mf4 L} {Ml R} {Mi2p R} {Mi3p L}} {
        drop {*}$terminal $y_vdd 0
    }
    lassign [pin Mq R] x y
    vwire metal1 $x [expr {$y + 0.3}] $y_vdd
    set vss_terminals {{Mpd L} {Mh1 R} {Mi2n R} {Mi3n L} {Md L}}
    foreach name $units {
        lappend vss_terminals [list $name [expr {[lindex $side($name) 0] eq "VSS" ? "L" : "R"}]]
    }
    foreach terminal $vss_terminals {
        drop {*}$terminal $y_vss 0
    }
    lassign [pin Mh1 GT] xg yg
    vwire metal1 $xg $yg $y_vdd

    # Each replica's drain joins its gate pad, which rises to R.
    set r_terminals {{Mk GT} {Mf1 R} {Mf2 R} {Mf3 R} {Mf4 R}}
    foreach name {Mr1 Mr2 Mr3 Mr4} {
        lassign [pin $name GT] xg yg
        set x_pad [expr {[lindex $side($name) 0] eq "R" ? $xg - 0.51 : $xg + 0.51}]
        rect metal1 $xg -0.1 $x_pad [expr {$yg + 0.115}]
        lappend r_terminals [list $name GT]
    }
    lassign $dev(Mb) type xb
    rect metal1 [expr {$xb + 1.8}] [expr {$y_p + 0.3}] [expr {$xb + 2.26}] [expr {$y_p + 0.42 + 0.435}]
    set x_r {}
    foreach terminal $r_terminals {
        set x [drop {*}$terminal $y_r]
        head_n_via2 $x $y_r
        lappend x_r $x
    }
    set x_r [tcl::mathfunc::min {*}$x_r]

    # sense drains in facing pairs, one strap on to Mc
    set xs {}
    foreach {first second} {Ms1 Ms2 Ms3 Ms4} {
        set x1 [lindex [pin $first R] 0]
        set x2 [lindex [pin $second L] 0]
        hwire metal1 -0.115 $x1 $x2
        set x_mid [expr {($x1 + $x2) / 2.0}]
        vwire metal1 $x_mid -0.115 $y_xc
        via1 $x_mid $y_xc
        lappend xs $x_mid
    }
    set x_xc_end [drop Mc R $y_xc]
    hwire metal2 $y_xc [lindex $xs 0] $x_xc_end

    # G under the row, from the sense gates' lower pads
    set x_g [net $y_g {{Ms1 GB} {Ms2 GB} {Ms3 GB} {Ms4 GB}}]

    # Y: Mk's drain rises to Mq's and runs under the stub to Mi2's gate.
    lassign [pin Mk R] x_pad
    lassign [pin Mi2n GB] x_gate
    set x_y [escape_x Mk R]
    lassign [pin Mq L] x_q_pad y_q_pad
    hwire metal1 -1.3 $x_pad $x_gate
    vwire metal1 $x_y -1.3 $y_q_pad
    hwire metal1 $y_q_pad $x_y $x_q_pad

    # X: Mc's drain into Ml's, and across to Mq's gate
    set x_x [drop Mc L [lindex [pin Ml L] 1] 0]
    hwire metal1 [expr {$y_low - 0.32}] [lindex [pin Mq GB] 0] $x_x

    # Mc's gate reaches Ml's source drop on metal3, clear of X
    lassign [pin Mc GT] x y
    set y [expr {$y + 0.12}]
    set x_drop [escape_x Ml R]
    set y_tie [expr {[lindex [pin Ml R] 1] + 0.8}]
    via1 $x $y
    head_n_via2 $x $y
    vwire metal3 $x $y $y_tie 0.5
    hwire metal3 $y_tie $x $x_drop 0.5
    head_n_via2 $x_drop $y_tie
    via1 $x_drop $y_tie

    # inverters and line driver
    lassign [pin Mi2p L] x y
    set x_yb [drop Mi2n L $y 0]
    hwire metal1 $y $x_yb $x 0.32
    via1 $x_yb $y
    lassign [pin Mi3p GB] x_gate y_gate
    hwire metal2 $y $x_yb $x_gate
    vwire metal2 $x_gate $y $y_gate
    via1 $x_gate $y_gate
    lassign [pin Mi3p R] x y
    set x_yd [drop Mi3n R $y 0]
    hwire metal1 $y $x_yd $x
    lassign [pin Md GT] x y
    hwire metal1 $y $x_yd $x

    # IBN over the VDD rail
    set xs {}
    foreach name {Mf1 Mf2 Mb Mf3 Mf4 Ml} {
        lassign [pin $name GT] x y
        via1 $x $y
        vwire metal2 $x $y $y_vdd
        lappend xs $x
    }
    hwire metal2 $y_vdd [lindex $xs 0] [lindex $xs end]

    # Cc over the shunt: PW on its bottom plate's edge strip, G from its
    # top plate down to the G line below it. Other metal3 must stay 1.2 um
    # from a bottom plate and 1.34 um from the MIM layer.
    set cc_side 9
    set x_cc [expr {$x_pw - $cc_side / 2.0 - 0.67}]
    set y_cc 4.0
    head_n_mim Cc $x_cc $y_cc $cc_side
    via1 $x_pw -0.5
    vwire metal2 $x_pw -0.5 0.3
    head_n_via2 $x_pw 0.3
    set x_tab [expr {$x_cc + 3.0}]
    hwire metal2 $y_g $x_tab $x_g
    head_n_via2 $x_tab $y_g
    head_n_via3 $x_tab $y_g
    rect metal4 [expr {$x_tab - 0.25}] $y_g [expr {$x_tab + 0.25}] [expr {$y_cc - $cc_side / 2.0 + 0.5}]

    # Rb under the VSS rail, turned along x, between two plain poly strips.
    # The kit's rules take the resistor's implant as at least 1.27 um wide and
    # keep other poly 0.2 um beyond it, hence the strips' 1.1 um pitch.
    set rb_length 20
    set y_rb [expr {$y_vss - 1.8}]
    set x_rb [expr {$x_k - $rb_length / 2.0 - 1.0}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rb w 0.35 l $rb_length nx 1 m 1 \
        guard 0 full_metal 1
    select cell Rb
    rotate 90
    centre_selection $x_rb $y_rb
    select clear
    set rb_half [expr {$rb_length / 2.0 + 2.08}]
    foreach dy {1.1 -1.1} {
        set y [expr {$y_rb + $dy}]
        rect poly [expr {$x_rb - $rb_half}] [expr {$y - 0.175}] [expr {$x_rb + $rb_half}] [expr {$y + 0.175}]
    }

    # Rb's ends: G down from the G line on the left, R under Mk's gate
    # through a metal4 strap from the R track, which goes on down to Cr's
    # top plate
    set x_end_g [expr {$x_rb - $rb_length / 2.0 - 1.0}]
    set x_end_r [expr {$x_rb + $rb_length / 2.0 + 1.0}]
    vwire metal2 $x_end_g $y_g $y_rb
    via1 $x_end_g $y_rb
    hwire metal3 $y_r $x_end_r $x_r 0.3
    head_n_via3 $x_end_r $y_r
    via1 $x_end_r $y_rb
    head_n_via2 $x_end_r $y_rb
    head_n_via3 $x_end_r $y_rb

    # Cr under Rb, VSS from its edge strip up to the rail
    set cr_side 29
    set y_cr [expr {$y_rb - 1.45 - $cr_side / 2.0 - 0.2}]
    head_n_mim Cr $x_centroid $y_cr $cr_side
    rect metal4 [expr {$x_end_r - 0.3}] [expr {$y_cr + $cr_side / 2.0 - 1.0}] [expr {$x_end_r + 0.3}] $y_r
    set x_strip [expr {$x_centroid + $cr_side / 2.0 + 0.67}]
    set y_top [expr {$y_cr + $cr_side / 2.0 - 0.5}]
    vwire metal1 $x_strip $y_vss [expr {$y_top - 1.0}]
    foreach y [list $y_top [expr {$y_top - 1.0}]] {
        via1 $x_strip $y
        head_n_via2 $x_strip $y
    }

    # ports, in the schematic's order
    set x_port [expr {$x_left + 0.15}]
    port_label VDD 1 metal1 $x_port $y_vdd
    port_label VSS 2 metal1 $x_port $y_vss
    lassign [pin Mpd GT] x y
    port_label PD 3 metal1 $x [expr {$y + 0.1}]
    port_label PW 4 metal2 $x_pw 0.0
    lassign [pin Md R] x y
    hwire metal1 $y $x [escape_x Md R]
    port_label LN 5 metal1 [escape_x Md R] $y
    port_label IBN 6 metal2 [expr {[lindex $xs 0] + 0.5}] $y_vdd
    finish head_n
}

# head_p
#
# The pfet row holds the shunt and clamp on NW, then the replica and sense
# units interdigitated at one pitch (R S S R R S S R) with a poly stub at each
# end, then the comparator source and the output columns, which stand lower.
# The cascode stands lower still, just over the loads. The nfet row under it
# holds the bias diode, then the feed and load units upright in a
# common-centroid row (F F L L L L L F F), then the comparator nfet and the
# output columns. Rb lies above the VDD rail between two dummy strips. Cc sits over
# the NW end of the pfet row and Cr over the rest and over Rb, both clear of
# the channel, and each top plate comes down beside its cap on metal4.

proc head_p_via2 {x y} { via2 $x $y 0.19 0.19 0.19 }

# A top plate comes down beside its cap at (x, y): a metal4 strap from the
# plate, via3, then a metal3 pad to via2 on the net's metal2. (dx, dy) points
# away from the plate, whose edge the strap reaches at the coordinate plate.
# A metal3 pad under 0.24 um2 breaks the minimum area, so the pad is 1.1 um long.
proc head_p_top_plate {x y dx dy plate} {
    set x_via3 [expr {$x + $dx * 0.6}]
    set y_via3 [expr {$y + $dy * 0.6}]
    rect metal3 [expr {$x - $dx * 0.2 - $dy * 0.25}] [expr {$y - $dy * 0.2 - $dx * 0.25}] \
        [expr {$x + $dx * 0.9 + $dy * 0.25}] [expr {$y + $dy * 0.9 + $dx * 0.25}]
    head_p_via2 $x $y
    if {$dx != 0} {
        rect metal4 [expr {$x_via3 + $dx * 0.25}] [expr {$y - 0.3}] $plate [expr {$y + 0.3}]
    } else {
        rect metal4 [expr {$x - 0.3}] [expr {$y_via3 + $dy * 0.25}] [expr {$x + 0.3}] $plate
    }
    rect via3 [expr {$x_via3 - 0.16}] [expr {$y_via3 - 0.16}] [expr {$x_via3 + 0.16}] [expr {$y_via3 + 0.16}]
}

# A drain pad reaches its track from the pad's end nearer the track rather
# than its middle, which keeps the drop short on a wide device.
proc head_p_pad_end {name} {
    global dev
    lassign $dev($name) type cx cy w
    return [expr {$type eq "pfet" ? $cy - $w / 2.0 + 0.2 : $cy + $w / 2.0 - 0.2}]
}

proc head_p_drain {name side y_track} {
    global dev
    lassign [pin $name $side] x_pad
    lassign $dev($name) type cx cy w
    set y_pad [expr {$y_track > $cy ? $cy + $w / 2.0 - 0.2 : $cy - $w / 2.0 + 0.2}]
    set x [escape_x $name $side]
    hwire metal1 $y_pad $x_pad $x
    vwire metal1 $x $y_pad $y_track
    via1 $x $y_track
    return $x
}


# A feed or load unit turned upright: its channel runs vertically, its
# drain pad on top at the row edge, its source pad below and its gate
# contact along the left side. A long unit then takes 1.2 um of the row
# instead of 4.45 um, which keeps X short.
proc head_p_unit {name cx y_top w l} {
    global unit
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 m 1 \
        guard 0 topc 0 botc 1 full_metal 1
    select cell $name
    rotate 90
    lassign [select bbox] x1 y1 x2 y2
    set height [expr {($y2 - $y1) / 200.0}]
    centre_selection [expr {$cx - 0.155}] [expr {$y_top - $height / 2.0}]
    select clear
    set unit($name) [list $cx [expr {$y_top - 0.145}] [expr {$y_top - $height + 0.145}] \
        [expr {$cx - $w / 2.0 - 0.275}] [expr {$y_top - $height}]]
}

proc head_p {} {
    global dev unit
    array unset dev
    array unset unit
    load head_p -force
    snap internal

    # pfet row, left to right: name, w, l; a stub keeps a unit's place
    set pfets {
        Mh1 2 0.5  Mpd 4 0.15
        stub 2 0.5  Mr1 2 0.5  Ms1 2 0.5  Ms2 2 0.5  Mr2 2 0.5
        Mr3 2 0.5  Ms3 2 0.5  Ms4 2 0.5  Mr4 2 0.5  stub 2 0.5
        Mk 2 0.5  Mi2p 1.26 0.15  Mi3p 0.42 0.15  Md 1.68 0.15
    }
    # nfet row, right to left from the Mi3 column: the comparator and output
    # nfets, then the upright units with the loads between the feeds, so
    # both groups have their centroid on Ml3, then the bias diode
    set nfets {Mi3n 1.26 0.15  Mi2n 0.42 0.15  Mq 0.84 0.15}
    set units {Mf4 Mf3 Ml5 Ml4 Ml3 Ml2 Ml1 Mf2 Mf1}
    set unit_pitch 1.2

    # The comparator sums a few hundred nanoamperes on X, XC and Y, so every
    # femtofarad of wire there costs tens of picoseconds. X runs low, close to
    # its loads, IBP runs under the nfet row, away from X, the tracks are
    # spaced wider than the keeper's, and Cr stays clear of the channel.
    array set level {G 6.95 R 6.45 VSS 5.5 XC 3.6 Y 2.1 YB 1.6 YD 1.1 X 1.1 IBP -1.5}
    set y_p_edge 7.6
    set y_n_edge 0.21

    # The comparator and output pfets stand lower, just over Y, which
    # shortens X, Y and the output gate columns. Only metal2 tracks pass over
    # them, and Mk and Mc take R and VSS from their upper gate pads.
    set low_pfets {Mk Mc Mi2p Mi3p Md}
    set y_low_edge [expr {$level(Y) + 1.0}]

    set x 0.0
    set half_last {}
    set stubs {}
    set wp_max 0
    foreach {name w l} $pfets {
        set half [half_width $l]
        if {$half_last ne {}} { set x [expr {$x + $half_last + $half + 0.3}] }
        set y [expr {($name in $low_pfets ? $y_low_edge : $y_p_edge) + $w / 2.0}]
        if {$name eq "stub"} {
            lappend stubs [list $x $y $w $l]
        } else {
            gate_end_device $name pfet_01v8 \
                $x $y $w $l [expr {$name in {Mk Mc} ? "GT" : "GB"}]
        }
        set wp_max [expr {max($wp_max, $w)}]
        set half_last $half
    }
    set x_p_last $x

    set x [lindex $dev(Mi3p) 1]
    set half_last {}
    foreach {name w l} $nfets {
        set half [half_width $l]
        if {$name eq "Mi2n"} {
            set x [lindex $dev(Mi2p) 1]
        } elseif {$half_last ne {}} {
            set x [expr {$x - $half_last - $half - 0.3}]
        }
        gate_end_device $name nfet_01v8 $x [expr {$y_n_edge - $w / 2.0}] $w $l GT
        set half_last $half
    }
    set x [expr {[lindex $dev(Mq) 1] - 1.1}]
    foreach name $units {
        head_p_unit $name $x $y_n_edge 0.42 2.8
        set x [expr {$x - $unit_pitch}]
    }
    set x_mb [expr {$x + $unit_pitch - 0.65 - 0.5 - [half_width 6]}]
    gate_end_device Mb nfet_01v8 $x_mb [expr {$y_n_edge - 0.21}] 0.42 6 GB
    set x_n_first [expr {$x_mb - [half_width 6]}]
    set y_unit_bottom [lindex $unit(Mf1) 4]

    # The cascode stands just over the loads, right of the last sense gate
    # line, in a well of its own that joins the lower one. Its drain then
    # drops straight onto the loads' bar and XC stops short of the comparator.
    set x_mc [expr {[lindex $unit(Ml4) 0] - 0.55}]
    set y_mc_bottom 1.0
    gate_end_device Mc pfet_01v8 $x_mc [expr {$y_mc_bottom + 0.42}] 0.84 0.35 GT
    rect nwell [expr {$x_mc - 1.15}] [expr {$y_mc_bottom - 0.2}] [expr {$x_mc + 1.2}] [expr {$y_low_edge - 0.6}]

    # Dummies are bare poly at the unit pitch, so the outer units see the
    # same poly on both sides and nothing extracts as a device.
    foreach stub $stubs {
        lassign $stub xs ys w l
        rect poly [expr {$xs - $l / 2.0}] [expr {$ys - $w / 2.0 - 0.13}] \
            [expr {$xs + $l / 2.0}] [expr {$ys + $w / 2.0 + 0.13}]
    }

    # output columns share their gate lines
    foreach {mp mn} {Mi2p Mi2n Mi3p Mi3n} {
        lassign [pin $mp GB] xg yt
        lassign [pin $mn GT] xg yb
        vwire metal1 $xg $yt $yb
    }

    # Rb lies above the VDD rail with its G end left of Cc, so the rail and
    # its well reach out under the dummy ties.
    set rb_half 11.0
    set x_cc_mim_right [expr {([lindex [pin Mh1 R] 0] + [lindex [pin Mpd L] 0]) / 2.0 - 0.3}]
    set x_g_land [expr {$x_cc_mim_right - 9.0 - 1.64}]
    set x_rb [expr {$x_g_land + $rb_half - 0.18}]

    # rails
    set y_vdd [expr {$y_p_edge + $wp_max + 1.1}]
    set y_vss [expr {$y_unit_bottom - 0.79}]
    set x_right [expr {$x_p_last + 2.4}]
    set x_left [expr {min($x_n_first, [lindex [pin Mh1 GB] 0]) - 0.5}]
    set x_vdd_left [expr {$x_rb - $rb_half - 1.3}]
    rect nwell [expr {$x_vdd_left - 0.4}] [expr {$y_p_edge - 0.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.7}]
    set x_low_left [expr {[tcl::mathfunc::min {*}[lmap name $low_pfets {lindex $dev($name) 1}]] - 1.15}]
    rect nwell $x_low_left [expr {$y_low_edge - 0.6}] [expr {$x_right + 0.4}] [expr {$y_p_edge - 0.6}]
    rail VDD $y_vdd $x_vdd_left $x_right
    rail VSS $y_vss $x_left $x_right
    foreach terminal {{Mh1 L} {Mpd R} {Mr1 R} {Ms1 L} {Ms2 R} {Mr2 L} {Mr3 R} {Ms3 L}
            {Ms4 R} {Mr4 R} {Mk L} {Mi2p L} {Mi3p L} {Md L}} {
        drop {*}$terminal $y_vdd 0
    }
    foreach terminal {{Mb L} {Mq L} {Mi2n L} {Mi3n L}} {
        drop {*}$terminal $y_vss 0
    }
    foreach name $units {
        lassign $unit($name) x_unit y_drain y_source
        vwire metal1 $x_unit $y_source $y_vss
    }

    # NW: the shunt and clamp drains face each other, joined level with the
    # shorter pad
    lassign [pin Mh1 R] x_shunt y_nw
    set x_clamp [lindex [pin Mpd L] 0]
    hwire metal1 $y_nw $x_shunt $x_clamp
    set x_nw [expr {($x_shunt + $x_clamp) / 2.0}]

    # Channel tracks. G runs on top, just under the sense gates, so that the
    # sense drains pass it only once on their way down to XC: every
    # femtofarad between G and XC costs about twice as much as one to a rail,
    # because the two move apart during a strike. XC, X and Y also take the
    # drains below.
    set tracks {
        R   {{Mr1 L} {Mr1 GB} {Mr2 R} {Mr2 GB} {Mr3 L} {Mr3 GB} {Mr4 L} {Mr4 GB} {Mk GT}}
        VSS {{Mc GT}}
        G   {{Ms1 GB} {Ms2 GB} {Ms3 GB} {Ms4 GB}}
        XC  {}
        X   {{Mq GT}}
        Y   {{Mq R} {Mi2p GB}}
        YB  {{Mi2p R} {Mi2n R} {Mi3p GB}}
        YD  {{Mi3p R} {Mi3n R} {Md GB}}
        IBP {{Mb GB} {Mb R}}
    }
    foreach {name terminals} $tracks {
        if {$terminals eq {}} {
            set track($name) [list $level($name) {}]
        } else {
            set track($name) [list $level($name) [net $level($name) $terminals]]
        }
    }
    # The sense gate pads sit just over G, so each drop is filled out to its
    # via's width to avoid a notch.
    foreach name {Ms1 Ms2 Ms3 Ms4} {
        lassign [pin $name GB] x_gate y_gate
        rect metal1 [expr {$x_gate - 0.16}] $level(G) [expr {$x_gate + 0.16}] $y_gate
    }

    foreach {name terminal} {XC {Mc L} Y {Mk R}} {
        lassign $track($name) y_track x_min
        set x [head_p_drain {*}$terminal $y_track]
        if {$x_min ne {}} { hwire metal2 $y_track $x $x_min }
        if {$x_min eq {} || $x < $x_min} { set track($name) [list $y_track $x] }
    }

    # Sense, load and feed units in pairs have their drains facing: each pair
    # is joined at its pads and reaches its track once.
    foreach {name first second} {
        XC {Ms1 R} {Ms2 L}  XC {Ms3 R} {Ms4 L}
    } {
        lassign [pin {*}$first] x1
        lassign [pin {*}$second] x2
        set y_pad [head_p_pad_end [lindex $first 0]]
        hwire metal1 $y_pad $x1 $x2
        set x_mid [expr {($x1 + $x2) / 2.0}]
        lassign $track($name) y_track x_min
        vwire metal1 $x_mid $y_pad $y_track
        via1 $x_mid $y_track
        hwire metal2 $y_track $x_mid $x_min
        if {$x_mid < $x_min} { set track($name) [list $y_track $x_mid] }
    }

    # Units: the loads' drains join on one metal1 bar just over the row,
    # clear of the gate contacts' ends. It reaches the X track once, from
    # Ml5, and takes Mc's drain straight from above. Each pair of feeds joins
    # at pad level, further from X, and rises to R, the left pair on Mr3's
    # gate line, whose via would otherwise sit too close. Every gate contact
    # takes a via onto IBP.
    set y_bar [expr {$y_n_edge + 0.3}]
    set x_mf34 [expr {([lindex $unit(Mf3) 0] + [lindex $unit(Mf4) 0]) / 2.0}]
    foreach {net first last x_rise y_join} [list \
            X Ml1 Ml5 [lindex $unit(Ml5) 0] $y_bar \
            R Mf1 Mf2 [lindex [pin Mr3 GB] 0] [expr {$y_n_edge - 0.01}] \
            R Mf3 Mf4 $x_mf34 [expr {$y_n_edge - 0.01}]] {
        set x1 [lindex $unit($first) 0]
        set x2 [lindex $unit($last) 0]
        foreach name $units {
            lassign $unit($name) x_unit y_drain
            if {$x_unit >= $x1 && $x_unit <= $x2} { vwire metal1 $x_unit $y_drain $y_join 0.42 }
        }
        hwire metal1 $y_join [expr {min($x1, $x_rise)}] [expr {max($x2, $x_rise)}]
        lassign $track($net) y_track x_min
        vwire metal1 $x_rise $y_join $y_track
        via1 $x_rise $y_track
        hwire metal2 $y_track $x_rise $x_min
    }
    lassign [pin Mc R] x_pad
    set x_mc_drain [escape_x Mc R]
    hwire metal1 [head_p_pad_end Mc] $x_pad $x_mc_drain
    vwire metal1 $x_mc_drain [head_p_pad_end Mc] $y_bar
    lassign $track(IBP) y_ibp x_ibp_min
    foreach name $units {
        via1 [lindex $unit($name) 3] $y_ibp
    }
    hwire metal2 $y_ibp $x_ibp_min [lindex $unit([lindex $units 0]) 3]

    # Mh1's gate drops straight to the VSS rail, left of the nfet row.
    lassign [pin Mh1 GB] x_gate y_gate
    vwire metal1 $x_gate $y_gate $y_vss

    # Mc's gate reaches the VSS rail right of the output pfets.
    lassign $track(VSS) y_track
    set x_tie [expr {$x_p_last + 1.2}]
    hwire metal2 $y_track [lindex [pin Mc GT] 0] $x_tie
    via1 $x_tie $y_track
    vwire metal1 $x_tie $y_track $y_vss

    # Rb: the middle strip of three. The outer strips are dummies with both
    # ends on VDD.
    set y_rb [expr {$y_vdd + 3.0}]
    set strip_pitch 0.83
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rb w 0.35 l 20 nx 3 m 1 guard 0 full_metal 1
    select cell Rb
    rotate 90
    centre_selection $x_rb $y_rb
    select clear
    set y_dummy_low [expr {$y_rb - $strip_pitch}]
    set y_dummy_high [expr {$y_rb + $strip_pitch}]
    foreach sign {-1 1} {
        set x_end [expr {$x_rb + $sign * ($rb_half + 0.68)}]
        via1 $x_end $y_dummy_low
        via1 $x_end $y_dummy_high
        vwire metal2 $x_end $y_dummy_low $y_dummy_high
        vwire metal1 $x_end $y_dummy_low $y_vdd
    }

    # R leaves the channel upwards to Rb, on metal3 across the G track. G reaches Rb only through Cc's top
    # plate, which keeps its track short.
    set x_r_up [expr {$x_rb + $rb_half - 0.68}]
    lassign $track(G) y_g x_g_min
    lassign $track(R) y_r
    set y_r_over [expr {$y_p_edge}]
    head_p_via2 $x_r_up $y_r
    vwire metal3 $x_r_up $y_r $y_r_over 0.38
    head_p_via2 $x_r_up $y_r_over
    vwire metal2 $x_r_up $y_r_over $y_rb
    via1 $x_r_up $y_rb
    via1 $x_g_land $y_rb
    vwire metal2 $x_g_land [expr {$y_rb - 0.6}] $y_rb

    # Cc: bottom plate NW over the shunt, its via column to the right, and
    # its top plate down onto the G track and to Rb on the left
    set y_cc [expr {$y_p_edge - 0.4 + 4.7}]
    set x_cc [expr {$x_cc_mim_right - 4.5 + 0.73}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cc w 9 l 9 nx 1 ny 1
    select cell Cc
    centre_selection $x_cc $y_cc
    select clear
    via1 $x_nw $y_nw
    vwire metal2 $x_nw $y_nw [expr {$y_nw + 0.8}]
    head_p_via2 $x_nw [expr {$y_nw + 0.8}]
    head_p_top_plate $x_g_land [expr {$y_rb - 0.6}] -1 0 [expr {$x_cc_mim_right - 8.0}]
    set x_g_track_land [expr {$x_cc_mim_right - 0.5}]
    set y_g_plate_land [expr {$y_g - 1.15}]
    hwire metal2 $y_g $x_g_track_land $x_g_min
    vwire metal2 $x_g_track_land $y_g_plate_land $y_g
    head_p_top_plate $x_g_track_land $y_g_plate_land 0 -1 [expr {$y_cc - 3.5}]

    # Cr above the sense row and over Rb, turned so that its bottom plate's via
    # column faces Cc, its top plate down onto the R track
    set x_cr_plate_left [expr {$x_cc + 5.43 + 0.5}]
    set x_cr [expr {$x_cr_plate_left + 15.43}]
    set y_cr_plate_bottom [expr {$y_p_edge + 2.2}]
    set y_cr [expr {$y_cr_plate_bottom + 14.7}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Cr w 29 l 29 nx 1 ny 1
    select cell Cr
    sideways
    centre_selection $x_cr $y_cr
    select clear
    set x_vdd_via [expr {$x_cr_plate_left + 1.14}]
    via1 $x_vdd_via $y_vdd
    vwire metal2 $x_vdd_via $y_vdd [expr {$y_vdd + 0.6}]
    head_p_via2 $x_vdd_via [expr {$y_vdd + 0.6}]
    set x_r_land [lindex [pin Mr3 GB] 0]
    head_p_top_plate $x_r_land $y_r 0 -1 [expr {$y_cr_plate_bottom + 1.2}]

    # ports, in the schematic's order
    port_label VDD 1 metal1 [expr {$x_vdd_left + 0.15}] $y_vdd
    port_label VSS 2 metal1 [expr {$x_left + 0.15}] $y_vss
    port_label PDB 3 metal1 {*}[pin Mpd GB]
    port_label NW 4 metal2 $x_nw [expr {$y_nw + 0.4}]
    lassign [pin Md R] x_lp y_lp
    set x_lp_escape [escape_x Md R]
    hwire metal1 $y_lp $x_lp $x_lp_escape
    port_label LP 5 metal1 $x_lp_escape $y_lp
    lassign $track(IBP) y x_min
    hwire metal2 $y [expr {$x_min - 0.6}] $x_min
    port_label IBP 6 metal2 [expr {$x_min - 0.5}] $y
    finish head_p
}

tail
keeper
head_n
head_p
quit -noprompt
