# The technology fit's procedures: the EKV and flicker fits and the readers of its tables.

namespace eval fit {
    variable kq 8.617333262e-5   ;# Boltzmann constant over the elementary charge, V/K
    variable q 1.602176634e-19   ;# elementary charge, C
    variable iclo 0.01
    variable ichi 10.0
    variable maxresid 0.3        ;# an EKV fit whose residual is above this is refused
}

# Thermal voltage kT/q at a temperature in degrees C.
proc fit::ut {tc} {
    variable kq
    return [expr {$kq * ($tc + 273.15)}]
}

proc fit::isnum {x} {
    return [expr {[string is double -strict $x] && $x == $x}]
}

# Read a table written by ngspice's wrdata (wr_singlescale, wr_vecnames): a header of
# vector names, then rows of numbers. names: the expected header. Returns a list of rows.
proc fit::read_table {file names} {
    if {![file readable $file]} { error "missing file $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set rows {}
    set n 0
    set header 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {!$header} {
            if {[regexp -all -inline {\S+} $line] ne $names} {
                error "$file line $n: header is not '$names': [string trim $line]"
            }
            set header 1
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "$file line $n: [llength $row] fields, [llength $names] expected: [string trim $line]"
        }
        foreach x $row {
            if {![isnum $x]} { error "$file line $n: not a number '$x'" }
        }
        lappend rows $row
    }
    if {!$header} { error "$file: empty" }
    return $rows
}

# Check that column 0 of rows is the grid from lo in steps of step, count points.
proc fit::check_grid {file rows lo step count} {
    if {[llength $rows] != $count} {
        error "$file: [llength $rows] points, $count expected"
    }
    set i 0
    foreach r $rows {
        set want [expr {$lo + $i * $step}]
        if {abs([lindex $r 0] - $want) > 1e-6 * $step} {
            error "$file: point [expr {$i + 1}] at [lindex $r 0], $want expected"
        }
        incr i
    }
}

# Column k of rows.
proc fit::column {rows k} {
    set c {}
    foreach r $rows { lappend c [lindex $r $k] }
    return $c
}

# ln(1 + exp(y)) without overflow.
proc fit::softplus {y} {
    if {$y > 30} { return [expr {$y + [log1p_ [expr {exp(-$y)}]]}] }
    return [log1p_ [expr {exp($y)}]]
}
proc fit::log1p_ {x} {
    if {abs($x) < 1e-5} { return [expr {$x - $x*$x/2.0 + $x*$x*$x/3.0}] }
    return [expr {log(1.0 + $x)}]
}
# logistic exp(y)/(1 + exp(y))
proc fit::sigm {y} {
    if {$y >= 0} { return [expr {1.0/(1.0 + exp(-$y))}] }
    set e [expr {exp($y)}]
    return [expr {$e/(1.0 + $e)}]
}

# The EKV forward current, Ispec ln^2(1 + exp((v - VT0)/(2 n UT))).
proc fit::ekv_i {v ispec vt0 n ut} {
    set qq [softplus [expr {($v - $vt0)/(2.0*$n*$ut)}]]
    return [expr {$ispec * $qq * $qq}]
}

