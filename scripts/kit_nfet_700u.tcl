# Measurement aid only: draws the paper's 700 um nfet with the SKY130 kit's own Magic device
# generator (sky130::sky130_fd_pr__nfet_01v8_draw through magic::gencell) so that
# scripts/time_generators.sh can time it against arkrf's generator.  arkrf's primitives never
# use the kit generator; nothing in arkrf reads this file.
#
# This file is only the drawing: scripts/time_generators.sh wraps it with arkrf.magic.wrap, the
# same GDS writing and full-style DRC that arkrf's own cells get, so both are checked alike.
#
# Device as arkrf's nfet_m2_700u: w 3.5 um a finger, l 0.15 um, 200 fingers, guard ring, gate
# contacts top and bottom.  The kit draws them in one row (m 1); arkrf folds them into 8 rows.
# Note: the kit forces alternating top/bottom gate contacts when l < min_allc (0.26 um for
# nfet_01v8), so at l 0.15 each finger gets one end contacted whatever topc/botc say.
cellname create kit_nfet_700u
load kit_nfet_700u
box values 0 0 0 0
# parameter names from sky130::sky130_fd_pr__nfet_01v8_defaults; the rest stay the kit's
# defaults (full metal, 100 % contact and via coverage, ring contacts on all four sides)
magic::gencell sky130::sky130_fd_pr__nfet_01v8 M2 \
    w 3.5 l 0.15 nf 200 m 1 guard 1 topc 1 botc 1
save kit_nfet_700u
