#!/bin/sh
# Deliberate test bug: the copy of sg13g2_inv_1 in build/cells gets its NMOS (XN0) at twice its
# drawn length, 260 nm for 130 nm, and every corner's Liberty is written again from that copy,
# with inv_1 alone to keep the run short. signoff simulates the kit's own netlist, so the arcs of
# inv_1 must fail.
set -eu
cell=sg13g2_inv_1
copy=build/cells/$cell.sp

python -c "from avtrunc import kit; kit.copy_cells(['$cell'])"
sed -i '/^XN0 /s/ l=130.00n / l=260.00n /' "$copy"
grep -q '^XN0 .* l=260.00n ' "$copy" || { echo "doubled_length: XN0 of $copy was not changed" >&2; exit 1; }

for corner in tt_1p20V_25C ss_1p08V_125C tt_0p75V_25C ss_0p675V_125C; do
    python -m avtrunc characterize --corner "$corner" --cell "$cell"
done
