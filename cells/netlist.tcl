#!/usr/bin/env tclsh
# Writes the schematics of the cells whose sizes come from the hand analysis (design/sizes.tcl),
# from the circuits the tilers draw, apart from the layout code. Usage is in the README.

namespace eval nl {
    variable models {n sg13_lv_nmos p sg13_lv_pmos}
    variable out ""
}

proc nl::fail {msg} {
    puts stderr "netlist: $msg"
    exit 1
}

proc nl::um {v} { return [format %gu $v] }

# one device line; the body is the rail unless named
proc nl::dev {name type d g s w l {b ""} {m 1}} {
    variable models
    variable out
    if {$b eq ""} { set b [expr {$type eq "n" ? "VSS" : "VDD"}] }
    append out "X$name $d $g $s $b [dict get $models $type] w=[nl::um $w] l=[nl::um $l] ng=1[expr {$m > 1 ? " m=$m" : ""}]\n"
}

# A chain of n gates on g from node a to node b; inner nodes named after tag.
proc nl::chain {tag type g a b n w l {body ""}} {
    set prev $a
    for {set i 1} {$i <= $n} {incr i} {
        set next [expr {$i == $n ? $b : "${tag}_$i"}]
        nl::dev ${tag}_g$i $type $next $g $prev $w $l $body
        set prev $next
    }
}

# A sized composite d (par columns of ser gates) on gate g from node a to node b.
proc nl::comp {tag d g a b {body ""}} {
    set t [dict get $d type]
    if {[dict get $d ser] == 1} {
        nl::dev $tag $t $b $g $a [dict get $d w] [dict get $d l] $body [dict get $d par]
        return
    }
    for {set c 0} {$c < [dict get $d par]} {incr c} {
        nl::chain ${tag}_c$c $t $g $a $b [dict get $d ser] [dict get $d w] [dict get $d l] $body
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

# The subcells whose definitions a block's file carries before its own, in order.
proc nl::deps {cell} {
    set d {
        ota_cb {stack_n mirror_p_ota}
        ota_cb7 {stack_n_ota4 mirror_p_ota}
        ota_vc {stack_n_ota1 mirror_p_ota mirror_n_comb}
        bias {res_ref mirror_n_bias mirror_p_bias}
        biquad {res_ref mirror_n_bias mirror_p_bias bias dac stack_n stack_n_ota1 stack_n_ota4 mirror_p_ota mirror_n_comb
                ota_cb ota_cb7 ota_vc cap_int varactor}
    }
    return [expr {[dict exists $d $cell] ? [dict get $d $cell] : {}}]
}

proc nl::cell {cell sizes} {
    variable out
    set out "* generated by cells/netlist.tcl from design/sizes.tcl (make netlists); do not edit\n"
    foreach c [nl::deps $cell] {
        nl::body $c $sizes
        append out "\n"
    }
    nl::body $cell $sizes
    return $out
}

proc nl::body {cell sizes} {
    variable out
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
        stack_n { nl::stack stack_n $sizes ota2 "OTA2's" }
        stack_n_ota1 { nl::stack stack_n_ota1 $sizes ota1 "OTA1's" }
        stack_n_ota4 { nl::stack stack_n_ota4 $sizes ota4 "OTA4's" }
        mirror_n_comb {
            set d [nl::sz $sizes ota1 comb_ndiode]; set c [nl::sz $sizes ota1 comb_ncasc]
            set k [dict get [nl::sz $sizes ota1 comb_sink] par]
            nl::header [list "mirror_n_comb: OTA1's combiner sink, a cascoded NMOS mirror: IN the diode that the combiner" \
                "source feeds, OUT1 the combiners' common source. Columns [dict get $d par] : $k, each [dict get $d ser] gates on VB under" \
                "[dict get $c ser] on IN, W [dict get $d w] L [dict get $d l] um."]
            nl::mirror mirror_n_comb n [list [dict get $d par] $k] [dict get $d w] [dict get $d l] 1 [dict get $d ser] [dict get $c ser] 1
        }
        ota_cb { nl::ota_cb ota_cb $sizes ota2 stack_n "OTA2 and OTA3" }
        ota_cb7 { nl::ota_cb ota_cb7 $sizes ota4 stack_n_ota4 "OTA4, the damping OTA" }
        ota_vc { nl::ota_vc $sizes }
        bias { nl::bias $sizes }
        dac { nl::dac $sizes }
        biquad { nl::biquad $sizes }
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
        cap_2x2 - cap_4x4 - cap_int {
            nl::caparray $cell $sizes
        }
        res_ref {
            if {![dict exists $sizes resistor]} { nl::fail "design/sizes.tcl gives no resistor" }
            set r [dict get $sizes resistor]
            foreach k {squares w segments} {
                if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]] || [dict get $r $k] <= 0} {
                    nl::fail "the resistor: no positive number for $k"
                }
            }
            nl::resistor res_ref [dict get $r squares] [dict get $r w] [dict get $r segments]
        }
        varactor {
            if {![dict exists $sizes varactor w] || ![dict exists $sizes varactor l]} { nl::fail "design/sizes.tcl gives no varactor w and l" }
            set w [dict get $sizes varactor w]; set l [dict get $sizes varactor l]
            foreach v [list $w $l] { if {![string is double -strict $v]} { nl::fail "varactor: '$v' is not a number" } }
            nl::header [list "varactor: one sg13_lv_pmos of W $w L $l um in its own n-well, gate on NODE, source, drain" \
                "and well on VCTRL; its two dummies have gate, drain and source on VSS (the ptap ring), their well on VCTRL."]
            variable models
            append out ".subckt varactor NODE VCTRL VSS\n"
            append out "XV VCTRL NODE VCTRL VCTRL [dict get $models p] w=[nl::um $w] l=[nl::um $l] ng=1\n"
            append out "XDUM VSS VSS VSS VCTRL [dict get $models p] w=[nl::um $w] l=[nl::um $l] ng=1 m=2\n"
            append out ".ends\n"
        }
        default { nl::fail "no generator for cell '$cell'" }
    }
}

