# Layout rule numbers used by the leaf procedures and tilers, in micrometres.
# Each value carries its rule name from the SG13G2 layout rules (the kit's KLayout deck is
# the authority). Only the numbers the procedures need are here; the grid is 5 nm.

namespace eval rules {
    variable grid        0.005  ;# manufacturing grid

    # Kit device limits for the 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos models: wmin, Gat.a1/a2)
    variable lv_wmin     0.15   ;# Act.a: min. Activ width, also the model's wmin
    variable lv_lmin     0.13   ;# Gat.a1, Gat.a2: min. channel length of 1.2 V FETs

    # Activ
    variable act_space   0.21   ;# Act.b: min. Activ space or notch
    variable act_sd_ext  0.23   ;# Act.c: min. Activ drain/source extension beyond GatPoly

    # GatPoly
    variable gat_width   0.13   ;# Gat.a: min. GatPoly width
    variable gat_space   0.18   ;# Gat.b: min. GatPoly space
    variable gat_endcap  0.18   ;# Gat.c: min. GatPoly extension over Activ (end cap)
    variable gat_act_sp  0.07   ;# Gat.d: min. GatPoly space to Activ

    # Cont
    variable cnt_size    0.16   ;# Cnt.a: Cont width (min. and max.)
    variable cnt_space   0.18   ;# Cnt.b: min. Cont space
    variable cnt_act_enc 0.07   ;# Cnt.c: min. Activ enclosure of Cont
    variable cnt_gat_enc 0.07   ;# Cnt.d: min. GatPoly enclosure of Cont
    variable cnt_gat_act 0.14   ;# Cnt.e: min. Cont on GatPoly space to Activ
    variable cnt_act_gat 0.11   ;# Cnt.f: min. Cont on Activ space to GatPoly

    # Metal1, Via1, Metal2, Via2, Metal3
    variable m1_width    0.16   ;# M1.a: min. Metal1 width
    variable m1_space    0.18   ;# M1.b: min. Metal1 space
    variable m1_endcap   0.05   ;# M1.c1: min. Metal1 endcap enclosure of Cont
    variable v1_size     0.19   ;# V1.a: Via1 size
    variable v1_m1_enc   0.05   ;# V1.c1: min. Metal1 endcap enclosure of Via1 (used all round)
    variable mn_width    0.20   ;# Mn.a: min. Metal2..5 width
    variable mn_space    0.21   ;# Mn.b: min. Metal2..5 space
    variable mn_via_enc  0.05   ;# Mn.c1: min. Metaln endcap enclosure of Vian (used all round)

    # Wells and implants
    variable nw_width    0.62   ;# NW.a: min. NWell width
    variable nw_pact_enc 0.31   ;# NW.c: min. NWell enclosure of P+Activ
    variable nw_nact_sp  0.31   ;# NW.d: min. NWell space to external N+Activ
    variable nw_ntap_enc 0.24   ;# NW.e: min. NWell enclosure of an NWell tie
    variable nw_ptap_sp  0.24   ;# NW.f: min. NWell space to a substrate tie
    variable psd_gate_sp 0.30   ;# pSD.j: min. pSD space to an NFET gate
    variable psd_nact_sp 0.18   ;# pSD.d: min. pSD space to unrelated N+Activ
    variable tie_reach   20.0   ;# LU.a, LU.b: max. distance from an Activ to its well or substrate tie

    # MIM, TopVia1, TopMetal1, TopVia2, TopMetal2
    variable mim_space   0.60   ;# MIM.b: min. MIM space
    variable mim_m5_enc  0.60   ;# MIM.c: min. Metal5 enclosure of MIM
    variable mim_tm1_sp  0.60   ;# MIM.e: min. TopMetal1 space to MIM
    variable mim_v4_sp   0.81   ;# MIM.i, as Magic's deck states it: Via4 space to the MIM bottom plate
    variable mimcc_tv1_sp 1.117 ;# Magic's deck: MIM contact to TopVia1 (MIM.c + MIM.d + M5.b)
    variable tv1_region  0.62   ;# TV1.a + 2 TV1.c: TopVia1 as Magic draws it, with its Metal5 border
    variable tv1_tm1_enc 0.32   ;# TV1.d - TV1.c: TopMetal1 around that region
    variable tm1_width   1.64   ;# TM1.a: min. TopMetal1 width
    variable tm1_space   1.64   ;# TM1.b: min. TopMetal1 space
    variable tv2_region  1.90   ;# TV2.a + 2 TV2.c: TopVia2 as Magic draws it, with its TopMetal1 border
    variable tm2_width   2.00   ;# TM2.a: min. TopMetal2 width
    variable tm2_space   2.00   ;# TM2.b: min. TopMetal2 space
    variable wide_metal  30.0   ;# Slt.c: widest Metal5 or TopMetal1 without slits
}

# Values derived from the rules above, in one place.
namespace eval rules {
    variable mn_enc      0.005  ;# Mn.c: min. Metaln enclosure of Vian
    # Via regions as Magic draws them: the cut plus the Mn.c border on each side.
    variable via_region  [expr {$v1_size + 2*$mn_enc}]
    # Metal pad around a via region: the endcap enclosure on every side.
    variable via_pad     [expr {$via_region + 2*$mn_via_enc}]
}

# Snap a value to the manufacturing grid (rounding to the nearest 5 nm).
proc rules::snap {v} {
    return [expr {round($v / $rules::grid) * $rules::grid}]
}
