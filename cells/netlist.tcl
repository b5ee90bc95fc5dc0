#!/usr/bin/env tclsh
# netlist.tcl: writes the schematics of the cells whose sizes come from the hand analysis
# (design/sizes.tcl), from the circuits that the tilers' headers describe (ports, devices
# and the nodes of their series chains), apart from the layout code.
#
#   tclsh cells/netlist.tcl ?-sizes FILE? ?-o DIR? ?CELL ...?     (make netlists)
#
# Writes DIR/CELL.spice (default cells/) for each CELL named, or for all of: mirror_n_124,
# mirror_p_ota, mirror_p_bias, mirror_n_bias, stack_n, chargepump, res_ref. Each file's first line
# says it is generated. Exits 1 with a message on a missing or garbled sizes file or an
# unknown cell.
#
# Devices are written one gate a device (ng=1), a series chain as its gates with the nodes
# between them; a unit split in two halves (where a mirror holds an odd unit count) has its
# halves joined through one node a device (n1_k; n2_k in its cascode), as the mirror tiler
# draws it. Dummies (gate, drain and source on the rail) are written as one line each kind.

namespace eval nl {
    variable models {n sg13_lv_nmos p sg13_lv_pmos}
    variable out ""
}

proc nl::fail {msg} {
    puts stderr "netlist: $msg"
    exit 1
}

proc nl::um {v} { return [format %gu $v] }

# one device line
proc nl::dev {name type d g s w l} {
    variable models
    variable out
    set b [expr {$type eq "n" ? "VSS" : "VDD"}]
    append out "X$name $d $g $s $b [dict get $models $type] w=[nl::um $w] l=[nl::um $l] ng=1\n"
}

# A chain of n gates on g from node a to node b; inner nodes named after tag.
proc nl::chain {tag type g a b n w l} {
    set prev $a
    for {set i 1} {$i <= $n} {incr i} {
        set next [expr {$i == $n ? $b : "${tag}_$i"}]
        nl::dev ${tag}_g$i $type $next $g $prev $w $l
        set prev $next
    }
}

proc nl::dummies {type w l m} {
    variable models
    variable out
    set r [expr {$type eq "n" ? "VSS" : "VDD"}]
    append out "XDUM $r $r $r $r [dict get $models $type] w=[nl::um $w] l=[nl::um $l] ng=1 m=$m\n"
}

# A mirror row as layout/tile_mirror.tcl describes it: ratio (unit counts, the first the
# reference IN), units of `fingers` fingers or `series` gates (+ `cascode` gates).
proc nl::mirror {name type ratio w l fingers series cascode rows} {
    variable out
    set split 0
    foreach n $ratio { if {$n % 2} { set split 1 } }
    set ports [list IN]
    for {set k 1} {$k < [llength $ratio]} {incr k} { lappend ports OUT$k }
    lappend ports S
    if {$cascode} { lappend ports VB }
    lappend ports {*}[expr {$type eq "n" ? "VSS" : "VDD VSS"}]
    append out ".subckt $name [join $ports]\n"
    set k 0
    foreach n $ratio {
        set o [expr {$k == 0 ? "IN" : "OUT$k"}]
        set gb [expr {$cascode ? "VB" : "IN"}]
        set z [expr {$cascode ? ($k == 0 ? "VB" : "z$k") : $o}]
        if {$series == 1} {
            # fingers in parallel: every finger a device from S to the output
            for {set f 0} {$f < $n * $fingers} {incr f} { nl::dev d${k}_f$f $type $o $gb S $w $l }
        } else {
            for {set c 0} {$c < $n} {incr c} {
                if {$split} {
                    set h [expr {$series / 2}]
                    nl::chain d${k}_c${c}_a $type $gb S n1_$k $h $w $l
                    nl::chain d${k}_c${c}_b $type $gb n1_$k $z $h $w $l
                    if {$cascode} {
                        set hc [expr {$cascode / 2}]
                        nl::chain d${k}_c${c}_ca $type IN $z n2_$k $hc $w $l
                        nl::chain d${k}_c${c}_cb $type IN n2_$k $o $hc $w $l
                    }
                } else {
                    nl::chain d${k}_c${c} $type $gb S $z $series $w $l
                    if {$cascode} { nl::chain d${k}_c${c}_c $type IN $z $o $cascode $w $l }
                }
            }
        }
        incr k
    }
    nl::dummies $type $w $l [expr {2 * $rows * ($cascode ? 2 : 1)}]
    append out ".ends\n"
}

