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

tail
keeper
quit -noprompt
