# chargepump: matched up (PMOS) and down (NMOS) current sources with current-steering
# switches, built from the mirror and pair tilers (the loop current of the next release;
# design/size.tcl chooses it and sizes every device, block chargepump of design/sizes.tcl).
#
#   chargepump NAME DEVICES     (DEVICES: the chargepump block of design/sizes.tcl)
#
# Circuit (cells/chargepump.spice is its schematic):
#   - NAME_mirror_n, a cascoded NMOS mirror row 1:1:1 of the reference's units: ibias enters
#     its diode (IN); OUT1 is the down source (node n), OUT2 feeds the PMOS diode (node feed);
#   - NAME_mirror_p, a PMOS mirror row 1:1: its diode takes feed, OUT1 is the up source
#     (node p); its long chains (4 x 10 um) hold their current within 0.4% over the output's
#     range, so it needs no cascode;
#   - NAME_steer_p, a PMOS pair on p: A (gate upb) to out, B (gate up) to vss; the off side's
#     gate is at vdd, so no NMOS is ever the off switch of the up current;
#   - NAME_steer_n, an NMOS pair on n: A (gate dn) to out, B (gate dnb) to vdd; the off
#     side's gate is at 0 V while its source sits at n (0.3 V or more), Vgs well below 0;
#   - NAME_inv_n and NAME_inv_p, two NMOS and two PMOS devices as pairs, making upb and dnb
#     from up and dn (two CMOS inverters).
# Placement: the six cells stacked upwards, their left outlines in line; a channel of metal3
# lines left of them, one a net, reached from each port's track (and each ring) by a metal2
# stub; a ptap ring around the whole, tied to vss. Ports, labelled on the channel's metal3:
# up dn ibias out vdd vss.

namespace eval cp {
    variable space 1.5        ;# between the cells' outlines
    variable chan_pitch 0.8   ;# metal3 channel lines, centre to centre
    variable chan_clear 1.2   ;# from the cells' outlines to the nearest channel line
}

proc cp::fail {msg} {
    return -code error "chargepump: $msg"
}

# A device of the block as the tilers take it: {w l par ser}, checked.
proc cp::dev {devices name keys} {
    if {![dict exists $devices $name]} { cp::fail "design/sizes.tcl gives no device $name in block chargepump" }
    set d [dict get $devices $name]
    foreach k $keys {
        if {![dict exists $d $k]} { cp::fail "device $name has no $k" }
    }
    return $d
}

# The pump's two mirror rows, as cells of their own (the layout check judges them apart):
# NAME_mirror_n, the cascoded NMOS 1:1:1 row, and NAME_mirror_p, the PMOS 1:1 row.
proc cp::mirror_n {name devices} {
    set nd [cp::dev $devices ndiode {w l par ser}]
    set nc [cp::dev $devices ncasc {w l par ser}]
    set k [dict get $nd par]
    return [tile_mirror ${name}_mirror_n -type n -ratio [list $k $k $k] \
        -w [dict get $nd w] -l [dict get $nd l] -series [dict get $nd ser] -cascode [dict get $nc ser]]
}
proc cp::mirror_p {name devices} {
    set pd [cp::dev $devices pdiode {w l par ser}]
    set kp [dict get $pd par]
    return [tile_mirror ${name}_mirror_p -type p -ratio [list $kp $kp] \
        -w [dict get $pd w] -l [dict get $pd l] -series [dict get $pd ser]]
}

