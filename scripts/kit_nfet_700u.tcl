# Measurement aid only: draws the paper's 700 um nfet with the SKY130 kit's own Magic device
# generator (sky130::sky130_fd_pr__nfet_01v8_draw through magic::gencell) so that
# scripts/time_generators.sh can time it against arkrf's generator.  arkrf's primitives never
# use the kit generator; nothing in arkrf reads this file.
#
# Run in an empty folder:  magic -dnull -noconsole -rcfile $PDK_ROOT/.../sky130A.magicrc <this>
# Writes kit_nfet_700u.gds, .mag and drc.txt, the last in arkrf.magic's format (total, one
# "rule N<TAB>text" line a rule, "end") so that both generators' reports are read by one parser.
#
# Device as arkrf's nfet_m2_700u: w 3.5 um a finger, l 0.15 um, 200 fingers, guard ring, gate
# contacts top and bottom.  The kit draws them in one row (m 1); arkrf folds them into 8 rows.
# Note: the kit forces alternating top/bottom gate contacts when l < min_allc (0.26 um for
# nfet_01v8), so at l 0.15 each finger gets one end contacted whatever topc/botc say.
drc off
if {[catch {
    cellname create kit_nfet_700u
    load kit_nfet_700u
    box values 0 0 0 0
    # parameter names from sky130::sky130_fd_pr__nfet_01v8_defaults; the rest stay the kit's
    # defaults (full metal, 100 % contact and via coverage, ring contacts on all four sides)
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M2 \
        w 3.5 l 0.15 nf 200 m 1 guard 1 topc 1 botc 1
    save kit_nfet_700u
    load kit_nfet_700u
    select top cell
    gds write kit_nfet_700u.gds
    # flattened and checked exactly as arkrf.magic.script does
    flatten kit_nfet_700u__flat
    load kit_nfet_700u__flat
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    box grow c 20um
    set why [drc listall why]
    set n [drc list count total]
    set f [open drc.txt w]
    puts $f "total $n"
    foreach {msg boxes} $why { puts $f "rule [llength $boxes]\t$msg" }
    puts $f "end"
    close $f
} err]} { puts stderr "KIT-TCL-ERROR: $err" }
quit -noprompt
