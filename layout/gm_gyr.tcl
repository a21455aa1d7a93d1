# device sizes, as in cells/gm_gyr_half.sch (w is the total width over all fingers)
set devices {
    source  pmos 46.8 0.3  6
    cascode pmos 26   0.13 4
    input   nmos 4.03 0.25 1
    dcas    nmos 15.6 0.13 4
    diode   nmos 5.34 0.25 1
    xcas    nmos 15.6 0.13 4
    cross   nmos 5.435 0.25 1
}

# column order of the half-units (units 1..5 as A..E), and side order within each column
set columns {1a 2a 3a 4a 5a 5b 4b 3b 2b 1b}
set side_order {a {p n} b {n p}}

# wiring pitches (um)
set track_width 0.3
set track_pitch 0.7
set signal_pitch 2.0
set line_width 0.3
set jog_width 0.2
set strap_height 0.5
set channel_margin 0.6

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir [file join $outdir probe]
cd $outdir

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {level x y} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    # the kit's via procs measure the box in internal units
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# device cells
# Each device is drawn twice: a probe copy with port labels, whose .mag gives the contact
# columns and gate contact, and the placed copy without labels, so that no device label
# reaches the flattened top cell.
proc near_center {a b} {
    return [expr {abs($a) < abs($b) ? -1 : (abs($a) > abs($b) ? 1 : 0)}]
}

proc draw_device {name kind w l nf} {
    global dev
    set params [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l $l nf $nf conn_gates 1 botc 0 guard 0]]

    cellname create probe_$name
    load probe_$name
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge $params {doports 1}]
    save probe/probe_$name

    set scale [magic::i2u 1]
    set columns {}
    set gate_y {}
    set gate_x {}
    set diff_y 0
    set handle [open probe/probe_$name.mag]
    foreach text [split [read $handle] \n] {
        if {[lindex $text 0] ne "rlabel"} continue
        set x [expr {[lindex $text 2] * $scale}]
        set y [expr {[lindex $text 3] * $scale}]
        set label [lindex $text 7]
        if {[string index $label 0] eq "G"} {
            lappend gate_y $y
            lappend gate_x $x
        } else {
            lappend columns $x
            set diff_y $y
        }
    }
    close $handle
    # shared contacts carry no label of their own, so the columns are rebuilt from the pitch
    set columns [lsort -real $columns]
    if {[llength $columns] < 2 || [llength $gate_y] == 0} {
        error "device $name: found [llength $columns] contact columns and [llength $gate_y] gate contacts"
    }
    set pitch [expr {[lindex $columns 1] - [lindex $columns 0]}]
    set first [lindex $columns 0]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$first + $i * $pitch}]
    }

    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge $params {doports 0}]
    save $name
    select top cell
    set bbox [box values]

    dict set dev $name [dict create kind $kind w $w l $l nf $nf \
        columns $columns diff_y $diff_y gate_x [lindex [lsort -command near_center $gate_x] 0] gate_y [tcl::mathfunc::max {*}$gate_y] \
        left [lindex $bbox 0] bottom [lindex $bbox 1] right [lindex $bbox 2] top [lindex $bbox 3]]
}

set dev [dict create]
foreach {name kind total l nf} $devices {
    set finger [snap [expr {double($total) / $nf}]]
    draw_device gyr_$name $kind $finger $l $nf
    draw_device gyr_${name}_dummy $kind $finger $l 1
}

proc width_of {name} {
    global dev
    return [expr {[dict get $dev $name right] - [dict get $dev $name left]}]
}

# rows, bottom to top, with the devices of one side column in each
# nets of each device: upper strap, lower strap, gate
set rows {
    halves  {diode {d vss out_s} cross {x vss out_o}}
    sinkcas {dcas {out_s d vcn} xcas {out_s x vcn}}
    input   {input {f vss in_s}}
    cascode {cascode {f out_s vcp}}
    source  {source {vdd f vbp}}
}
# nets of the even and odd contact columns, counted from the left
set column_nets {
    diode   {d vss}
    cross   {x vss}
    dcas    {d out_s}
    xcas    {x out_s}
    input   {f vss}
    cascode {f out_s}
    source  {vdd f}
}