proc chargepump {name devices} {
    set sp [cp::dev $devices steer_p {w l par}]
    set sn [cp::dev $devices steer_n {w l par}]
    set ip [cp::dev $devices inv_p {w l par}]
    set in [cp::dev $devices inv_n {w l par}]

    # the cells, from the bottom up, with each port's net in the charge pump
    set cells {}
    lappend cells [list [cp::mirror_n $name $devices] {IN ibias OUT1 n OUT2 feed S vss VSS vss}]
    lappend cells [list [tile_pair ${name}_inv_n -type n -w [dict get $in w] -l [dict get $in l] -fingers 1 -units [dict get $in par]] \
        {GA up DA upb GB dn DB dnb S vss VSS vss}]
    lappend cells [list [tile_pair ${name}_steer_n -type n -w [dict get $sn w] -l [dict get $sn l] -fingers 1 -units [dict get $sn par]] \
        {GA dn DA out GB dnb DB vdd S n VSS vss}]
    lappend cells [list [tile_pair ${name}_steer_p -type p -w [dict get $sp w] -l [dict get $sp l] -fingers 1 -units [dict get $sp par]] \
        {GA upb DA out GB up DB vss S p VDD vdd VSS vss}]
    lappend cells [list [tile_pair ${name}_inv_p -type p -w [dict get $ip w] -l [dict get $ip l] -fingers 1 -units [dict get $ip par]] \
        {GA up DA upb GB dn DB dnb S vdd VDD vdd VSS vss}]
    lappend cells [list [cp::mirror_p $name $devices] {IN feed OUT1 p S vdd VDD vdd VSS vss}]

    set nets {ibias n feed p out up upb dn dnb vdd vss}
    set ports {up dn ibias out vdd vss}
    set half [expr {$rules::via_pad / 2.0}]
    set xl 0.0
    set places {}
    set y 0.0
    foreach c $cells {
        lassign $c cell map
        lassign [row::bbox $cell] x1 y1 x2 y2
        lappend places [list $cell [expr {-$x1}] [expr {$y - $y1}] $map]
        set y [expr {$y + ($y2 - $y1) + $cp::space}]
    }
    set chan [dict create]
    set i 0
    foreach net $nets {
        dict set chan $net [expr {-$cp::chan_clear - $i*$cp::chan_pitch}]
        incr i
    }

    # a ptap ring around the whole (its inside one ring clearance from the outlines and the
    # channel), tied to vss
    set xmin [expr {[tcl::mathfunc::min {*}[dict values $chan]] - $half - $cp::chan_clear}]
    set xmax 0.0
    foreach p $places {
        lassign [row::bbox [lindex $p 0]] x1 y1 x2 y2
        set xmax [expr {max($xmax, [lindex $p 1] + $x2)}]
    }
    set gx1 $xmin; set gy1 [expr {-$cp::chan_clear}]
    set gx2 [expr {$xmax + $cp::chan_clear}]; set gy2 [expr {$y - $cp::space + $cp::chan_clear}]
    set ring [tap_ring p [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}]]
    set rw [tap_ring_width]

    draw::new_cell $name
    draw::place $ring $gx1 $gy1
    set reach [dict create]
    set yv [expr {($gy1 + $gy2) / 2.0}]
    set xv [expr {$gx1 - $rw / 2.0}]
    draw::via1 $xv $yv
    draw::rect m2 [expr {$xv - $half}] [expr {$yv - $half}] [expr {[dict get $chan vss] + $half}] [expr {$yv + $half}]
    draw::via2 [dict get $chan vss] $yv
    dict lappend reach vss $yv
    foreach p $places {
        lassign $p cell dx dy map
        draw::place $cell $dx $dy
        set d [row::drawn $cell]
        lassign [dict get $d ring] rx1 ry1 rx2 ry2
        set rw [dict get $d ring_width]
        set o2 [dict get $d outer]
        dict for {port net} $map {
            if {$port in {VSS VDD}} {
                # a via on the ring's lower side, near its left end
                set off [expr {$port eq "VDD" || [dict get $d type] eq "n" ? 0 : $o2}]
                set xv [expr {$dx + $rx1 - $off + 0.5}]
                set yv [expr {$dy + $ry1 - $off - $rw/2.0}]
                draw::via1 $xv $yv
            } else {
                if {![dict exists $d ports $port]} { cp::fail "$cell has no port $port" }
                set xv [expr {$dx + $half}]
                set yv [expr {$dy + [dict get $d ports $port]}]
            }
            set xc [dict get $chan $net]
            draw::rect m2 [expr {$xc - $half}] [expr {$yv - $half}] [expr {$xv + $half}] [expr {$yv + $half}]
            draw::via2 $xc $yv
            dict lappend reach $net $yv
        }
    }
    dict for {net ys} $reach {
        set xc [dict get $chan $net]
        set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
        # a line with one connection (a port's own) still gets the metal3 area of M3.d
        set yb [expr {max($yb, $ya + 1.0)}]
        draw::rect m3 [expr {$xc - $half}] [expr {$ya - $half}] [expr {$xc + $half}] [expr {$yb + $half}]
        if {$net in $ports} {
            draw::port $net m3 [expr {$xc - $half}] [expr {$ya - $half}] [expr {$xc + $half}] [expr {$ya + $half}]
        }
    }
    select top cell
    return $name
}
