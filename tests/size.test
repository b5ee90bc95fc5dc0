# The driver of the hand analysis: its options, its reader of the specification's corners,
# its handling of failing and listed budgets, and the committed design/sizes.tcl.
source [file join [file dirname [file normalize [info script]]] hand.tcl]
set ::dir [hand_dir size]
set ::limits [file join $::root signoff biquad.limits.toml]

test size-usage "an odd -units is refused" -body {
    size_run -units 7
} -match glob -result {2 *even count*}

test size-usage-option "an unknown option is refused with the usage" -body {
    size_run -corner tt
} -match glob -result {2 *usage: tclsh design/size.tcl*}

# corners

proc limits_copy {name map} {
    set f [open $::limits]; set t [read $f]; close $f
    set u [string map $map $t]
    if {$u eq $t && [llength $map]} { error "limits_copy: nothing changed" }
    set out [file join $::dir $name]
    set f [open $out w]; puts -nonewline $f $u; close $f
    return $out
}
proc corners_err {file} {
    list [catch {size::read_corners $file} e] $e
}

test size-corners-spec "the specification's eleven corners, in its order" -body {
    dict keys [size::read_corners $::limits]
} -result {tt ss_slowrc_0c ss_slowrc_70c ss_fastrc_0c ss_fastrc_70c ff_slowrc_0c ff_slowrc_70c ff_fastrc_0c ff_fastrc_70c ff_lowr_highc_70c ss_highr_lowc_0c}

test size-corners-values "each corner's MOS corner, temperature, RC corners and vcm; tt has typical RC" -body {
    set d [size::read_corners $::limits]
    list [dict get $d tt] [dict get $d ff_lowr_highc_70c] [dict get $d ss_highr_lowc_0c]
} -result {{mos tt temp 27 res typ cap typ vcm 0.55} {mos ff temp 70 res bcs cap wcs vcm 0.5} {mos ss temp 0 res wcs cap bcs vcm 0.6}}

test size-corners-missing "a missing specification fails" -body {
    corners_err [file join $::dir none.toml]
} -match glob -result {1 {corners: no file *none.toml}}

test size-corners-none "a file with no corner fails" -body {
    corners_err [limits_copy nocorner.toml {{[[corner]]} {[[kerner]]}}]
} -match glob -result {1 {corners: * holds no corner}}

test size-corners-process "a process other than tt, ss or ff fails" -body {
    corners_err [limits_copy nokit.toml {{process = "ff"} {process = "nokit"}}]
} -match glob -result {1 {*process nokit is not tt, ss or ff}}

test size-corners-rc "an RC corner other than typ, wcs or bcs fails" -body {
    corners_err [limits_copy rc.toml {{cap = "bcs"} {cap = "fast"}}]
} -match glob -result {1 {*cap fast is not typ, wcs or bcs}}

test size-corners-temp "a temperature that is not a number fails" -body {
    corners_err [limits_copy temp.toml {{temp = 70} {temp = hot}}]
} -match glob -result {1 {*temp is not a number*}}

test size-corners-vcm "a corner without vcm fails" -body {
    corners_err [limits_copy vcm.toml {{params = {vcm = 0.55, vctrl = 0.55}} {params = {vctrl = 0.55}}}]
} -match glob -result {1 {*params without a number vcm*}}

test size-corners-twice "a corner given twice fails" -body {
    corners_err [limits_copy twice.toml {{name = "ss_highr_lowc_0c"} {name = "tt"}}]
} -match glob -result {1 {*corner tt is given twice}}

test size-corners-garbled "a line that is not key = value inside a corner fails" -body {
    corners_err [limits_copy garbled.toml {{vdd = 1.2} {vdd 1.2}}]
} -match glob -result {1 {*not key = value*}}

test size-corners-option "the driver reads the corners of -limits, and fails on a broken one" -body {
    size_run -limits [file join build tests size nokit.toml] -units 40 -o build/tests/size/x.tcl
} -match glob -result {1 *process nokit*}

# budgets that fail, are listed, or hold while listed

# the fit with every gate-current row a thousand times larger
set ::hot [fit_copy $::dir hot.csv {apply {l {
    if {[regexp {^(pgate|ngate),([^,]+),([^,]+),(jg_v[^,]+),([^,]+),(.*)$} $l -> d c t q v u]} {
        return "$d,$c,$t,$q,[expr {$v * 1000}],$u"
    }
    return $l }}}]
set ::units [committed_units]

test size-fails-budget "the hot fit fails the gate-current share: exit 1, the budget named, no file" -body {
    file delete -force [file join $::dir hot.tcl]
    lassign [size_run -techfit $::hot -o build/tests/size/hot.tcl -units $::units -pending build/tests/size/none] st out
    list $st [regexp {size: budget gate_current_share: } $out] [file exists [file join $::dir hot.tcl]]
} -result {1 1 0}

test size-pending-listed "listed in the pending file, the failing budget prints PENDING" -body {
    set pf [file join $::dir pending]
    set f [open $pf w]
    puts $f "brief:sizes:gate_current_share   the test's row"
    close $f
    lassign [size_run -techfit $::hot -o build/tests/size/hot.tcl -units $::units -pending build/tests/size/pending] st out
    regexp {PENDING\s+gate_current_share} $out
} -result 1

test size-pending-holds "a listed budget that holds fails the run until its row goes" -body {
    set pf [file join $::dir pending_ok]
    set f [open $pf w]; puts $f "brief:sizes:i_vdd   the test's row"; close $f
    lassign [size_run -techfit design/techfit.csv -o build/tests/size/ok.tcl -units $::units -pending build/tests/size/pending_ok] st out
    list $st [regexp {i_vdd holds but signoff/pending lists brief:sizes:i_vdd} $out]
} -result {1 1}

# the committed sizes

test size-committed "design/sizes.tcl is what design/size.tcl writes from design/techfit.csv" -body {
    lassign [size_run -o build/tests/size/sizes.tcl] st out
    set ::full $out
    if {$st} { return "exit $st: [lrange [split $out \n] end-5 end]" }
    expr {[slurp [file join $::dir sizes.tcl]] eq [slurp [file join $::root design sizes.tcl]]}
} -result 1

test size-committed-noise "the run prints the noise at all eleven corners and the chosen C and gain" -body {
    set rows 0
    foreach cn [size::corner_names] {
        if {[regexp -line "^  $cn +\\d+ +\[0-9.\]+ +\[0-9.\]+ +\[0-9.\]+ +\[0-9.\]+$" $::full]} { incr rows }
    }
    list $rows [regexp {the choice of C and gain} $::full] [regexp -line {^C = \S+ pF per integrator} $::full]
} -result {11 1 1}

test size-noise-margin "the chosen design holds the noise row with a tenth in hand at its worst corner" -body {
    set s [committed_sizes]
    expr {[dict get $s predicted noise_uvrms] <= 90.0}
} -result 1

test size-generated-line "design/sizes.tcl says it is generated and names its generator" -body {
    string match "# generated by design/size.tcl*" [lindex [split [slurp [file join $::root design sizes.tcl]] \n] 0]
} -result 1

cleanupTests