# Fit n, Ispec, VT0 to an I_D(Vgs) sweep in saturation (|Vgs|, |I_D|, either order).
# Returns a dict: n ispec vt0 resid (largest |I/I_model - 1| over the fitted range),
# npts (points in that range), vlo vhi (its ends, V), nslope (n from the steepest slope
# alone, before step 3's correction).
proc fit::ekv {vgs ids tc} {
    variable iclo
    variable ichi
    if {[llength $vgs] != [llength $ids]} {
        error "ekv fit: [llength $vgs] Vgs values but [llength $ids] currents"
    }
    if {[llength $vgs] < 20} { error "ekv fit: too few points ([llength $vgs], at least 20)" }
    set pts {}
    foreach v $vgs i $ids {
        if {![isnum $v] || ![isnum $i]} { error "ekv fit: not a number in ($v, $i)" }
        if {$i <= 0} { error "ekv fit: current $i at Vgs $v is not positive" }
        lappend pts [list $v $i]
    }
    set pts [lsort -real -index 0 $pts]
    set V {}; set L {}
    foreach p $pts {
        lassign $p v i
        if {[llength $V] && $v <= [lindex $V end]} { error "ekv fit: Vgs $v given twice" }
        lappend V $v
        lappend L [expr {log($i)}]
    }
    set np [llength $V]
    set ut [ut $tc]
    # 1. slope factor from the steepest slope of ln I
    set smax -1; set kmax -1
    set S [list {}]
    for {set k 1} {$k < $np - 1} {incr k} {
        set s [expr {([lindex $L $k+1] - [lindex $L $k-1])/([lindex $V $k+1] - [lindex $V $k-1])}]
        lappend S $s
        if {$s > $smax} { set smax $s; set kmax $k }
    }
    if {$smax <= 0} { error "ekv fit: ln I_D does not rise with Vgs" }
    set n [expr {1.0/($ut*$smax)}]
    set nslope $n
    # 2. gm/I method: IC = 1 where gm n UT / I = 1 - exp(-1)
    set g1 [expr {1.0 - exp(-1.0)}]
    set vstar ""
    for {set k [expr {$kmax + 1}]} {$k < $np - 1} {incr k} {
        set ga [expr {[lindex $S $k-1]*$n*$ut}]
        set gb [expr {[lindex $S $k]*$n*$ut}]
        if {$ga > $g1 && $gb <= $g1} {
            set t [expr {($ga - $g1)/($ga - $gb)}]
            set vstar [expr {[lindex $V $k-1] + $t*([lindex $V $k] - [lindex $V $k-1])}]
            set lstar [expr {[lindex $L $k-1] + $t*([lindex $L $k] - [lindex $L $k-1])}]
            break
        }
    }
    if {$vstar eq ""} { error "ekv fit: the sweep does not reach IC = 1 (gm n UT/I stays above 0.632)" }
    set lis $lstar
    set vt0 [expr {$vstar - 2.0*$n*$ut*log(exp(1.0) - 1.0)}]
    # 3. With n held, Gauss-Newton on (ln Ispec, VT0); then n corrected for the IC at the
    #    steepest point (slope = (1 - exp(-q))/(q n UT)), and again until n settles.
    #    Without the correction n reads 1 to 8 % high where the steepest point is already
    #    at IC 0.003 to 0.03, and the residual roughly doubles.
    for {set outer 0} {$outer < 50} {incr outer} {
        lassign [ekv_gn $V $L $n $ut $lis $vt0] lis vt0
        set qk [softplus [expr {([lindex $V $kmax] - $vt0)/(2.0*$n*$ut)}]]
        set nn [expr {(1.0 - exp(-$qk))/$qk/($ut*$smax)}]
        set dn [expr {$nn - $n}]
        set n $nn
        if {abs($dn) < 1e-9} break
    }
    lassign [ekv_gn $V $L $n $ut $lis $vt0] lis vt0
    # 4. residual over the fitted range
    set ispec [expr {exp($lis)}]
    set resid 0.0; set cnt 0; set vlo ""; set vhi ""
    foreach v $V l $L {
        set qq [softplus [expr {($v - $vt0)/(2.0*$n*$ut)}]]
        set ic [expr {$qq*$qq}]
        if {$ic < $iclo || $ic > $ichi} continue
        set e [expr {abs(exp($l - $lis - 2.0*log($qq)) - 1.0)}]
        if {$e > $resid} { set resid $e }
        if {$vlo eq ""} { set vlo $v }
        set vhi $v
        incr cnt
    }
    return [dict create n $n ispec $ispec vt0 $vt0 resid $resid npts $cnt vlo $vlo vhi $vhi nslope $nslope]
}