# A cap array: each group's units in parallel, top plate first, and the ring's dummies with
# both plates on VSS.
proc nl::caparray {cell sizes} {
    variable out
    if {![dict exists $sizes design cap_unit]} { nl::fail "design/sizes.tcl gives no cap_unit" }
    set u [dict get $sizes design cap_unit]
    foreach k {side units_per_integrator rows cols} {
        if {![dict exists $u $k] || ![string is double -strict [dict get $u $k]]} { nl::fail "cap_unit: no number for $k" }
    }
    set s [nl::um [dict get $u side]]
    if {$cell eq "cap_int"} {
        set rows [dict get $u rows]; set cols [dict get $u cols]
        set n [dict get $u units_per_integrator]
        if {$rows * $cols != 2 * $n} { nl::fail "cap_unit: $rows x $cols units don't hold two groups of $n" }
        nl::header [list "cap_int: the integrators' caps, C1 and C2 of $n units each, interleaved by columns A B B A" \
            "in $rows rows of $cols, inside a ring of dummy units."]
        append out ".subckt cap_int C1 C2 VSS\n"
        append out "XC1 C1 VSS cap_cmim w=$s l=$s m=$n\n"
        append out "XC2 C2 VSS cap_cmim w=$s l=$s m=$n\n"
    } else {
        set rows [expr {$cell eq "cap_2x2" ? 2 : 4}]
        set cols $rows
        nl::header [list "$cell: the cap tiler's proof cell, $rows x $cols units of one group inside a ring of dummy units."]
        append out ".subckt $cell A VSS\n"
        append out "XA A VSS cap_cmim w=$s l=$s m=[expr {$rows * $cols}]\n"
    }
    append out "XDUM VSS VSS cap_cmim w=$s l=$s m=[expr {($rows + 2) * ($cols + 2) - $rows * $cols}]\n"
    append out ".ends\n"
}