# side-column width and the local x of every vertical line
set sink_width [expr {max([width_of gyr_dcas] + [width_of gyr_xcas], [width_of gyr_diode] + [width_of gyr_cross])}]
set side_width [expr {max([width_of gyr_source], [width_of gyr_cascode], $sink_width + 1.6) + 0.8}]
set side_width [snap [expr {ceil($side_width / 0.1) * 0.1}]]
set half_width [expr {$side_width / 2.0}]
set device_x {source 0 cascode 0 input 0}
dict set device_x dcas [expr {-$side_width / 4.0}]
dict set device_x diode [expr {-$side_width / 4.0}]
dict set device_x xcas [expr {$side_width / 4.0}]
dict set device_x cross [expr {$side_width / 4.0}]
set line_x [dict create \
    vdd [expr {-$half_width + 0.8}] f -0.55 out_s 0.55 \
    vss [expr {$half_width - 0.5}] d [dict get $device_x dcas] x [dict get $device_x xcas]]

set dummy_width [snap [expr {max([width_of gyr_source_dummy], [width_of gyr_diode_dummy]) + 1.6}]]

# gate tracks in the channel above each row
set units {1 2 3 4 5}
set channels [dict create \
    halves {outp outn} \
    sinkcas {vcn1 vcn2 vcn3 vcn4 vcn5} \
    input {inp inn} \
    cascode {vcp1 vcp2 vcp3 vcp4 vcp5} \
    source {vbp1 vbp2 vbp3 vbp4 vbp5}]

# vertical floorplan
set rail_height 2.35
set y $rail_height
set row_y [dict create]
set track_y [dict create]
foreach {row members} $rows {
    set below 0
    set above 0
    set wmin 1e9
    foreach {name nets} $members {
        foreach cell [list gyr_$name gyr_${name}_dummy] {
            set shift [dict get $dev $cell diff_y]
            set below [expr {max($below, $shift - [dict get $dev $cell bottom])}]
            set above [expr {max($above, [dict get $dev $cell gate_y] - $shift + 0.2)}]
        }
        set wmin [expr {min($wmin, double([dict get $dev gyr_$name w]))}]
    }
    set center [snap [expr {$y + $channel_margin + $below}]]
    dict set row_y $row [dict create center $center \
        upper [snap [expr {$center + $wmin / 4.0}]] lower [snap [expr {$center - $wmin / 4.0}]] \
        strap [expr {min($strap_height, $wmin / 4.0)}] gate_top [expr {$center + $above}]]
    set y [expr {$center + $above + $channel_margin}]
    # the two tracks of a signal pair are set apart to keep their coupling low
    set pitch [expr {[llength [dict get $channels $row]] == 2 ? $signal_pitch : $track_pitch}]
    foreach track [dict get $channels $row] {
        dict set track_y $track [snap $y]
        set y [expr {$y + $pitch}]
    }
    set y [expr {$y - $pitch + $channel_margin}]
    if {$row eq "sinkcas"} {
        set substrate_tap_y [snap [expr {$y + 0.2}]]
        set y [expr {$substrate_tap_y + 0.3}]
    }
    if {$row eq "input"} {
        set well_bottom [snap $y]
        set well_tap_y [snap [expr {$y + 0.65}]]
        set y [expr {$well_tap_y + 0.72}]
    }
}
set top_rail_bottom [snap $y]
set height [snap [expr {$top_rail_bottom + $rail_height}]]

# horizontal floorplan: dummy column, twenty side columns, dummy column
set sides {}
foreach column $columns {
    set unit [string index $column 0]
    set half [string index $column 1]
    foreach side [dict get $side_order $half] {
        lappend sides [list $unit $half $side]
    }
}
set real_left $dummy_width
set real_right [expr {$dummy_width + [llength $sides] * $side_width}]
set width [snap [expr {$real_right + $dummy_width}]]

cellname create gm_gyr
load gm_gyr
select top cell
tech unlock *

# net names of one side column
proc side_net {net unit side} {
    set other [expr {$side eq "p" ? "n" : "p"}]
    switch -- $net {
        vdd - vss {return $net}
        out_s {return out$side}
        out_o {return out$other}
        in_s {return in$side}
        vbp - vcp - vcn {return $net$unit}
        default {return $net}
    }
}

