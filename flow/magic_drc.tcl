# Magic drc(full) on cells of one GDS; run by flow/drc.py as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_drc.tcl
# Environment: YARCS_GDS (GDS path), YARCS_CELLS (cells to check, space separated),
# YARCS_FLATTEN=1 to check a flattened copy of each cell: Magic checks a subcell on its
# own, so a cell that is clean only in context (nwell on its edge) needs a flat check.
# Prints, per cell:  YARCS_DRC_COUNT<TAB>cell<TAB>n  and one line per error box:
#   YARCS_DRC_BOX<TAB>cell<TAB>why<TAB>llx lly urx ury   (Magic internal units)
# and YARCS_SCALE<TAB>um per internal unit.  flow/drc.py parses these lines.
if {[catch {
    gds read $::env(YARCS_GDS)
    drc style drc(full)
    drc euclidean on
    foreach cell $::env(YARCS_CELLS) {
        load $cell
        select top cell
        if {[info exists ::env(YARCS_FLATTEN)] && $::env(YARCS_FLATTEN) == "1"} {
            flatten ${cell}__flat
            load ${cell}__flat
            select top cell
        }
        drc check
        drc catchup
        set n [drc listall count total]
        puts "YARCS_DRC_COUNT\t$cell\t$n"
        foreach {why boxes} [drc listall why] {
            foreach b $boxes {
                puts "YARCS_DRC_BOX\t$cell\t$why\t[join $b { }]"
            }
        }
    }
    puts "YARCS_SCALE\t[cif scale out]"
    puts "YARCS_DRC_DONE"
} err]} {
    puts "YARCS_DRC_ERROR\t$err"
}
quit -noprompt