# A series current-division stack with its diode (reference design, Fig. 4), from an OTA's
# sizes: the diode's columns and the stack's one chain (split at n1), every gate on IN.
proc nl::stack {name sizes block whose} {
    variable out
    set d [nl::sz $sizes $block ndiode]; set s [nl::sz $sizes $block nstack]
    set w [dict get $d w]; set l [dict get $d l]
    set g [dict get $d par]; set sd [dict get $d ser]; set ss [dict get $s ser]
    nl::header [list "$name: $whose series current-division stack with its diode (reference design, Fig. 4), every gate" \
        "on IN: the diode, $g columns of $sd gates in series, drain IN; the stack, one chain of $ss gates (split at n1)," \
        "drain OUT. I(OUT) = I(IN) $sd / ($g x $ss), 1/[format %g [expr {double($g) * $ss / $sd}]] by count."]
    append out ".subckt $name IN OUT S VSS\n"
    for {set c 0} {$c < $g} {incr c} { nl::chain d_c${c} n IN S IN $sd $w $l }
    set sa [expr {$ss / 2}]
    nl::chain s_a n IN S n1 $sa $w $l
    nl::chain s_b n IN n1 OUT [expr {$ss - $sa}] $w $l
    nl::dummies n $w $l 2
    append out ".ends\n"
}

# The input pair and the output of an OTA: A (gate on the inverting side) feeds side a's
# stack, whose output the PMOS mirror turns to source OUT; B feeds side b's stack, which
# sinks OUT. The pair's n-well is on `well`.
proc nl::ota_core {sizes block ga gb stack {well TAIL}} {
    variable out
    set p [nl::sz $sizes $block pair]
    nl::comp A $p $ga TAIL da $well
    nl::comp B $p $gb TAIL db $well
    append out "Xsa da oa VSS VSS $stack\n"
    append out "Xsb db OUT VSS VSS $stack\n"
    append out "Xpm oa OUT VDD VDD VSS mirror_p_ota\n"
}

proc nl::ota_cb {name sizes block stack what} {
    variable out
    set g [dict get $sizes design slices $block]
    set p [nl::sz $sizes $block pair]
    set d [nl::sz $sizes $block ndiode]
    set s [nl::sz $sizes $block nstack]
    nl::header [list "$name: the current-biased OTA (reference design, Fig. 4) of $g slices, for $what." \
        "TAIL takes the tail current from the bias line's mirror. The PMOS pair, [dict get $p par] units of W [dict get $p w] L [dict get $p l] um" \
        "a side in its own n-well on TAIL, feeds on each side an NMOS series division stack ($stack: a diode of" \
        "[dict get $d par] columns of [dict get $d ser] units and a chain of [dict get $s ser] units, all gated by the diode's drain): side a's output" \
        "through the PMOS mirror sources OUT, side b's sinks it, so I(OUT) = gm (V(INP) - V(INN)) with gm the pair's" \
        "over the division ratio. Each pair drain sits one diode Vgs over VSS."]
    append out ".subckt $name INP INN OUT TAIL VDD VSS\n"
    nl::ota_core $sizes $block INN INP $stack
    append out ".ends\n"
}