# Gauss-Newton on (ln Ispec, VT0) with n held, over the points whose model IC is in
# iclo .. ichi (V: Vgs, ascending; L: ln I). Returns {lnIspec VT0}.
proc fit::ekv_gn {V L n ut lis vt0} {
    variable iclo
    variable ichi
    for {set it 0} {$it < 60} {incr it} {
        set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0; set cnt 0
        foreach v $V l $L {
            set y [expr {($v - $vt0)/(2.0*$n*$ut)}]
            set qq [softplus $y]
            set ic [expr {$qq*$qq}]
            if {$ic < $iclo || $ic > $ichi} continue
            set r [expr {$l - ($lis + 2.0*log($qq))}]
            set j2 [expr {-[sigm $y]/($qq*$n*$ut)}]
            set a11 [expr {$a11 + 1.0}]
            set a12 [expr {$a12 + $j2}]
            set a22 [expr {$a22 + $j2*$j2}]
            set b1 [expr {$b1 + $r}]
            set b2 [expr {$b2 + $j2*$r}]
            incr cnt
        }
        if {$cnt < 5} { error "ekv fit: only $cnt points between IC = $iclo and $ichi" }
        set det [expr {$a11*$a22 - $a12*$a12}]
        if {abs($det) < 1e-30} { error "ekv fit: singular fit" }
        set d1 [expr {($b1*$a22 - $b2*$a12)/$det}]
        set d2 [expr {($a11*$b2 - $a12*$b1)/$det}]
        if {abs($d2) > 0.05} { set d1 [expr {$d1*0.05/abs($d2)}]; set d2 [expr {$d2 > 0 ? 0.05 : -0.05}] }
        set lis [expr {$lis + $d1}]
        set vt0 [expr {$vt0 + $d2}]
        if {abs($d1) < 1e-12 && abs($d2) < 1e-12} break
    }
    return [list $lis $vt0]
}

# Refuse an EKV fit (a dict from fit::ekv) whose residual is above maxresid.
proc fit::check_resid {e} {
    variable maxresid
    variable iclo
    variable ichi
    if {[dict get $e resid] > $maxresid} {
        error "EKV fit residual [format %.4g [dict get $e resid]] over IC $iclo to $ichi is above $maxresid"
    }
}

# Least-squares A, B of S = A f^-af + B for a given af, on the relative error.
# Returns {A B sumsq maxrel}.
proc fit::flicker_ab {F S af} {
    set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
    foreach f $F s $S {
        set w [expr {1.0/($s*$s)}]
        set x [expr {pow($f, -$af)}]
        set a11 [expr {$a11 + $w*$x*$x}]
        set a12 [expr {$a12 + $w*$x}]
        set a22 [expr {$a22 + $w}]
        set b1 [expr {$b1 + $w*$x*$s}]
        set b2 [expr {$b2 + $w*$s}]
    }
    set det [expr {$a11*$a22 - $a12*$a12}]
    if {$det <= 0} { error "flicker fit: singular fit" }
    set A [expr {($b1*$a22 - $b2*$a12)/$det}]
    set B [expr {($a11*$b2 - $a12*$b1)/$det}]
    set ss 0.0; set mx 0.0
    foreach f $F s $S {
        set e [expr {($A*pow($f, -$af) + $B)/$s - 1.0}]
        set ss [expr {$ss + $e*$e}]
        if {abs($e) > $mx} { set mx [expr {abs($e)}] }
    }
    return [list $A $B $ss $mx]
}

# Fit S(f) = A f^-af + B to a power spectral density (f in Hz, S > 0, either order): A and B
# by least squares on the relative error for each af, af by golden section in 0.3 to 2.5.
# Returns a dict: a (flicker density at 1 Hz) af b (floor) resid (largest relative error).
proc fit::flicker {freqs psd} {
    if {[llength $freqs] != [llength $psd]} { error "flicker fit: [llength $freqs] frequencies but [llength $psd] densities" }
    if {[llength $freqs] < 10} { error "flicker fit: too few points ([llength $freqs], at least 10)" }
    set pts {}
    foreach f $freqs s $psd {
        if {![isnum $f] || ![isnum $s] || $f <= 0 || $s <= 0} { error "flicker fit: bad point ($f, $s)" }
        lappend pts [list $f $s]
    }
    set pts [lsort -real -index 0 $pts]
    set F [column $pts 0]; set S [column $pts 1]
    set lo 0.3; set hi 2.5
    set gr [expr {(sqrt(5.0) - 1.0)/2.0}]
    set c [expr {$hi - $gr*($hi - $lo)}]; set d [expr {$lo + $gr*($hi - $lo)}]
    set fc [lindex [flicker_ab $F $S $c] 2]; set fd [lindex [flicker_ab $F $S $d] 2]
    for {set it 0} {$it < 80} {incr it} {
        if {$fc < $fd} {
            set hi $d; set d $c; set fd $fc
            set c [expr {$hi - $gr*($hi - $lo)}]; set fc [lindex [flicker_ab $F $S $c] 2]
        } else {
            set lo $c; set c $d; set fc $fd
            set d [expr {$lo + $gr*($hi - $lo)}]; set fd [lindex [flicker_ab $F $S $d] 2]
        }
    }
    set af [expr {($lo + $hi)/2.0}]
    lassign [flicker_ab $F $S $af] A B ss mx
    if {$A <= 0} { error "flicker fit: no 1/f part (A = $A)" }
    if {$B <= 0} { error "flicker fit: no floor (B = $B)" }
    if {$af < 0.31 || $af > 2.49} { error "flicker fit: exponent $af at the end of its search range" }
    return [dict create a $A af $af b $B resid $mx]
}

