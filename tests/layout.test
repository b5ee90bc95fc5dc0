# Layout build and the pair tiler's parameters.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Each expected GDS exists, and its one top cell is the cell itself.
foreach cell {pair_id_n pair_cc_n pair_id_p pair_cc_p guard_ring mirror_n_124 mirror_p_ota mirror_p_bias mirror_n_bias stack_n chargepump
              cap_2x2 cap_4x4 cap_int res_ref varactor} {
    test gds-$cell "build/gds/$cell.gds exists with top cell $cell" -body {
        set f [file join $::root build gds $cell.gds]
        if {![file exists $f]} { return "missing $f" }
        set out [magic_run tests/gds_top.tcl [dict create GDS_FILE $f]]
        concat [tagged $out TOPERROR] [tagged $out TOP]
    } -result $cell
}

test gds-missing "a missing GDS file is reported, not read" -body {
    set out [magic_run tests/gds_top.tcl [dict create GDS_FILE [file join $::testdir none.gds]]]
    string match "can't read*" [lindex [tagged $out TOPERROR] 0]
} -result 1

proc tile {call} {
    set out [magic_run tests/tile_call.tcl [dict create TILE_CALL $call]]
    set r [tagged $out RESULT]
    if {![llength $r]} { return "no result: [string range $out end-300 end]" }
    return [lindex $r 0]
}

# Refusals, each with its own clear reason.
foreach {name call pattern} {
    zero-units    {tile_pair t -units 0}                 {ERROR tile_pair: units per device must be at least 1, not 0}
    unknown-style {tile_pair t -style spiral}            {ERROR tile_pair: unknown style 'spiral'*}
    l-under-min   {tile_pair t -l 0.125}                 {ERROR tile_pair: L = 0.125 um is below the kit minimum of 0.13 um}
    w-under-min   {tile_pair t -w 0.145}                 {ERROR tile_pair: W = 0.145 um is below the kit minimum of 0.15 um}
    l-off-grid    {tile_pair t -l 0.132}                 {ERROR tile_pair: L = 0.132 um is off the 0.005 um grid}
    zero-fingers  {tile_pair t -fingers 0}               {ERROR tile_pair: fingers per unit must be at least 1, not 0}
    odd-centroid  {tile_pair t -style centroid -units 3} {ERROR tile_pair: the centroid style needs an even number*}
    bad-type      {tile_pair t -type q}                  {ERROR tile_pair: device type 'q' is neither n nor p}
    not-a-number  {tile_pair t -w two}                   {ERROR tile_pair: W 'two' is not a number}
    unknown-opt   {tile_pair t -width 2}                 {ERROR tile_pair: unknown option '-width'*}
} {
    test refuse-$name "tile_pair refuses: $call" -body {
        string match $pattern [tile $call]
    } -result 1
}

# Values just at the kit's limits are drawn, and Magic's DRC finds nothing in them.
foreach {name call} {
    min-id-n  {tile_pair t -type n -style interdigitated -w 0.15 -l 0.13 -fingers 2 -units 1}
    min-cc-n  {tile_pair t -type n -style centroid -w 0.15 -l 0.13 -fingers 2 -units 2}
    min-id-p  {tile_pair t -type p -style interdigitated -w 0.15 -l 0.13 -fingers 1 -units 1}
    min-cc-p  {tile_pair t -type p -style centroid -w 0.15 -l 0.13 -fingers 1 -units 2}
    odd-fingers {tile_pair t -type n -style interdigitated -w 1.0 -l 0.5 -fingers 3 -units 2}
    contact-w   {tile_pair t -type n -style interdigitated -w 0.30 -l 0.30 -fingers 2 -units 1}
} {
    test accept-$name "tile_pair draws: $call" -body {
        tile $call
    } -result {OK 0}
}