# OTA1: the voltage-combiner-biased OTA (reference design, Figs. 2 and 3). Each side's
# combiner is a follower (gate on its input) over a common-source device (gate on the other
# input) that shares its source with the other side's; so v(vo1) = (1 + gmB / gmA) v(INP)
# differentially, and the pair takes its gates from vo1 and vo2.
proc nl::ota_vc {sizes} {
    variable out
    set g [dict get $sizes design slices ota1]
    set p [nl::sz $sizes ota1 pair]
    set fa [nl::sz $sizes ota1 comb_follow]; set cs [nl::sz $sizes ota1 comb_cs]
    set inj [nl::sz $sizes ota1 comb_inject]
    nl::header [list "ota_vc: OTA1, the voltage-combiner-biased OTA (reference design, Figs. 2 and 3), of $g slices." \
        "Two cross-coupled voltage combiners: followers XFA1 (gate INP) and XFA2 (gate INN), W [dict get $fa w] L [dict get $fa l] um x [dict get $fa par]," \
        "drains at VDD, over chains of [dict get $cs ser] units W [dict get $cs w] L [dict get $cs l] um with gates on the other input and one" \
        "common source, which mirror_n_comb sinks at a multiple of the current that COMB (the bias line's combiner source)" \
        "feeds it. A PMOS source on LINE ([dict get $inj par] columns of [dict get $inj ser] units W [dict get $inj w] L [dict get $inj l] um) feeds each output, so the" \
        "common-source device carries more than the follower: A_vc = (gmA + gmB) / (gmA + gmbA) is near 2 although the" \
        "follower's body is on VSS." \
        "Their outputs vo1 and vo2 drive the PMOS pair ([dict get $p par] units of W [dict get $p w] L [dict get $p l] um a side, in an n-well" \
        "on VDD), whose division and output are those of the current-biased OTA (stack_n_ota1). The combiners' outputs sit" \
        "0.17 V under vcm at ss 0 C, and the well's reverse bias lifts the pair's source by about 45 mV there, which adds" \
        "to the pair's |Vds| over its drains (one diode Vgs over VSS)." \
        "Every current comes from the trimmed bias line: TAIL the pair's, COMB and LINE the combiners'."]
    append out ".subckt ota_vc INP INN OUT TAIL COMB LINE VDD VSS\n"
    nl::comp FA1 $fa INP vo1 VDD
    nl::comp FA2 $fa INN vo2 VDD
    nl::comp CS1 $cs INN ncs vo1
    nl::comp CS2 $cs INP ncs vo2
    nl::comp INJ1 $inj LINE VDD vo1
    nl::comp INJ2 $inj LINE VDD vo2
    append out "Xcm COMB ncs VSS cvb VSS mirror_n_comb\n"
    nl::ota_core $sizes ota1 vo2 vo1 stack_n_ota1 VDD
    append out ".ends\n"
}

# The bias: the rppd constant-gm reference, its start-up, its NMOS mirror row (the
# reference's mirror, the start-up's column and the DAC's units) and the bias line's PMOS
# mirror (the OTAs' tails and OTA1's combiner source).
proc nl::bias {sizes} {
    variable out
    set p1 [nl::sz $sizes bias ref_p1]; set pk [nl::sz $sizes bias ref_pk]
    set pd [nl::sz $sizes bias startup_pdiode]; set kick [nl::sz $sizes bias startup_kick]
    if {![dict exists $sizes design startup_pdiodes]} { nl::fail "design/sizes.tcl gives no startup_pdiodes" }
    set npd [dict get $sizes design startup_pdiodes]
    nl::header [list "bias: the rppd constant-gm reference in weak inversion, I = n UT ln K / R with K = [dict get $pk par]: XP1 (diode," \
        "W [dict get $p1 w] L [dict get $p1 l] um) and XPK ([dict get $pk par] units, its source through res_ref), each in its own n-well on its" \
        "source, over the cascoded NMOS mirror row mirror_n_bias (diode on nd, mirror to pg). Start-up: the row's" \
        "column OUT2 pulls su down through $npd PMOS diodes from VDD; while the reference is off, su rises and the" \
        "kick chain ([dict get $kick ser] units, gate su) pulls pg down. The row's OUT3 to OUT7 are the DAC's units (UN0, UB0" \
        "to UB3); LINE is the bias line's PMOS diode, whose mirror gives the tails T1 to T4 and COMB."]
    append out ".subckt bias LINE UN0 UB0 UB1 UB2 UB3 T1 T2 T3 T4 COMB VDD VSS\n"
    append out "Xr VDD rs VSS res_ref\n"
    nl::comp P1 $p1 pg VDD pg VDD
    nl::comp PK $pk pg rs nd rs
    append out "Xmn nd pg su UN0 UB0 UB1 UB2 UB3 VSS vb VSS mirror_n_bias\n"
    append out "Xmp LINE T1 T2 T3 T4 COMB VDD VDD VSS mirror_p_bias\n"
    set prev VDD
    for {set i 1} {$i <= $npd} {incr i} {
        set next [expr {$i == $npd ? "su" : "sp_$i"}]
        nl::comp SPD$i $pd $next $prev $next
        set prev $next
    }
    nl::comp KICK $kick su VSS pg
    append out ".ends\n"
}

