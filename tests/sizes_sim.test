# The hand analysis compared with simulation. The sizes file (env SIZES_FILE, default
# design/sizes.tcl; a relative name is taken from the project's root) sets `sizes`, a dict
# whose key `pred` holds prediction points, a name each. Every point is simulated in
# ngspice (one deck, one folder and one thread a point, under build/tests/sizes_sim/NAME/)
# and test sizes-sim-NAME passes when each compared figure is within the point's tol:
# abs(simulated/predicted - 1) <= tol, with the same sign. A table of the figures is printed.
# Kinds of point (voltages absolute in V, currents in A, W and L in um; NMOS source and
# bulk at 0 V, PMOS source and well at vdd = 1.2 V; a composite is `par` parallel columns,
# each of `ser` unit devices in series with one common gate):
#   device  corner temp type unit{w l} par ser vgs vds id gm tol   (|Vgs|, |Vds| from the rail;
#           gm by a symmetric difference of +-1 mV in Vgs)
#   mirror  corner temp type unit{w l} diode{par ser ?w?} out{par ser ?w?} iin vout ratio tol
#           (iin into the NMOS diode's drain from vdd, or out of the PMOS diode's drain to
#           ground; the output's drain held at vout; ratio = I_out / iin; a `w` inside diode
#           or out gives that composite its own unit width, as the series stack's diode has)
#   cmirror corner temp type unit{w l} diode{..} casc_in{..} out{..} casc_out{..} iin vout ratio tol
#           (a cascoded mirror: iin enters node X, the diode-connected cascode casc_in from
#           X to Y, the diode from Y to the rail with its gate on Y; the output composite's
#           gate on Y, the output cascode's gate on X and its drain held at vout)
#   leak    corner temp type unit{w l} par ser vds i0 tol   (drain current at Vgs = 0)
#   gate    corner temp type w l vg vwell ig tol   (one device; source, drain and bulk at
#           vwell; ig the current into the gate pin, signed)
# Then the tests of the reader, the parser of ngspice's output and the comparison, with no
# simulation: each just inside or just past a limit, in both signs, and broken inputs.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::vdd 1.2
set ::spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set ::simdir [file join $::testdir sizes_sim]
set ::cases [file join $::root tests cases sizes]

# ---------------------------------------------------------------------------------------
# The reader.

# Fields of each kind; a field named in ::subfields is itself a dict of those fields.
set ::kinds {
    device {corner temp type unit par ser vgs vds id gm tol}
    mirror {corner temp type unit diode out iin vout ratio tol}
    cmirror {corner temp type unit diode casc_in out casc_out iin vout ratio tol}
    leak   {corner temp type unit par ser vds i0 tol}
    gate   {corner temp type w l vg vwell ig tol}
}
set ::subfields {unit {w l} diode {par ser} out {par ser} casc_in {par ser} casc_out {par ser}}
# The predicted figures of each kind (compared with the simulated ones of the same name).
set ::figures {device {id gm} mirror ratio cmirror ratio leak i0 gate ig}

proc sizes_file {} {
    if {[info exists ::env(SIZES_FILE)] && $::env(SIZES_FILE) ne ""} {
        return [file join $::root $::env(SIZES_FILE)]
    }
    return [file join $::root design sizes.tcl]
}

proc is_num {v} { string is double -strict $v }

# Check one field's value; an error names what is wrong.
proc check_value {field v} {
    switch -- $field {
        corner { if {$v ni {tt ff ss sf fs}} { error "corner $v is not one of tt ff ss sf fs" } }
        type   { if {$v ni {n p}} { error "type $v is not n or p" } }
        par - ser {
            if {![string is integer -strict $v] || $v < 1} { error "$field $v is not a count >= 1" }
        }
        w - l {
            if {![is_num $v] || $v <= 0} { error "$field $v is not a length > 0 (um)" }
        }
        vgs - vds - vout - vg - vwell {
            if {![is_num $v] || $v < 0 || $v > $::vdd} { error "$field $v is not a voltage in 0..$::vdd V" }
        }
        temp { if {![is_num $v]} { error "temp $v is not a number" } }
        tol  { if {![is_num $v] || $v <= 0} { error "tol $v is not a number > 0" } }
        iin  { if {![is_num $v] || $v <= 0} { error "iin $v is not a current > 0" } }
        default {
            # a predicted figure: relative comparison needs a non-zero number
            if {![is_num $v] || $v == 0} { error "$field $v is not a non-zero number" }
        }
    }
}

