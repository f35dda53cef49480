#!/usr/bin/env bash
# each case replaces one schematic in a scratch copy and draws one cell from it
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cases=$root/tests/cases/layout
misses=$root/tests/known_misses
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
passed=0
failed=0
listed=0

if [ ! -r "$magicrc" ] || ! command -v magic > /dev/null; then
    echo "layout cases: magic or PDK_ROOT is missing"
    echo "0 passed, 1 failed"
    exit 1
fi

while read -r name cell expect; do
    [ -n "$name" ] || continue
    scratch=$(mktemp -d)
    mkdir -p "$scratch/layout" "$scratch/schematics"
    cp -r "$root/layout/sky130A" "$scratch/layout/"
    cp -r "$root/schematics/sky130A" "$scratch/schematics/"
    cp "$cases/$name" "$scratch/schematics/sky130A/${name%%_*}.spice"
    (cd "$scratch" && timeout 600 magic -dnull -noconsole -rcfile "$magicrc" "layout/sky130A/$cell.tcl" > draw.log 2>&1 < /dev/null)
    status=$?
    gds=$scratch/build/sky130A/$cell.gds

    case $expect in
        refused) [ $status -ne 0 ] && [ ! -e "$gds" ] && grep -q "^error: $cell:" "$scratch/draw.log" ;;
        built) [ $status -eq 0 ] && [ -s "$gds" ] && grep -q "^drc: 0 errors in $cell$" "$scratch/draw.log" ;;
        *) false ;;
    esac
    if [ $? -eq 0 ]; then
        passed=$((passed + 1))
        echo "pass $name ($cell $expect)"
    elif grep -qx "layout $name" "$misses" 2> /dev/null; then
        listed=$((listed + 1))
        echo "miss $name ($cell, expected $expect, exit $status), listed in tests/known_misses"
    else
        failed=$((failed + 1))
        echo "FAIL $name ($cell, expected $expect, exit $status)"
        tail -5 "$scratch/draw.log"
    fi
    rm -rf "$scratch"
done < "$cases/expected"

echo "layout cases: $listed listed misses"
echo "$passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