# The DAC's steering: each unit group (N0 always on, then 1, 2, 4 and 8 units) has a pair of
# switches, one into LINE and one to VDD, a switch a unit; the code's bits are static CMOS
# levels, inverted in the cell.
proc nl::dac {sizes} {
    variable out
    set sw [nl::sz $sizes dac switch]
    set ip [nl::sz $sizes dac inv_p]; set in [nl::sz $sizes dac inv_n]
    set n0 [dict get $sizes design n0]; set bits [dict get $sizes design bits]
    nl::header [list "dac: the 4-bit binary DAC's current steering, I(LINE) = I_u (N0 + code), N0 = $n0. Each unit group of the bias's" \
        "NMOS row (UN0: N0 units; UB0 to UB3: 1, 2, 4, 8) has a switch into LINE and one to VDD, a switch of W [dict get $sw w] L [dict get $sw l] um" \
        "a unit; N0's pair is held on. Bit k's inverter (PMOS W [dict get $ip w] L [dict get $ip l] um over [dict get $in ser] NMOS units) makes bn_k."]
    append out ".subckt dac LINE UN0 UB0 UB1 UB2 UB3 B0 B1 B2 B3 VDD VSS\n"
    set w [dict get $sw w]; set l [dict get $sw l]
    nl::dev SON0 n LINE VDD UN0 $w $l "" [expr {$n0 * [dict get $sw par]}]
    nl::dev SOFF0 n VDD VSS UN0 $w $l "" [expr {$n0 * [dict get $sw par]}]
    for {set k 0} {$k < $bits} {incr k} {
        set m [expr {(1 << $k) * [dict get $sw par]}]
        nl::dev SON[expr {$k + 1}] n LINE B$k UB$k $w $l "" $m
        nl::dev SOFF[expr {$k + 1}] n VDD bn_$k UB$k $w $l "" $m
        nl::comp IP$k $ip B$k VDD bn_$k
        nl::comp IN$k $in B$k VSS bn_$k
    }
    append out ".ends\n"
}

proc nl::biquad {sizes} {
    variable out
    if {![dict exists $sizes design largest_load]} { nl::fail "design/sizes.tcl gives no largest_load" }
    set ld [dict get $sizes design largest_load]
    nl::header [list "biquad: the Gm-C Tow-Thomas low-pass. OTA1 (ota_vc) drives bp from inp - inn; OTA2 (ota_cb)" \
        "integrates bp onto lp; OTA3 (ota_cb) feeds lp back to bp; OTA4 (ota_cb7) damps bp. C1 (bp) and C2 (lp) are" \
        "cap_int's two groups, each node has a varactor on vctrl, and bias and dac set every tail from the code b3..b0." \
        "Largest load (the hand analysis's, Q inside 0.6 to 0.8 with its 3-sigma mismatch at every corner):" \
        "[format %.3g [expr {[dict get $ld lp_f] * 1e12}]] pF on lp, [format %.3g [expr {[dict get $ld bp_f] * 1e12}]] pF on bp, [format %.3g [expr {[dict get $ld lp_dc_a] * 1e12}]] pA DC on lp."]
    append out ".subckt biquad vdd vss inp inn vcm lp bp vctrl b0 b1 b2 b3\n"
    append out "Xbias line un0 ub0 ub1 ub2 ub3 t1 t2 t3 t4 comb vdd vss bias\n"
    append out "Xdac line un0 ub0 ub1 ub2 ub3 b0 b1 b2 b3 vdd vss dac\n"
    append out "Xota1 inp inn bp t1 comb line vdd vss ota_vc\n"
    append out "Xota2 bp vcm lp t2 vdd vss ota_cb\n"
    append out "Xota3 vcm lp bp t3 vdd vss ota_cb\n"
    append out "Xota4 vcm bp bp t4 vdd vss ota_cb7\n"
    append out "Xcap bp lp vss cap_int\n"
    append out "Xvar1 bp vctrl vss varactor\n"
    append out "Xvar2 lp vctrl vss varactor\n"
    append out ".ends\n"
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
    if {![llength $cells]} { set cells {mirror_n_124 mirror_p_ota mirror_p_bias mirror_n_bias stack_n chargepump cap_2x2 cap_4x4 cap_int res_ref varactor
                                      stack_n_ota1 stack_n_ota4 mirror_n_comb ota_cb ota_cb7 ota_vc bias dac biquad} }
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