proc check_entry {name e} {
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "pred entry name \"$name\" is not a folder name" }
    if {[catch {dict size $e}]} { error "pred $name is not a dict" }
    if {![dict exists $e kind]} { error "pred $name has no kind" }
    set kind [dict get $e kind]
    if {![dict exists $::kinds $kind]} {
        error "pred $name: unknown kind \"$kind\" (known: [join [dict keys $::kinds] {, }])"
    }
    foreach f [dict get $::kinds $kind] {
        if {![dict exists $e $f]} { error "pred $name ($kind) lacks field $f" }
        set v [dict get $e $f]
        if {[dict exists $::subfields $f]} {
            if {[catch {dict size $v}]} { error "pred $name: $f is not a dict" }
            foreach s [dict get $::subfields $f] {
                if {![dict exists $v $s]} { error "pred $name ($kind) lacks field $f.$s" }
                if {[catch {check_value $s [dict get $v $s]} m]} { error "pred $name: $f.$m" }
            }
            if {$f in {diode out casc_in casc_out} && [dict exists $v w] && [catch {check_value w [dict get $v w]} m]} {
                error "pred $name: $f.$m"
            }
        } elseif {[catch {check_value $f $v} m]} {
            error "pred $name: $m"
        }
    }
}

# The `pred` dict of a sizes file, read in a safe interpreter (at most 10^6 commands).
proc sizes_read {file} {
    if {![file exists $file]} { error "no sizes file $file" }
    set text [slurp $file]
    set i [interp create -safe]
    interp limit $i command -value 1000000
    set r [catch {interp eval $i $text} m]
    if {$r == 1} { interp delete $i; error "$file: $m" }
    set r [catch {interp eval $i {set sizes}} sizes]
    interp delete $i
    if {$r} { error "$file does not set sizes" }
    if {[catch {dict size $sizes}]} { error "$file: sizes is not a dict" }
    if {![dict exists $sizes pred]} { error "$file: sizes has no pred" }
    set pred [dict get $sizes pred]
    if {[catch {dict size $pred} n] || $n == 0} { error "$file: pred is not a dict of entries" }
    dict for {name e} $pred {
        if {[catch {check_entry $name $e} m]} { error "$file: $m" }
    }
    return $pred
}

# ---------------------------------------------------------------------------------------
# The decks.

proc num {x} { format %.9g $x }

# The lines of a composite: P parallel columns of S unit devices in series, drain d, gate g,
# source s, bulk b. The P columns are alike, so their inner nodes sit at the same voltages
# and one column of devices with m=P carries the same current.
proc composite {prefix type unit par ser d g s b} {
    set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set w [num [dict get $unit w]]; set l [num [dict get $unit l]]
    set lines {}
    set top $d
    for {set k 1} {$k <= $ser} {incr k} {
        set bot [expr {$k == $ser ? $s : "${prefix}_$k"}]
        lappend lines "x${prefix}$k $top $g $bot $b $model w=${w}u l=${l}u m=$par"
        set top $bot
    }
    return [join $lines \n]
}

