#!/bin/sh
# Draws cells with layout/draw.py in KLayout, in a temporary folder of its own:
#   layout/draw.sh [cells=bias]
# The kit's PCell library writes a preprocessed module to $TMPDIR/via_stack_code_pre.py when it
# loads and deletes it afterwards, so two drawings at once (signoff builds its faults side by side)
# race on one file; a CI run lost a fault's build to it.
set -eu
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
define=""
[ $# -gt 0 ] && define="-rd $1"
# shellcheck disable=SC2086
TMPDIR=$tmp KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r "$(dirname "$0")/draw.py" $define