# A serpentine resistor as layout/resistor.tcl describes it: n rppd segments in series from
# PLUS to MINUS, each squares w / n long on the 5 nm grid, their bodies on VSS; the shorted
# dummies are left out.
proc nl::resistor {name squares w n} {
    variable out
    set l [expr {round($squares * $w / $n / 0.005) * 0.005}]
    nl::header [list "$name: the reference's rppd resistor, $n segments of W $w um and L [format %g $l] um in series" \
        "([format %.1f [expr {$n * $l / $w}]] squares); a dummy segment at each end, shorted to VSS, is not listed."]
    append out ".subckt $name PLUS MINUS VSS\n"
    set prev PLUS
    for {set i 1} {$i <= $n} {incr i} {
        set next [expr {$i == $n ? "MINUS" : "r_$i"}]
        append out "XR$i $prev $next VSS rppd w=[nl::um $w] l=[nl::um $l]\n"
        set prev $next
    }
    append out ".ends\n"
}

proc nl::header {lines} {
    variable out
    foreach l $lines { append out "* $l\n" }
}

proc nl::sz {sizes block dev} {
    if {![dict exists $sizes devices $block $dev]} { nl::fail "design/sizes.tcl gives no device $dev in block $block" }
    set d [dict get $sizes devices $block $dev]
    foreach k {w l par ser} {
        if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { nl::fail "device $block $dev: no number for $k" }
    }
    return $d
}