# side columns
set index 0
foreach entry $sides {
    lassign $entry unit half side
    set x0 [expr {$real_left + ($index + 0.5) * $side_width}]
    incr index

    # devices, straps and gate jogs
    set straps [dict create]
    foreach {row members} $rows {
        set r [dict get $row_y $row]
        foreach {name nets} $members {
            set cell gyr_$name
            set xd [expr {$x0 + [dict get $device_x $name]}]
            set oy [snap [expr {[dict get $r center] - [dict get $dev $cell diff_y]}]]
            box values [snap $xd]um ${oy}um [snap $xd]um ${oy}um
            getcell $cell child 0 0

            lassign $nets upper_net lower_net gate_net
            lassign [dict get $column_nets $name] even_net odd_net
            set i 0
            foreach cx [dict get $dev $cell columns] {
                set net [expr {$i % 2 == 0 ? $even_net : $odd_net}]
                set level [expr {$net eq $upper_net ? "upper" : "lower"}]
                set sy [dict get $r $level]
                via 2 [expr {$xd + $cx}] $sy
                dict lappend straps [list $row $level $net] [expr {$xd + $cx}]
                incr i
            }

            set gy [expr {$oy + [dict get $dev $cell gate_y]}]
            set ty [dict get $track_y [side_net $gate_net $unit $side]]
            set gx [expr {$xd + [dict get $dev $cell gate_x]}]
            vwire m2 $gx $gy [expr {$ty + 0.145}] $jog_width
            via 2 $gx $ty
        }
    }

    # vertical lines and the straps they reach
    set lines {
        vdd   {{source upper} rail_top}
        f     {{source lower} {cascode upper} {input upper}}
        out_s {{cascode lower} {sinkcas upper} track}
        vss   {{input lower} {halves lower} rail_bottom}
        d     {{sinkcas lower} {halves upper}}
        x     {{sinkcas lower} {halves upper}}
    }
    foreach {net stops} $lines {
        set lx [expr {$x0 + [dict get $line_x $net]}]
        set ys {}
        foreach stop $stops {
            switch -- $stop {
                rail_top {set sy [expr {$top_rail_bottom + 0.5}]}
                rail_bottom {set sy [expr {$rail_height - 0.5}]}
                track {set sy [dict get $track_y out$side]}
                default {
                    lassign $stop row level
                    set sy [dict get $row_y $row $level]
                    dict lappend straps [list $row $level $net] $lx
                }
            }
            via 3 $lx $sy
            lappend ys $sy
        }
        vwire m4 $lx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $line_width
    }

    # straps: one m3 bar per row, level and net, over every column and line it joins
    dict for {key xs} $straps {
        lassign $key row level net
        set sy [dict get $row_y $row $level]
        set half [expr {[dict get $row_y $row strap] / 2.0}]
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$sy - $half}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$sy + $half}]
    }
}

# dummies at both row ends, every terminal on the rail of its row
foreach dummy_x [list [expr {$dummy_width / 2.0}] [expr {$width - $dummy_width / 2.0}]] {
    foreach {supply rowlist} {vdd {source cascode} vss {input sinkcas halves}} {
        set ys {}
        foreach row $rowlist {
            set r [dict get $row_y $row]
            set members [dict get $rows $row]
            if {$dummy_x < $width / 2.0} {
                set name [lindex $members 0]
            } else {
                set name [lindex $members end-1]
            }
            set cell gyr_${name}_dummy
            set oy [snap [expr {[dict get $r center] - [dict get $dev $cell diff_y]}]]
            box values [snap $dummy_x]um ${oy}um [snap $dummy_x]um ${oy}um
            getcell $cell child 0 0
            set sy [dict get $r center]
            set xs {}
            foreach cx [dict get $dev $cell columns] {
                via 2 [expr {$dummy_x + $cx}] $sy
                lappend xs [expr {$dummy_x + $cx}]
            }
            set half [expr {[dict get $r strap] / 2.0}]
            rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$sy - $half}] [expr {[lindex $xs end] + 0.15}] [expr {$sy + $half}]
            via 3 $dummy_x $sy
            lappend ys $sy
            set gy [expr {$oy + [dict get $dev $cell gate_y]}]
            set py [expr {$gy + 0.7}]
            vwire m2 $dummy_x $gy [expr {$py + 0.145}] $jog_width
            via 2 $dummy_x $py
            rect m3 [expr {$dummy_x - 0.25}] [expr {$py - 0.25}] [expr {$dummy_x + 0.25}] [expr {$py + 0.25}]
            via 3 $dummy_x $py
            lappend ys $py
        }
        set tap_y [expr {$supply eq "vdd" ? $well_tap_y : $substrate_tap_y}]
        foreach level {1 2 3} {
            via $level $dummy_x $tap_y
        }
        rect m2 [expr {$dummy_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$dummy_x + 0.2}] [expr {$tap_y + 0.2}]
        rect m3 [expr {$dummy_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$dummy_x + 0.2}] [expr {$tap_y + 0.2}]
        lappend ys $tap_y
        if {$supply eq "vdd"} {
            lappend ys [expr {$top_rail_bottom + 0.5}]
        } else {
            lappend ys [expr {$rail_height - 0.5}]
        }
        via 3 $dummy_x [lindex $ys end]
        vwire m4 $dummy_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $line_width
    }
}

