# Magic LVS extraction of several cells in one Magic run (one start-up for many damaged
# copies); run by flow/lvs.py extract_many as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic_extract_many.tcl
# Environment: YARCS_JOBS, a file of lines  gds<TAB>cell<TAB>out  (spice file).  Each job
# as flow/magic_extract.tcl mode lvs; its cell is renamed away after its extraction, so the
# next GDS (another copy of a cell of the same name) is read afresh.  Prints per job
#   YARCS_EXTRACT_DONE<TAB>out   or   YARCS_EXTRACT_ERROR<TAB>out<TAB>message
set fh [open $::env(YARCS_JOBS) r]
set jobs [split [string trim [read $fh]] "\n"]
close $fh
ext2spice lvs
set n 0
foreach job $jobs {
    lassign [split $job "\t"] gds cell out
    incr n
    if {[catch {
        gds read $gds
        load $cell
        select top cell
        extract all
        ext2spice -o $out
        load yarcs__idle_$n -silent
        cellname rename $cell ${cell}__done_$n
        puts "YARCS_EXTRACT_DONE\t$out"
    } err]} {
        puts "YARCS_EXTRACT_ERROR\t$out\t$err"
    }
}
quit -noprompt
