#!/bin/sh
# Deliberate test bug: the copy of sg13g2_inv_1 in build/cells gets its NMOS (XN0) at twice its
# drawn length, 260 nm for 130 nm, and the Liberty of ss_0p675V_125C, the corner that the fault's
# `fails` names, is written again from that copy with inv_1 alone to keep the run short. signoff
# simulates the kit's own netlist, so the arcs of inv_1 there must fail. The other corners keep
# their committed files.
set -eu
cell=sg13g2_inv_1
copy=build/cells/$cell.sp

python -c "from avtrunc import kit; kit.copy_cells(['$cell'])"
sed -i '/^XN0 /s/ l=130.00n / l=260.00n /' "$copy"
grep -q '^XN0 .* l=260.00n ' "$copy" || { echo "doubled_length: XN0 of $copy was not changed" >&2; exit 1; }

python -m avtrunc characterize --corner ss_0p675V_125C --cell "$cell"
