# varactor: a sg13_lv_pmos gate capacitor in its own n-well, drawn by the row machinery. The
# gate sits on NODE between two dummies, inside an ntap ring on VCTRL (the well) and a ptap
# ring on VSS; the columns' track, on VCTRL, is joined to the ntap ring. The dummies' gates,
# sources and drains run to the ptap ring: with all four terminals on VCTRL, ngspice's Newton
# finds no operating point of the filter at the ss 0 C corners.

proc varactor {name args} {
    set o [row::options varactor {-w "" -l ""} {*}$args]
    foreach {k what} {-w W -l L} {
        if {[dict get $o $k] eq ""} { row::fail varactor "$what is not given ($k)" }
    }
    set W [dict get $o -w]; set L [dict get $o -l]
    row::check_length varactor W $W $rules::lv_wmin
    row::check_length varactor L $L $rules::lv_lmin

    set geo [row::unit_geo $W $L 1]
    set unit [mos_unit p $W $L 1]
    set item [dict create cell $unit x 0 geo $geo cnets {VCTRL VCTRL} gnets {NODE}]
    set rows [list [dict create items [list $item] above {NODE} below {VCTRL} dummy [list p $W $L]]]
    set d [row::block varactor $name p $rows -ports {NODE VCTRL} -well_net VCTRL -dummy_ring outer]

    # the columns' track runs left onto the ntap ring
    lassign [dict get $d ring] rx1
    set half [expr {$rules::via_pad / 2.0}]
    set yt [dict get $d ports VCTRL]
    set xv [expr {$rx1 - [dict get $d ring_width] / 2.0}]
    draw::rect m2 [expr {$xv - $half}] [expr {$yt - $half}] $half [expr {$yt + $half}]
    draw::via1 $xv $yt
    select top cell
    return $name
}