# ---- the kit's model files, read as they stand

# Lines of a SPICE library with continuation lines ('+') joined and comments dropped.
proc fit::spice_lines {file} {
    if {![file readable $file]} { error "missing model file $file" }
    set f [open $file]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string index [string trimleft $line] 0] eq "*"} continue
        set sc [string first ";" $line]
        if {$sc >= 0} { set line [string range $line 0 $sc-1] }
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {[llength $out]} {
                lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
            }
            continue
        }
        lappend out $line
    }
    return $out
}

# A number, or an arithmetic expression of numbers only (as in 0.9*1.5E-15).
proc fit::numeric {text where} {
    set t [string trim $text]
    set t [string trim $t "'\"{}"]
    if {![regexp {^[0-9eE.+\-*/() ]+$} $t] || [catch {expr $t} v] || ![isnum $v]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($v)}]
}

# The value of `.param name = value` in section sec (a .LIB name; "" for the whole file).
proc fit::lib_param {file sec name} {
    set in [expr {$sec eq ""}]
    set found {}
    foreach line [spice_lines $file] {
        set t [string trim $line]
        if {$sec ne ""} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $t -> s]} { set in [string equal -nocase $s $sec]; continue }
            if {[regexp -nocase {^\.endl\M} $t]} { set in 0; continue }
        }
        if {!$in} continue
        if {[regexp -nocase "^\\.param\\s+[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $t -> v]} {
            lappend found $v
        }
    }
    set where "[file tail $file] [expr {$sec eq "" ? "" : "section $sec "}]parameter $name"
    if {[llength $found] != 1} { error "$where: found [llength $found] times, once expected" }
    return [numeric [lindex $found 0] $where]
}

# The text of parameter par on a `.param` line inside `.subckt name` (an expression such as
# w+0.006e-6 is returned as written).
proc fit::subckt_param {file name par} {
    set in 0
    set found {}
    foreach line [spice_lines $file] {
        set t [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> s]} { set in [string equal -nocase $s $name]; continue }
        if {[regexp -nocase {^\.ends\M} $t]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^\.param\M} $t]} continue
        foreach {- v} [regexp -all -inline -nocase "\\m$par\\s*=\\s*(\\S+)" $t] { lappend found $v }
    }
    set where "[file tail $file] subcircuit $name parameter $par"
    if {[llength $found] != 1} { error "$where: found [llength $found] times, once expected" }
    return [lindex $found 0]
}

# The value of parameter par on the `.model name ...` card.
proc fit::model_param {file model par} {
    set found {}
    foreach line [spice_lines $file] {
        set t [string trim $line]
        if {![regexp -nocase "^\\.model\\s+$model\\s" $t]} continue
        set t [string map {( " " ) " "} $t]
        foreach {- v} [regexp -all -inline -nocase "\\m$par\\s*=\\s*(\\S+)" $t] { lappend found $v }
    }
    set where "[file tail $file] model $model parameter $par"
    if {[llength $found] != 1} { error "$where: found [llength $found] times, once expected" }
    return [numeric [lindex $found 0] $where]
}