proc nl::cell {cell sizes} {
    variable out
    set out "* generated by cells/netlist.tcl from design/sizes.tcl (make netlists); do not edit\n"
    switch -- $cell {
        mirror_n_124 {
            nl::header {
                "mirror_n_124: the mirror tiler's fixed proof cell, NMOS 1:2:4, W = 2 um, L = 2 um,"
                "two fingers a unit (drawn as one-finger half-units, the counts being odd)."
            }
            nl::mirror mirror_n_124 n {1 2 4} 2.0 2.0 2 1 0 1
        }
        mirror_p_ota {
            set d [nl::sz $sizes ota2 pdiode]; set o [nl::sz $sizes ota2 pout]
            nl::header [list "mirror_p_ota: the OTAs' PMOS output mirror (pdiode : pout), 1:1, each a column of" \
                "[dict get $d ser] gates W [dict get $d w] L [dict get $d l] um in series (two half-chains)."]
            nl::mirror mirror_p_ota p [list [dict get $d par] [dict get $o par]] [dict get $d w] [dict get $d l] 1 [dict get $d ser] 0 1
        }
        mirror_p_bias {
            set d [nl::sz $sizes bias line_diode]
            set r [list [dict get $d par]]
            foreach k {ota1 ota2 ota3 ota4} { lappend r [dict get [nl::sz $sizes $k tail] par] }
            lappend r [dict get [nl::sz $sizes bias combiner_source] par]
            nl::header [list "mirror_p_bias: the bias line's PMOS mirror: IN the line's diode; OUT1 to OUT4 the tails of" \
                "OTA1 to OTA4; OUT5 OTA1's combiner sources. Columns $r of [dict get $d ser] gates W [dict get $d w] L [dict get $d l] um" \
                "in series, each drawn as two half-chains; four rows."]
            nl::mirror mirror_p_bias p $r [dict get $d w] [dict get $d l] 1 [dict get $d ser] 0 4
        }
        mirror_n_bias {
            set d [nl::sz $sizes bias ref_ndiode]; set c [nl::sz $sizes bias ref_ncasc_in]
            set u [dict get [nl::sz $sizes dac unit] par]
            set r [list [dict get $d par] [dict get [nl::sz $sizes bias ref_nmirror] par] [dict get [nl::sz $sizes bias startup_mirror] par]]
            lappend r [expr {[dict get $sizes design n0] * $u}]
            for {set b 0} {$b < [dict get $sizes design bits]} {incr b} { lappend r [expr {(1 << $b) * $u}] }
            nl::header [list "mirror_n_bias: the reference's cascoded NMOS mirror: IN the reference's diode (its drain on IN," \
                "its bottom chains' on VB); OUT1 its mirror; OUT2 the start-up's column; OUT3 the DAC's N0 units," \
                "OUT4 to OUT7 its b0 to b3 units. Columns $r, each [dict get $d ser] gates on VB under [dict get $c ser] on IN," \
                "W [dict get $d w] L [dict get $d l] um, drawn as two half-columns."]
            nl::mirror mirror_n_bias n $r [dict get $d w] [dict get $d l] 1 [dict get $d ser] [dict get $c ser] 1
        }
        stack_n {
            set d [nl::sz $sizes ota2 ndiode]; set ci [nl::sz $sizes ota2 ncasc_in]
            set s [nl::sz $sizes ota2 nstack]; set co [nl::sz $sizes ota2 ncasc_out]
            set w [dict get $d w]; set l [dict get $d l]
            nl::header [list "stack_n: OTA2's series current-division stack with its diode (reference design, Fig. 4):" \
                "the diode, [dict get $d par] columns of [dict get $d ser] gates on VB (drain VB) under [dict get $ci ser] on IN (drain IN);" \
                "the stack, one chain of [dict get $s ser] gates on VB (split at n1) under [dict get $co ser] on IN, drain OUT."]
            append out ".subckt stack_n IN VB OUT S VSS\n"
            for {set c 0} {$c < [dict get $d par]} {incr c} {
                nl::chain d_c${c} n VB S VB [dict get $d ser] $w $l
                nl::chain d_c${c}_c n IN VB IN [dict get $ci ser] $w $l
            }
            set sb [dict get $s ser]
            set sa [expr {$sb / 2}]
            nl::chain s_a n VB S n1 $sa $w $l
            nl::chain s_b n VB n1 Z [expr {$sb - $sa}] $w $l
            nl::chain s_c n IN Z OUT [dict get $co ser] $w $l
            nl::dummies n $w $l 2
            append out ".ends\n"
        }
        chargepump {
            set nd [nl::sz $sizes chargepump ndiode]; set nc [nl::sz $sizes chargepump ncasc]
            set pd [nl::sz $sizes chargepump pdiode]
            set sp [nl::sz $sizes chargepump steer_p]; set sn [nl::sz $sizes chargepump steer_n]
            set ip [nl::sz $sizes chargepump inv_p]; set in [nl::sz $sizes chargepump inv_n]
            set k [dict get $nd par]; set kp [dict get $pd par]
            nl::header {
                "chargepump: matched up (PMOS) and down (NMOS) current sources with current-steering switches."
                "ibias enters a cascoded NMOS diode; its 1:1:1 row gives the down source (n) and the PMOS"
                "diode's feed; the PMOS 1:1 row gives the up source (p). A PMOS pair steers p to out (gate"
                "upb) or to vss (gate up); an NMOS pair steers n from out (gate dn) or from vdd (gate dnb);"
                "two CMOS inverters make upb and dnb. up and dn are static CMOS levels, active high."
            }
            nl::mirror chargepump_mirror_n n [list $k $k $k] [dict get $nd w] [dict get $nd l] 1 [dict get $nd ser] [dict get $nc ser] 1
            nl::mirror chargepump_mirror_p p [list $kp $kp] [dict get $pd w] [dict get $pd l] 1 [dict get $pd ser] 0 1
            foreach {cell t d} [list chargepump_steer_p p $sp chargepump_steer_n n $sn chargepump_inv_p p $ip chargepump_inv_n n $in] {
                set ports [expr {$t eq "n" ? "GA GB DA DB S VSS" : "GA GB DA DB S VDD VSS"}]
                append out ".subckt $cell $ports\n"
                for {set i 0} {$i < [dict get $d par]} {incr i} {
                    nl::dev A$i $t DA GA S [dict get $d w] [dict get $d l]
                    nl::dev B$i $t DB GB S [dict get $d w] [dict get $d l]
                }
                nl::dummies $t [dict get $d w] [dict get $d l] 2
                append out ".ends\n"
            }
            append out ".subckt chargepump up dn ibias out vdd vss\n"
            append out "Xmn ibias n feed vss vb vss chargepump_mirror_n\n"
            append out "Xmp feed p vdd vdd vss chargepump_mirror_p\n"
            append out "Xsp upb up out vss p vdd vss chargepump_steer_p\n"
            append out "Xsn dn dnb out vdd n vss chargepump_steer_n\n"
            append out "Xip up dn upb dnb vdd vdd vss chargepump_inv_p\n"
            append out "Xin up dn upb dnb vss vss chargepump_inv_n\n"
            append out ".ends\n"
        }
        res_ref {
            if {![dict exists $sizes resistor]} { nl::fail "design/sizes.tcl gives no resistor" }
            set r [dict get $sizes resistor]
            foreach k {squares w} {
                if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]] || [dict get $r $k] <= 0} {
                    nl::fail "the resistor: no positive number for $k"
                }
            }
            nl::resistor res_ref [dict get $r squares] [dict get $r w] 80
        }
        default { nl::fail "no generator for cell '$cell'" }
    }
    return $out
}

proc nl::main {argv} {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname $here]
    set sfile [file join $root design sizes.tcl]
    set dir $here
    set cells {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -sizes { set sfile [lindex $argv [incr i]] }
            -o { set dir [lindex $argv [incr i]] }
            default { lappend cells $a }
        }
    }
    if {![llength $cells]} { set cells {mirror_n_124 mirror_p_ota mirror_p_bias mirror_n_bias stack_n chargepump res_ref} }
    if {![file readable $sfile]} { nl::fail "can't read the sizes $sfile" }
    if {[catch {source $sfile} msg] || ![info exists sizes]} { nl::fail "the sizes $sfile can't be read: [expr {[info exists msg] ? $msg : {no dict sizes}}]" }
    if {[catch {dict size $sizes}] || ![dict exists $sizes devices] || ![dict exists $sizes design]} {
        nl::fail "the sizes $sfile hold no design and devices"
    }
    foreach c $cells {
        set text [nl::cell $c $sizes]
        set f [open [file join $dir $c.spice] w]
        puts -nonewline $f $text
        close $f
        puts "netlist: wrote [file join $dir $c.spice]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    nl::main $argv
}