# channel tracks, over the side columns only
dict for {track ty} $track_y {
    hwire m3 $ty [expr {$real_left + 0.3}] [expr {$real_right - 0.3}] $track_width
}

# supply rails with their substrate and well ties
# bottom: ptap in m1, via1 band, m2, via2 band, m3 rail; the top mirrors it in the well
proc rail {y0 flip tap} {
    global width
    set bands {m1 0.15 1.45 contact 0.45 0.85 via1 0.95 1.35 m2 0.85 2.05 via2 1.45 1.95 m3 1.35 2.35}
    foreach {layer low high} $bands {
        if {$flip} {
            set y1 [expr {$y0 - $high}]
            set y2 [expr {$y0 - $low}]
        } else {
            set y1 [expr {$y0 + $low}]
            set y2 [expr {$y0 + $high}]
        }
        if {$layer eq "contact"} {
            set diffusion [expr {$tap eq "psc" ? "psd" : "nsd"}]
            rect $diffusion 0.43 [expr {$y1 - 0.07}] [expr {$width - 0.43}] [expr {$y2 + 0.07}]
            rect $tap 0.5 $y1 [expr {$width - 0.5}] $y2
        } elseif {[string match via* $layer]} {
            rect $layer 0.3 $y1 [expr {$width - 0.3}] $y2
        } else {
            rect $layer 0 $y1 $width $y2
        }
    }
}
rail 0 0 psc
rail $height 1 nsc

# one well over both PMOS rows, and inner ties
# The cascode and input rows lie more than 20 um from the rails (LU.a, LU.b), so a well tie runs
# under the cascode row and a substrate tie under the input row, both fed from the dummy columns.
rect nwell 0 $well_bottom $width $height
foreach {tap_y diffusion contact} [list $well_tap_y nsd nsc $substrate_tap_y psd psc] {
    rect $diffusion 0.43 [expr {$tap_y - 0.22}] [expr {$width - 0.43}] [expr {$tap_y + 0.22}]
    rect $contact 0.5 [expr {$tap_y - 0.15}] [expr {$width - 0.5}] [expr {$tap_y + 0.15}]
    rect m1 0.45 [expr {$tap_y - 0.2}] [expr {$width - 0.45}] [expr {$tap_y + 0.2}]
}

# ports, labelled on metal in the top cell, in the schematic's order
set port_at [dict create \
    vdd [list m3 1.0 [expr {$height - 2.2}]] \
    vss [list m3 1.0 2.2]]
foreach port {inp inn outp outn} {
    dict set port_at $port [list m3 [expr {$real_left + 0.6}] [dict get $track_y $port]]
}
foreach kind {vbp vcp vcn} {
    foreach unit $units {
        dict set port_at $kind$unit [list m3 [expr {$real_left + 0.6}] [dict get $track_y $kind$unit]]
    }
}
set number 1
foreach port {vdd vss inp inn outp outn vbp1 vbp2 vbp3 vbp4 vbp5 vcp1 vcp2 vcp3 vcp4 vcp5 vcn1 vcn2 vcn3 vcn4 vcn5} {
    lassign [dict get $port_at $port] layer px py
    box values [snap $px]um [snap $py]um [snap $px]um [snap $py]um
    label $port c $layer
    port make $number
    incr number
}

select top cell
puts "gm_gyr: [snap $width] um x [snap $height] um, side column [snap $side_width] um"
save gm_gyr
gds write gm_gyr.gds
quit -noprompt
