# Magic script for the tests: reads GDS_FILE and prints `TOP name` for each top cell in it
# (a cell that no other cell of the file uses), or `TOPERROR reason`.
if {[catch {
    set f $env(GDS_FILE)
    if {![file readable $f]} { error "can't read $f" }
    gds read $f
    foreach c [cellname list top] {
        if {$c ne "(UNNAMED)"} { puts "TOP $c" }
    }
} problem]} { puts "TOPERROR $problem" }
quit -noprompt
