# extract_flat.tcl: Magic's flat extraction of one cell of a GDS file, for the project's own
# checks. Run by Magic with the kit's magicrc, from the project's root:
#   EXTRACT_GDS=build/gds/guard_ring.gds EXTRACT_CELL=guard_ring EXTRACT_DIR=build/tests \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc checks/extract_flat.tcl
# Writes EXTRACT_DIR/CELL_flat.ext; prints `EXTRACTED file`, or `EXTRACT ERROR ...` and
# exits 1.
if {[catch {
    foreach v {EXTRACT_GDS EXTRACT_CELL EXTRACT_DIR} {
        if {![info exists env($v)]} { error "$v is not set" }
    }
    set gds [file normalize $env(EXTRACT_GDS)]
    set cell $env(EXTRACT_CELL)
    set dir [file normalize $env(EXTRACT_DIR)]
    if {![file readable $gds]} { error "can't read $gds" }
    file mkdir $dir
    cd $dir
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "no cell $cell in $gds" }
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract all
    if {![file exists ${cell}_flat.ext]} { error "Magic wrote no ${cell}_flat.ext" }
    puts "EXTRACTED [file join $dir ${cell}_flat.ext]"
} problem]} {
    puts "EXTRACT ERROR $problem"
    exit 1
}
quit -noprompt
