# Helpers shared by the tcltest files: the project's root, Magic in batch mode, files.
package require tcltest
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set ::testdir [file join $::root build tests]
file mkdir $::testdir

# Run a Magic script in batch mode from the project's root, with extra environment
# variables (a dict); returns its output (stdout and stderr).
proc magic_run {script {envs {}}} {
    set saved {}
    dict for {k v} $envs {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    catch {
        exec sh -c "cd [list $::root] && magic -dnull -noconsole -rcfile [list $::magicrc] [list $script] 2>&1 </dev/null"
    } out
    dict for {k v} $envs {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    return $out
}

# The lines of text that start with a tag, without the tag.
proc tagged {text tag} {
    set r {}
    foreach line [split $text \n] {
        if {[string match "$tag *" $line]} { lappend r [string range $line [string length $tag]+1 end] }
    }
    return $r
}

proc slurp {file} {
    set f [open $file]; set t [read $f]; close $f
    return $t
}
