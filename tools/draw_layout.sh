#!/usr/bin/env bash
# =============================================================================
# draw_layout.sh  draws one leaf with Magic, keeping the last good GDS
# =============================================================================
set -uo pipefail

leaf=${1:?usage: draw_layout.sh LEAF}
if [ -z "${PDK_ROOT:-}" ]; then
    echo "draw_layout: PDK_ROOT is not set: set it to the folder that holds sky130A" >&2
    exit 1
fi
magicrc=${MAGICRC:-$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
gds=build/layout/$leaf.gds
log=build/layout/$leaf.log
mkdir -p build/layout

# Magic exits 0 after a Tcl error, so success is judged by the GDS and the log
if ! command -v magic >/dev/null; then
    echo "draw_layout: magic is not installed" >&2
    exit 1
fi
if [ ! -f "$magicrc" ]; then
    echo "draw_layout: no sky130A kit: $magicrc is missing (set PDK_ROOT); $gds is kept as it was" >&2
    exit 1
fi

# The last good GDS is moved aside until the new one is drawn without an error.
if [ -f "$gds" ]; then mv -f "$gds" "$gds.last"; fi
magic -dnull -noconsole -rcfile "$magicrc" "layout/$leaf.tcl" < /dev/null > "$log" 2>&1
if [ -s "$gds" ] && ! grep -qiE '^(error|.*: error)|invalid command|can.t read' "$log"; then
    rm -f "$gds.last"
    exit 0
fi

echo "draw_layout: Magic did not draw $leaf; its errors (full log in $log):" >&2
grep -iE 'error|invalid|can.t|couldn.t|not found' "$log" | head -20 >&2 || tail -20 "$log" >&2
rm -f "$gds"
if [ -f "$gds.last" ]; then
    mv -f "$gds.last" "$gds"
    echo "draw_layout: the last good $gds is kept" >&2
fi
exit 1
