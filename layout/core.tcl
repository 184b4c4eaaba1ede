# JORDS leaf layouts, drawn from the PDK's device generators

set out_dir build/layout
file mkdir $out_dir
snap internal

# geometry helpers, in um
proc u {x} { return [expr {round($x * 200.0)}] }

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
    lassign [select bbox] x1 y1 x2 y2
    set dx [expr {[u $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[u $cy] - ($y1 + $y2) / 2}]
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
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
# line is one short link. Right, the bias mirrors: the pfet units in a row of
# output, diode, output, and the nfet units as output, diode, copy, output, with
# the outputs' centroid on the middle of the row. MPdiode sits straight over
# MNmir's drain because both are on PBIAS. Further right, the reference chain
# runs up from the VDD rail in one column, with its gates on a metal1 spine.
proc keeper {} {
    global dev
    array unset dev
    load keeper -force
    snap internal

    # bias part: mirror units in row order, and the reference chain
    set nfet_units {MNout1 MNdiode MNmir MNout2}
    set pfet_units {MPout1 MPdiode MPout2}
    set chain_length 14
    if {$chain_length % 2} { error "the reference chain must be of even length, to end on its left side" }

    set y_p 5.1
    set y_n 0.0
    set y_vdd 7.0
    set y_vss -1.4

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

    # mirror units, W = 1 and L = 4
    set unit_pitch [expr {2 * [half_width 4] + 0.3}]
    set x_mirror [expr {$x + $half_last + [half_width 4] + 0.4}]
    set x_unit $x_mirror
    foreach name $nfet_units {
        device $name nfet $x_unit $y_n 1 4
        set x_unit [expr {$x_unit + $unit_pitch}]
    }
    set x_unit [expr {[escape_x MNmir L] - $unit_pitch}]
    foreach name $pfet_units {
        device $name pfet $x_unit $y_p 1 4
        set x_unit [expr {$x_unit + $unit_pitch}]
    }
    set x_mirror_end [escape_x [lindex $nfet_units end] R]

    # reference chain, from VDD at the bottom to NBIAS at the top
    set chain_half [half_width 15]
    set x_chain [expr {$x_mirror_end + 1.0 + $chain_half}]
    set y_chain [expr {$y_vdd + 1.8}]
    set chain_pitch 1.8
    set last MPref$chain_length
    for {set k 1} {$k <= $chain_length} {incr k} {
        device MPref$k pfet $x_chain [expr {$y_chain + ($k - 1) * $chain_pitch}] 0.42 15
    }
    set y_chain_top [expr {$y_chain + ($chain_length - 1) * $chain_pitch}]

    # the chain's series links alternate sides
    for {set k 1} {$k < $chain_length} {incr k} {
        set side [expr {$k % 2 ? "R" : "L"}]
        set next MPref[expr {$k + 1}]
        set x_link [escape_x MPref$k $side]
        hwire metal1 [lindex [pin MPref$k $side] 1] [lindex [pin MPref$k $side] 0] $x_link
        hwire metal1 [lindex [pin $next $side] 1] [lindex [pin $next $side] 0] $x_link
        vwire metal1 $x_link [lindex [pin MPref$k $side] 1] [lindex [pin $next $side] 1]
    }

    # chain gates: a metal1 spine, then metal2 over the VDD rail to VSS
    vwire metal1 $x_chain [lindex [pin MPref1 GB] 1] [lindex [pin $last GT] 1]
    set y_spine_via [expr {$y_vdd + 0.75}]
    vwire metal1 $x_chain $y_spine_via [lindex [pin MPref1 GB] 1]
    via1 $x_chain $y_spine_via
    vwire metal2 $x_chain $y_spine_via $y_vss
    via1 $x_chain $y_vss

    # wells, rails and taps
    set x_left [expr {-[half_width 0.15] - 0.5}]
    set x_right [expr {$x_chain + $chain_half + 0.9}]
    set x_chain_left [expr {$x_chain - $chain_half - 1.1}]
    rect nwell [expr {$x_left - 0.4}] [expr {$y_p - 1.6}] [expr {$x_right + 0.4}] [expr {$y_vdd + 0.7}]
    rect nwell [expr {$x_chain_left - 0.4}] $y_vdd [expr {$x_right + 0.4}] [expr {$y_chain_top + 1.2}]
    rail VDD $y_vdd $x_left $x_right

    # The chain is 15 um long, so it gets a tap strip on each side to keep
    # every pdiff within the latch-up distance of a tap.
    foreach x_strip [list $x_chain_left [expr {$x_right - 0.6}]] {
        tap VDD $x_strip [expr {$y_vdd + 0.3}] [expr {$x_strip + 0.6}] [expr {$y_chain_top + 0.6}]
    }
    rail VSS $y_vss $x_left [expr {$x_chain + 0.6}]
    foreach terminal {{MPinv L} {MPkeep L} {MPhold R} {MPout1 L} {MPdiode R} {MPout2 R} {MPref1 L}} {
        drop {*}$terminal $y_vdd 0
    }
    foreach terminal {{MNinv L} {MNhold L} {MNkeep R} {MNout1 L} {MNdiode R} {MNmir R} {MNout2 R}} {
        drop {*}$terminal $y_vss 0
    }

    # channel tracks, top down: pfet drops end above every nfet rise but MNmir's
    set tracks {
        IBP   {{MPout1 R} {MPout2 L}}
        PBIAS {{MPout1 GB} {MPdiode L} {MPdiode GB} {MPout2 GB} {MNmir L}}
        PDB   {{MPinv R} {MNinv R} {MPhold GB}}
        PD    {{MPinv GB} {MPkeep GB}}
        NBIAS {{MNout1 GT} {MNdiode L} {MNdiode GT} {MNmir GT} {MNout2 GT}}
        IBN   {{MNout1 R} {MNout2 L}}
    }
    set y 3.7
    foreach {name terminals} $tracks {
        set track($name) [list $y [net $y $terminals]]
        set y [expr {$y - 0.5}]
    }

    # NBIAS leaves the chain's top on metal2, down its left side to the track
    lassign [pin $last L] x_top y_top
    set x_down [escape_x $last L]
    hwire metal1 $y_top $x_top $x_down 0.32
    via1 $x_down $y_top
    lassign $track(NBIAS) y_nbias
    vwire metal2 $x_down $y_top $y_nbias
    hwire metal2 $y_nbias [lindex [pin [lindex $nfet_units end] GT] 0] $x_down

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