# The text of the deck of one entry. Each figure is printed as `FIG name value`.
proc deck {name e} {
    set kind [dict get $e kind]
    set type [dict get $e type]
    set vdd [num $::vdd]
    set rail [expr {$type eq "n" ? 0 : "vdd"}]
    # sign that turns a drain source's branch current into the drain current: into the NMOS
    # drain, out of the PMOS drain
    set sg [expr {$type eq "n" ? -1 : 1}]
    set t "* sizes_sim deck for pred entry $name ($kind), written by tests/sizes_sim.test.\n"
    append t ".lib cornerMOSlv.lib mos_[dict get $e corner]\n"
    append t ".option temp=[num [dict get $e temp]]\n"
    append t "vdd vdd 0 dc $vdd\n"
    set ctl {}
    switch -- $kind {
        device - leak {
            set vgs [expr {$kind eq "leak" ? 0.0 : [dict get $e vgs]}]
            set vds [dict get $e vds]
            if {$type eq "n"} {
                set vg $vgs; set vd $vds
            } else {
                set vg [expr {$::vdd - $vgs}]; set vd [expr {$::vdd - $vds}]
            }
            append t "vg g 0 dc [num $vg]\nvd d 0 dc [num $vd]\n"
            append t [composite c $type [dict get $e unit] [dict get $e par] [dict get $e ser] d g $rail $rail] \n
            if {$kind eq "leak"} {
                lappend ctl "op" "let i0 = $sg*vd#branch" {echo "FIG i0 $&i0"}
            } else {
                # three points, gate 1 mV below, at and above vg; gm from the outer two
                lappend ctl "dc vg [num [expr {$vg - 1e-3}]] [num [expr {$vg + 1e-3}]] 1e-3" \
                    "let i = $sg*vd#branch" \
                    "let id = i\[1\]" \
                    "let gm = [expr {$type eq "n" ? 1 : -1}]*(i\[2\] - i\[0\])/2e-3" \
                    {echo "FIG id $&id"} {echo "FIG gm $&gm"}
            }
        }
        mirror {
            set iin [num [dict get $e iin]]
            if {$type eq "n"} {
                append t "iin vdd nd dc $iin\n"
            } else {
                append t "iin nd 0 dc $iin\n"
            }
            append t "vo o 0 dc [num [dict get $e vout]]\n"
            set diode [dict get $e diode]; set out [dict get $e out]
            set ud [dict get $e unit]; set uo [dict get $e unit]
            if {[dict exists $diode w]} { dict set ud w [dict get $diode w] }
            if {[dict exists $out w]} { dict set uo w [dict get $out w] }
            append t [composite dio $type $ud [dict get $diode par] [dict get $diode ser] nd nd $rail $rail] \n
            append t [composite out $type $uo [dict get $out par] [dict get $out ser] o nd $rail $rail] \n
            lappend ctl "op" "let iout = $sg*vo#branch" "let ratio = iout/$iin" "let vgate = v(nd)" \
                {echo "FIG ratio $&ratio"} {echo "FIG iout $&iout"} {echo "FIG vgate $&vgate"}
        }
        cmirror {
            set iin [num [dict get $e iin]]
            if {$type eq "n"} {
                append t "iin vdd nx dc $iin\n"
            } else {
                append t "iin nx 0 dc $iin\n"
            }
            append t "vo o 0 dc [num [dict get $e vout]]\n"
            set parts {}
            foreach p {diode casc_in out casc_out} {
                set u [dict get $e unit]
                if {[dict exists $e $p w]} { dict set u w [dict get $e $p w] }
                dict set parts $p [list $u [dict get $e $p par] [dict get $e $p ser]]
            }
            lassign [dict get $parts diode] u p n
            append t [composite dio $type $u $p $n ny ny $rail $rail] \n
            lassign [dict get $parts casc_in] u p n
            append t [composite cin $type $u $p $n nx nx ny $rail] \n
            lassign [dict get $parts out] u p n
            append t [composite out $type $u $p $n nz ny $rail $rail] \n
            lassign [dict get $parts casc_out] u p n
            append t [composite cout $type $u $p $n o nx nz $rail] \n
            lappend ctl "op" "let iout = $sg*vo#branch" "let ratio = iout/$iin" "let vy = v(ny)" "let vz = v(nz)" \
                {echo "FIG ratio $&ratio"} {echo "FIG iout $&iout"} {echo "FIG vy $&vy"} {echo "FIG vz $&vz"}
        }
        gate {
            set model [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
            append t "vg g 0 dc [num [dict get $e vg]]\nvw w 0 dc [num [dict get $e vwell]]\n"
            append t "x1 w g w w $model w=[num [dict get $e w]]u l=[num [dict get $e l]]u\n"
            lappend ctl "op" "let ig = -vg#branch" {echo "FIG ig $&ig"}
        }
    }
    append t ".control\nset num_threads=1\n[join $ctl \n]\nquit\n.endc\n.end\n"
    return $t
}

# The figures printed by a run (`FIG name value`) as a dict; an error when the run aborted or
# one of the wanted figures is missing or not a number.
proc parse_figs {log wanted} {
    foreach line [split $log \n] {
        if {[regexp -nocase {simulation\(s\) aborted|no convergence|^\s*error} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set figs {}
    foreach line [split $log \n] {
        if {[regexp {^FIG (\S+) (\S+)\s*$} $line -> k v]} { dict set figs $k $v }
    }
    foreach k $wanted {
        if {![dict exists $figs $k]} { error "ngspice printed no figure $k" }
        if {![is_num [dict get $figs $k]]} { error "ngspice printed figure $k as \"[dict get $figs $k]\"" }
    }
    return $figs
}

# Write and run the deck of one entry in its own folder; returns its figures.
proc run_entry {name e} {
    set dir [file join $::simdir $name]
    file delete -force $dir
    file mkdir $dir
    file copy -force $::spiceinit $dir
    set f [open [file join $dir deck.sp] w]; puts -nonewline $f [deck $name $e]; close $f
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set r [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $dir 2>@1} log]
    set f [open [file join $dir run.log] w]; puts $f $log; close $f
    set wanted [dict get $::figures [dict get $e kind]]
    if {[catch {parse_figs $log $wanted} figs]} {
        set tail [join [lrange [split [string trim $log] \n] end-5 end] \n]
        error "$figs (exit [expr {$r ? {non-zero} : 0}]; [file join $dir run.log] ends:\n$tail)"
    }
    return $figs
}

# ---------------------------------------------------------------------------------------
# The comparison.

# {ok err}: err = sim/pred - 1; ok when abs(err) <= tol and sim has pred's sign. A garbled
# simulated figure or a zero prediction is an error.
proc compare {pred sim tol} {
    if {![is_num $pred] || $pred == 0} { error "prediction $pred is not a non-zero number" }
    if {![is_num $sim]} { error "simulated figure $sim is not a number" }
    set err [expr {double($sim) / $pred - 1.0}]
    set ok [expr {$sim * $pred > 0 && abs($err) <= $tol}]
    return [list $ok $err]
}

# Rows {figure pred sim err ok} of one entry (figures without a prediction get pred and err
# "-", ok 1) and the messages of the failing ones.
proc entry_compare {e figs} {
    set tol [dict get $e tol]
    set rows {}; set msgs {}
    set wanted [dict get $::figures [dict get $e kind]]
    foreach k $wanted {
        set pred [dict get $e $k]
        if {![dict exists $figs $k]} {
            lappend rows [list $k $pred - - 0]
            lappend msgs "$k: predicted $pred, no simulated figure"
            continue
        }
        set sim [dict get $figs $k]
        if {[catch {compare $pred $sim $tol} c]} {
            lappend rows [list $k $pred $sim - 0]
            lappend msgs "$k: $c"
            continue
        }
        lassign $c ok err
        lappend rows [list $k $pred $sim $err $ok]
        if {!$ok} {
            lappend msgs [format "%s: predicted %.4g, simulated %.4g, error %+.1f%% (tol %g%%)" \
                $k $pred $sim [expr {100*$err}] [expr {100*$tol}]]
        }
    }
    dict for {k sim} $figs {
        if {$k ni $wanted} { lappend rows [list $k - $sim - 1] }
    }
    return [list $rows $msgs]
}

# ---------------------------------------------------------------------------------------
# The simulations.

set ::table {}
set ::sizes_file [sizes_file]
set ::read_error ""
if {[catch {sizes_read $::sizes_file} ::pred]} {
    set ::read_error $::pred
    set ::pred {}
}

test sizes-file "the sizes file reads, with its pred entries" -body {
    set ::read_error
} -result ""

dict for {name e} $::pred {
    test sizes-sim-$name "pred $name ([dict get $e kind]) within tol of its simulation" -body {
        if {[catch {run_entry $name $e} figs]} {
            lappend ::table [list $name run - - FAILED]
            return "run failed: $figs"
        }
        lassign [entry_compare $e $figs] rows msgs
        foreach r $rows { lappend ::table [list $name {*}$r] }
        join $msgs \n
    } -result ""
}

proc fmt {v} { if {[is_num $v]} { return [format %.4g $v] }; return $v }
puts "\nsizes_sim: [file tail $::sizes_file]"
puts [format "%-16s %-6s %11s %11s %8s" name figure predicted simulated error]
foreach r $::table {
    lassign $r name k pred sim err ok
    set e [expr {[is_num $err] ? [format %+.1f%% [expr {100*$err}]] : $err}]
    if {$ok eq "0"} { append e " FAIL" }
    puts [format "%-16s %-6s %11s %11s %8s" $name $k [fmt $pred] [fmt $sim] $e]
}
if {![llength $::table]} { puts "(no entries)" }
puts ""

# ---------------------------------------------------------------------------------------
# The comparison, the parser and the reader, with no simulation.

test sizes-cmp-above "sim above the prediction: just inside tol passes, just past fails" -body {
    list [lindex [compare 1e-9 1.1999e-9 0.2] 0] [lindex [compare 1e-9 1.2001e-9 0.2] 0]
} -result {1 0}

test sizes-cmp-below "sim below the prediction: just inside tol passes, just past fails" -body {
    list [lindex [compare 1e-9 0.8001e-9 0.2] 0] [lindex [compare 1e-9 0.7999e-9 0.2] 0]
} -result {1 0}

test sizes-cmp-negative "a negative prediction, sim larger and smaller in size" -body {
    list [lindex [compare -1e-10 -1.1999e-10 0.2] 0] [lindex [compare -1e-10 -1.2001e-10 0.2] 0] \
         [lindex [compare -1e-10 -0.8001e-10 0.2] 0] [lindex [compare -1e-10 -0.7999e-10 0.2] 0]
} -result {1 0 1 0}

test sizes-cmp-sign "the opposite sign fails however wide the tol, in both orders" -body {
    list [lindex [compare -1e-10 1e-10 5] 0] [lindex [compare 1e-10 -1e-10 5] 0]
} -result {0 0}

test sizes-cmp-error "the relative error is sim/pred - 1" -body {
    format %.3f [lindex [compare 2e-9 2.5e-9 0.5] 1]
} -result 0.250

test sizes-cmp-garbled "a garbled simulated figure fails" -body {
    compare 1e-9 abc 0.2
} -returnCodes error -result "simulated figure abc is not a number"

test sizes-cmp-zero "a zero prediction fails" -body {
    compare 0 1e-9 0.2
} -returnCodes error -result "prediction 0 is not a non-zero number"

set ::dev {kind device corner tt temp 27 type n unit {w 1 l 0.13} par 1 ser 1 vgs 0.3 vds 0.6
           id 1e-9 gm 3e-8 tol 0.1}

test sizes-entry-pass "an entry passes when each figure is within tol" -body {
    lindex [entry_compare $::dev {id 1.09e-9 gm 2.71e-8}] 1
} -result {}

test sizes-entry-order "one figure past tol fails the entry, whichever it is" -body {
    list [llength [lindex [entry_compare $::dev {id 1.09e-9 gm 3.31e-8}] 1]] \
         [llength [lindex [entry_compare $::dev {id 1.11e-9 gm 3.29e-8}] 1]]
} -result {1 1}

test sizes-entry-message "the failure message gives predicted, simulated and error" -body {
    lindex [entry_compare $::dev {id 1.09e-9 gm 3.6e-8}] 1
} -result {{gm: predicted 3e-08, simulated 3.6e-08, error +20.0% (tol 10%)}}

test sizes-entry-missing "a figure the run did not give fails" -body {
    lindex [entry_compare $::dev {id 1e-9}] 1
} -result {{gm: predicted 3e-8, no simulated figure}}

test sizes-parse "the figures are read from the FIG lines" -body {
    parse_figs "Circuit: x\nFIG id 1.2345E-10\nFIG gm 4.5E-09\nNote: done" {id gm}
} -result {id 1.2345E-10 gm 4.5E-09}

test sizes-parse-none "output without the figure line fails" -body {
    parse_figs "Circuit: x\nFIG id 1.2345E-10\nNote: done" {id gm}
} -returnCodes error -result "ngspice printed no figure gm"

test sizes-parse-garbled "a figure that is not a number fails" -body {
    parse_figs "FIG id \$&id" id
} -returnCodes error -result "ngspice printed figure id as \"\$&id\""

test sizes-parse-aborted "an aborted run fails though it printed figures" -body {
    parse_figs "op simulation(s) aborted\nFIG i0 1e-11" i0
} -returnCodes error -result "ngspice: op simulation(s) aborted"

test sizes-read-limits "values just inside and just past their limits" -body {
    set r {}
    foreach {f v} {vds 1.2 vds 1.2001 vgs 0 vgs -0.0001 par 1 par 0 tol 0.01 tol 0 w 0.13 w 0
                   corner ss corner slow type p type pmos ig -9.5e-11 ig 0} {
        lappend r [expr {![catch {check_value $f $v}]}]
    }
    set r
} -result {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}

test sizes-read-stub "the stub reads, every entry" -body {
    dict keys [sizes_read [file join $::cases pred_stub.tcl]]
} -result {unit_pair unit_nstk stack_tt pmirror_ff70 leak_nstk_ff70 gate_var_ff70}

test sizes-read-missing "a missing file fails" -body {
    sizes_read [file join $::cases none.tcl]
} -returnCodes error -result "no sizes file [file join $::cases none.tcl]"

test sizes-read-no-sizes "a file that does not set sizes fails" -body {
    sizes_read [file join $::cases no_sizes.tcl]
} -returnCodes error -result "[file join $::cases no_sizes.tcl] does not set sizes"

test sizes-read-no-pred "a file without pred fails" -body {
    sizes_read [file join $::cases no_pred.tcl]
} -returnCodes error -result "[file join $::cases no_pred.tcl]: sizes has no pred"

test sizes-read-field "an entry with a missing field fails" -body {
    sizes_read [file join $::cases missing_field.tcl]
} -returnCodes error -result "[file join $::cases missing_field.tcl]: pred unit_nstk (device) lacks field gm"

test sizes-read-subfield "an entry with a missing subfield fails" -body {
    sizes_read [file join $::cases missing_subfield.tcl]
} -returnCodes error -result "[file join $::cases missing_subfield.tcl]: pred stack_tt (mirror) lacks field out.ser"

test sizes-read-kind "an unknown kind fails" -body {
    sizes_read [file join $::cases unknown_kind.tcl]
} -returnCodes error -match glob -result "*: pred gate_var: unknown kind \"varactor\" (known: device, mirror, cmirror, leak, gate)"

test sizes-read-value "a garbled value fails" -body {
    sizes_read [file join $::cases bad_value.tcl]
} -returnCodes error -result "[file join $::cases bad_value.tcl]: pred unit_nstk: ser 10.5 is not a count >= 1"

test sizes-read-garbled "a file that is not Tcl fails" -body {
    sizes_read [file join $::cases garbled.tcl]
} -returnCodes error -match glob -result "[file join $::cases garbled.tcl]: missing close-brace*"

test sizes-read-unsafe "a file runs in a safe interpreter: no file access" -body {
    sizes_read [file join $::cases unsafe.tcl]
} -returnCodes error -match glob -result "*unsafe.tcl: invalid command name \"exec\""

test sizes-default "SIZES_FILE unset names design/sizes.tcl" -setup {
    set saved [array get ::env SIZES_FILE]
    unset -nocomplain ::env(SIZES_FILE)
} -body {
    sizes_file
} -cleanup {
    array set ::env $saved
} -result [file join $::root design sizes.tcl]

test sizes-deck-composite "a 2 x 3 composite is three devices of m=2 in series" -body {
    composite c n {w 1 l 0.13} 2 3 d g 0 0
} -result "xc1 d g c_1 0 sg13_lv_nmos w=1u l=0.13u m=2
xc2 c_1 g c_2 0 sg13_lv_nmos w=1u l=0.13u m=2
xc3 c_2 g 0 0 sg13_lv_nmos w=1u l=0.13u m=2"

test sizes-deck-mirror-widths "a w inside diode or out gives that composite its own unit width" -body {
    set e {kind mirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 2 w 7} out {par 1 ser 3}
           iin 1e-9 vout 0.55 ratio 0.3 tol 0.1}
    set d [deck m $e]
    list [regexp -all {sg13_lv_nmos w=7u} $d] [regexp -all {sg13_lv_nmos w=1u} $d]
} -result {2 3}

test sizes-reader-bad-width "a width inside diode that is not a length fails" -body {
    check_entry m {kind mirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 2 w -7} out {par 1 ser 3}
                   iin 1e-9 vout 0.55 ratio 0.3 tol 0.1}
} -returnCodes error -match glob -result {*diode.w -7 is not a length*}

test sizes-deck-cmirror "a cascoded mirror: the cascodes' gates on X, the mirror's on Y, the output cascode on Z" -body {
    set e {kind cmirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 2 w 14} casc_in {par 1 ser 1 w 7}
           out {par 1 ser 3 w 2} casc_out {par 1 ser 1} iin 1e-9 vout 0.55 ratio 0.1 tol 0.1}
    set d [deck c $e]
    list [regexp {xcin1 nx nx ny 0 sg13_lv_nmos w=7u} $d] [regexp {xcout1 o nx nz 0 sg13_lv_nmos w=1u} $d] \
         [regexp {xout1 nz ny out_1 0 sg13_lv_nmos w=2u} $d] [regexp {xdio2 dio_1 ny 0 0 sg13_lv_nmos w=14u} $d]
} -result {1 1 1 1}

test sizes-reader-cmirror-field "a cascoded mirror without its output cascode fails" -body {
    check_entry c {kind cmirror corner tt temp 27 type n unit {w 1 l 0.13} diode {par 1 ser 2} casc_in {par 1 ser 1}
                   out {par 1 ser 3} iin 1e-9 vout 0.55 ratio 0.1 tol 0.1}
} -returnCodes error -match glob -result {*lacks field casc_out*}

cleanupTests
