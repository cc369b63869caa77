# Magic extraction of one cell from its GDS; run by flow/lvs.py and flow/extract.py as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_extract.tcl
# in the run folder (Magic writes its .ext/.sim/.res.ext files into the current folder).
# Environment: YARCS_GDS, YARCS_CELL, YARCS_OUT (spice file), YARCS_MODE:
#   lvs  devices and connectivity only (ext2spice lvs)
#   rc   R and C for simulation: ext2sim + extresist on the flat leaf cell, all C (cthresh 0)
if {[catch {
    gds read $::env(YARCS_GDS)
    load $::env(YARCS_CELL)
    select top cell
    set mode $::env(YARCS_MODE)
    if {$mode == "lvs"} {
        extract all
        ext2spice lvs
        ext2spice -o $::env(YARCS_OUT)
    } elseif {$mode == "rc"} {
        extract do all
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice extresist on
        ext2spice -o $::env(YARCS_OUT)
    } else {
        error "YARCS_MODE must be lvs or rc, not '$mode'"
    }
    puts "YARCS_EXTRACT_DONE"
} err]} {
    puts "YARCS_EXTRACT_ERROR\t$err"
}
quit -noprompt