# The mirror and stack tilers' refusals, each with its own reason.
foreach {name call pattern} {
    m-one-device   {tile_mirror t -ratio {2}}                                  {ERROR tile_mirror: the ratio '2' needs a reference and an output at least}
    m-zero-units   {tile_mirror t -ratio {1 0}}                                {ERROR tile_mirror: unit count '0' is not a whole number of 1 or more}
    m-odd-fingers  {tile_mirror t -ratio {1 2} -fingers 3}                     {ERROR tile_mirror: an odd unit count needs half-units, but 3 fingers don't halve}
    m-odd-series   {tile_mirror t -ratio {1 1} -series 3}                      {ERROR tile_mirror: an odd unit count needs half-units, but a chain of 3 gates in series doesn't halve}
    m-odd-cascode  {tile_mirror t -ratio {1 1} -series 2 -cascode 1}           {ERROR tile_mirror: an odd unit count needs half-units, but a chain of 2 and 1 gates in series doesn't halve}
    m-both         {tile_mirror t -ratio {2 2} -fingers 2 -series 2}           {ERROR tile_mirror: a unit is fingers in parallel or gates in series, not both}
    m-casc-fingers {tile_mirror t -ratio {2 2} -fingers 2 -cascode 2}          {ERROR tile_mirror: a cascode needs series units*}
    m-rows         {tile_mirror t -ratio {1 2} -fingers 2 -rows 4}             {ERROR tile_mirror: 6 slots don't fill 4 rows evenly}
    m-l-min        {tile_mirror t -ratio {2 2} -l 0.1}                         {ERROR tile_mirror: L = 0.1 um is below the kit minimum of 0.13 um}
    m-narrow-strip {tile_mirror t -ratio {2 2} -w 0.2 -l 0.13 -series 2}       {ERROR mos_strip: W = 0.2 um is narrower than a contact column*}
    s-diode-two    {tile_stack t -columns 2 -diode {4 4} -stack 4}             {ERROR tile_stack: -diode takes a gate count, a whole number of 1 or more, not '4 4'}
    s-diode-zero   {tile_stack t -columns 2 -diode 0 -stack 4}                 {ERROR tile_stack: -diode takes a gate count, a whole number of 1 or more, not '0'}
    s-diode-none   {tile_stack t -columns 2 -stack 4}                          {ERROR tile_stack: -diode takes a gate count, a whole number of 1 or more, not ''}
    s-stack-text   {tile_stack t -columns 2 -diode 4 -stack four}              {ERROR tile_stack: -stack takes a gate count, a whole number of 1 or more, not 'four'}
    s-stack-zero   {tile_stack t -columns 2 -diode 4 -stack 0}                 {ERROR tile_stack: -stack takes a gate count, a whole number of 1 or more, not '0'}
    s-stack-one    {tile_stack t -columns 2 -diode 4 -stack 1}                 {ERROR tile_stack: the stack's gate count 1 is odd, so its chain doesn't halve about the row's centre}
    s-stack-odd    {tile_stack t -columns 2 -diode 4 -stack 7}                 {ERROR tile_stack: the stack's gate count 7 is odd, so its chain doesn't halve about the row's centre}
    s-middle-odd   {tile_stack t -columns 3 -diode 3 -stack 4}                 {ERROR tile_stack: the diode's gate count 3 is odd, so the middle one of 3 columns doesn't halve about the stack}
    s-columns      {tile_stack t -columns 0 -diode 4 -stack 4}                 {ERROR tile_stack: columns must be a whole number of 1 or more, not '0'}
    s-narrow       {tile_stack t -w 0.295 -columns 2 -diode 4 -stack 4}        {ERROR tile_stack: W = 0.295 um is below 0.30 um}
    s-old-option   {tile_stack t -columns 2 -diode 4 -stack 4 -cascode 2}      {ERROR tile_stack: unknown option '-cascode'*}
} {
    test refuse-$name "refused: $call" -body {
        string match $pattern [tile $call]
    } -result 1
}

# Small tilings of each kind are drawn, and Magic's DRC finds nothing in them.
foreach {name call} {
    m-fingers-odd  {tile_mirror t -type n -ratio {1 2 4} -w 2.0 -l 2.0 -fingers 2}
    m-series-p     {tile_mirror t -type p -ratio {1 1} -w 0.3 -l 10 -series 4}
    m-cascode-n    {tile_mirror t -type n -ratio {1 1 2} -w 2.0 -l 0.13 -series 2 -cascode 2}
    m-rows-p       {tile_mirror t -type p -ratio {3 1} -w 0.3 -l 2.0 -series 2 -rows 2}
    s-odd-columns  {tile_stack t -w 2.0 -l 0.13 -columns 3 -diode 4 -stack 6}
    s-even-columns {tile_stack t -w 2.0 -l 0.13 -columns 2 -diode 3 -stack 4}
    s-least        {tile_stack t -w 0.3 -l 0.13 -columns 1 -diode 2 -stack 2}
} {
    test accept-$name "drawn: $call" -body {
        tile $call
    } -result {OK 0}
}

# The cap and resistor tilers' and the varactor's refusals, and small drawings of each clean.
# The resistor's W starts at Rppd.a's 0.5 um, its segments at Rppd.e's 0.5 um (2 squares of
# 0.5 um in 2 segments); the varactor is drawn at a long gate, at the kit's minimum W and L
# (a dog-bone column) and at a short wide gate.
foreach {name call pattern} {
    c-rows      {tile_caparray t -rows 0 -cols 2 -side 20 -gap 2}                    {ERROR tile_caparray: -rows '0' is not a whole number of 1 or more}
    c-side      {tile_caparray t -rows 1 -cols 2 -side x -gap 2}                     {ERROR tile_caparray: -side 'x' is not a positive size}
    c-small     {tile_caparray t -rows 1 -cols 2 -side 3.99 -gap 2}                  {ERROR tile_caparray: side 3.99 um is outside 4 to 28.8 um*}
    c-wide      {tile_caparray t -rows 1 -cols 2 -side 28.81 -gap 2}                 {ERROR tile_caparray: side 28.81 um is outside 4 to 28.8 um*}
    c-gap       {tile_caparray t -rows 1 -cols 2 -side 20 -gap 1.83}                 {ERROR tile_caparray: gap 1.83 um is under 1.84 um*}
    c-grid      {tile_caparray t -rows 1 -cols 2 -side 20.005 -gap 2}                {ERROR tile_caparray: -side 20.005 um is off the 0.01 um grid*}
    c-pattern   {tile_caparray t -rows 1 -cols 4 -side 20 -gap 2 -pattern ABA}       {ERROR tile_caparray: pattern 'ABA' is neither A nor one letter A or B a column (4)}
    c-letter    {tile_caparray t -rows 1 -cols 4 -side 20 -gap 2 -pattern ABDA}      {ERROR tile_caparray: pattern 'ABDA' is neither A nor*}
    c-nets      {tile_caparray t -rows 1 -cols 2 -side 20 -gap 2 -nets {A X}}        {ERROR tile_caparray: -nets 'A X' does not name the nets of A and B}
    c-vss       {tile_caparray t -rows 1 -cols 2 -side 20 -gap 2 -nets {A VSS B Y}}  {ERROR tile_caparray: group A is on VSS}
    c-option    {tile_caparray t -rows 1 -cols 2 -side 20 -gap 2 -ring 2}            {ERROR tile_caparray: unknown option '-ring'}
    c-unit      {cap_unit e 20}                                                      {ERROR cap_unit: group 'e' is not a, b or d}
    r-no-squares   {tile_resistor t -segments 4}                        {ERROR tile_resistor: squares '' is not a positive number}
    r-zero-squares {tile_resistor t -squares 0 -segments 4}             {ERROR tile_resistor: squares '0' is not a positive number}
    r-w-under      {tile_resistor t -squares 40 -w 0.495 -segments 4}   {ERROR tile_resistor: W = 0.495 um is below Rppd.a's 0.5 um}
    r-w-off-grid   {tile_resistor t -squares 40 -w 0.502 -segments 4}   {ERROR tile_resistor: W = 0.502 um is off the 0.005 um grid}
    r-w-text       {tile_resistor t -squares 40 -w wide -segments 4}    {ERROR tile_resistor: W 'wide' is not a number}
    r-no-segments  {tile_resistor t -squares 40}                        {ERROR tile_resistor: segments must be a whole number of 1 or more, not ''}
    r-zero-seg     {tile_resistor t -squares 40 -segments 0}            {ERROR tile_resistor: segments must be a whole number of 1 or more, not '0'}
    r-half-seg     {tile_resistor t -squares 40 -segments 2.5}          {ERROR tile_resistor: segments must be a whole number of 1 or more, not '2.5'}
    r-short        {tile_resistor t -squares 1.98 -segments 2}          {ERROR tile_resistor: a segment of 0.495 um is shorter than Rppd.e's 0.5 um}
    r-unknown      {tile_resistor t -squares 40 -segments 4 -length 5}  {ERROR tile_resistor: unknown option '-length'*}
    r-odd-options  {tile_resistor t -squares}                           {ERROR tile_resistor: options come in pairs*}
    v-no-l       {varactor t -w 1.0}                  {ERROR varactor: L is not given (-l)}
    v-no-w       {varactor t -l 20.0}                 {ERROR varactor: W is not given (-w)}
    v-w-min      {varactor t -w 0.145 -l 20.0}        {ERROR varactor: W = 0.145 um is below the kit minimum of 0.15 um}
    v-l-grid     {varactor t -w 1.0 -l 20.002}        {ERROR varactor: L = 20.002 um is off the 0.005 um grid}
    v-not-number {varactor t -w one -l 20.0}          {ERROR varactor: W 'one' is not a number}
    v-unknown    {varactor t -w 1.0 -l 20.0 -fingers 2} {ERROR varactor: unknown option '-fingers'*}
} {
    test refuse-$name "refused: $call" -body {
        string match $pattern [tile $call]
    } -result 1
}
foreach {name call} {
    c-one       {tile_caparray t -rows 1 -cols 1 -side 4 -gap 1.84}
    c-abba      {tile_caparray t -rows 1 -cols 4 -side 10 -gap 2 -pattern ABBA}
    c-wide-unit {tile_caparray t -rows 2 -cols 2 -side 28.8 -gap 2}
    r-even      {tile_resistor t -squares 40 -segments 4}
    r-odd       {tile_resistor t -squares 30 -segments 3}
    r-one       {tile_resistor t -squares 10 -segments 1}
    r-wide      {tile_resistor t -squares 20 -w 1.0 -segments 2}
    r-shortest  {tile_resistor t -squares 2 -segments 2}
    v-long   {varactor t -w 1.0 -l 20.0}
    v-min    {varactor t -w 0.15 -l 0.13}
    v-wide   {varactor t -w 5.0 -l 1.0}
} {
    test accept-$name "drawn: $call" -body {
        tile $call
    } -result {OK 0}
}

# The mirror tiler's order (layout/tile_mirror.tcl): an interleave in the first half of
# the slots and its point reflection in the second, A the reference. By hand: 1:1 with
# half-units is A B B A; 1:2:4 (2, 4, 8 half-units) takes, at each slot of the first
# half, the device furthest behind its share of 1, 2, 4 in 7: C B C A C B C, then the
# reverse; 4:2:1, the same counts the other way round, A B A C A B A, then the reverse;
# 2:2:2 of whole units is A B C C B A.
source [file join $::root layout rules.tcl]
source [file join $::root layout tile_mirror.tcl]
test order-1-1 "1:1 in half-units: A B B A" -body {
    mirror::order_text {1 1} 1 1
} -result ABBA
test order-1-2-4 "1:2:4 in half-units" -body {
    mirror::order_text {1 2 4} 1 1
} -result CBCACBCCBCACBC
test order-4-2-1 "4:2:1, the same counts in the other order: the largest device leads" -body {
    mirror::order_text {4 2 1} 1 1
} -result ABACABAABACABA
test order-2-2-2 "2:2:2 whole units" -body {
    mirror::order_text {2 2 2} 0 1
} -result ABCCBA
# Every device's slots, placed at their row and column, have their centroid at the array's
# centre (the sums of 2 column - (N - 1) and of 2 row - (R - 1) are zero), for odd and even
# counts, in one row and in several; each device holds twice its units (halves) or its units.
foreach {ratio split rows} {{1 1} 1 1 {1 2 4} 1 1 {11 6 5 5 7 6} 1 4 {21 21 1 4 1 2 4 8} 1 1 {21 21 1 4 1 2 4 8} 1 2 {2 2 2} 0 1 {4 2} 0 2} {
    test order-centroid-[join $ratio _]-r$rows "ratio $ratio in $rows row(s): every centroid at the centre" -body {
        set slots [mirror::slots $ratio $split $rows]
        set n [expr {[llength $slots] / $rows}]
        set sum [dict create]
        set i 0
        foreach s $slots {
            set d [lindex $s 0]
            set r [expr {$i / $n}]; set c [expr {$i % $n}]
            lassign [expr {[dict exists $sum $d] ? [dict get $sum $d] : {0 0 0}}] k sx sy
            dict set sum $d [list [incr k] [expr {$sx + 2*$c - ($n - 1)}] [expr {$sy + 2*$r - ($rows - 1)}]]
            incr i
        }
        set ok 1
        set k 0
        foreach u $ratio {
            lassign [dict get $sum $k] cnt sx sy
            if {$cnt != ($split ? 2*$u : $u) || $sx != 0 || $sy != 0} { set ok "device $k: $cnt slots, sums $sx $sy" }
            incr k
        }
        set ok
    } -result 1
}

# Unit sequences of the rows: the centroid style's two rows give each device the same
# centroid in x and in y.
source [file join $::root layout tile_pair.tcl]
test seq-id-2 "interdigitated, two units a device" -body {
    pair::sequence interdigitated 2 0
} -result {A B A B}
test seq-cc-4 "centroid, four units a device: A B B A over B A A B" -body {
    list [pair::sequence centroid 4 0] [pair::sequence centroid 4 1]
} -result {{A B B A} {B A A B}}
test seq-cc-2 "centroid, two units a device: A B over B A" -body {
    list [pair::sequence centroid 2 0] [pair::sequence centroid 2 1]
} -result {{A B} {B A}}
foreach u {2 4 6 8 10} {
    test seq-cc-centroid-$u "centroid, $u units a device: equal counts and centroids" -body {
        set sum [dict create A {0 0 0} B {0 0 0}]
        foreach r {0 1} {
            set i 0
            foreach d [pair::sequence centroid $u $r] {
                lassign [dict get $sum $d] n sx sy
                dict set sum $d [list [incr n] [expr {$sx + $i}] [expr {$sy + $r}]]
                incr i
            }
        }
        lassign [dict get $sum A] na xa ya
        lassign [dict get $sum B] nb xb yb
        list [expr {$na == $u && $nb == $u}] [expr {$xa == $xb}] [expr {$ya == $yb}]
    } -result {1 1 1}
}

cleanupTests
