#!/usr/bin/env bash
# the line extraction script on a leaf cell: one good run and its refusals
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc
script=$root/layout/sky130A/line_extract.tcl
build=$root/build/sky130A
passed=0
failed=0

if [ ! -r "$magicrc" ] || ! command -v magic > /dev/null || ! command -v tclsh > /dev/null; then
    echo "extract cases: magic, tclsh or PDK_ROOT is missing"
    echo "0 passed, 1 failed"
    exit 1
fi
for leaf in series interp; do
    if [ ! -s "$build/$leaf.gds" ]; then
        echo "extract cases: $build/$leaf.gds is missing; run make layout first"
        echo "0 passed, 1 failed"
        exit 1
    fi
done

tclsh "$root/tests/network_cases.tcl" || failed=$((failed + 1))

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# name expect message, then the settings
run() {
    local name=$1 expect=$2 message=$3
    shift 3
    local out=$scratch/$name/out.spice
    mkdir -p "$scratch/$name"
    local target=(EXTRACT_OUT="${OUT:-$out}")
    [ -n "${UNSET:-}" ] && target=(-u EXTRACT_OUT)
    (cd "$scratch/$name" && env "${target[@]}" "$@" timeout 600 \
        magic -dnull -noconsole -rcfile "$magicrc" "$script" > log 2>&1 < /dev/null)
    local status=$?
    local ok=1
    case $expect in
        built) [ $status -eq 0 ] && [ -s "$out" ] && grep -q "$message" "$out" && ok=0 ;;
        refused) [ $status -eq 1 ] && [ ! -e "$out" ] && [ ! -e "$out.tmp" ] && grep -q "^extract: .*$message" "$scratch/$name/log" && ok=0 ;;
    esac
    if [ $ok -eq 0 ]; then
        passed=$((passed + 1))
        echo "pass $name ($expect)"
    else
        failed=$((failed + 1))
        echo "FAIL $name (expected $expect, exit $status)"
        tail -5 "$scratch/$name/log"
    fi
}

series=(EXTRACT_GDS="$build/series.gds" EXTRACT_CELL=series EXTRACT_SCHEMATIC="$root/schematics/sky130A/series.spice")

run resistance_on_a built "wire resistance on a" "${series[@]}" EXTRACT_NETS="a"
run capacitance_only built "capacitance only" "${series[@]}" EXTRACT_NETS=""
UNSET=1 run no_out_setting refused "EXTRACT_OUT is not set" "${series[@]}" EXTRACT_NETS=""
OUT=$scratch/nowhere/out.spice run out_folder_missing refused "must name a file in a folder that exists" "${series[@]}" EXTRACT_NETS=""
run missing_layout refused "cannot read the layout" EXTRACT_GDS="$scratch/none.gds" EXTRACT_CELL=series \
    EXTRACT_SCHEMATIC="$root/schematics/sky130A/series.spice" EXTRACT_NETS=""
run other_cell refused "has no cell series" EXTRACT_GDS="$build/interp.gds" EXTRACT_CELL=series \
    EXTRACT_SCHEMATIC="$root/schematics/sky130A/series.spice" EXTRACT_NETS=""
run net_not_in_layout refused "the net vctrl got no resistor" "${series[@]}" EXTRACT_NETS="vctrl"
run schematic_cut_short refused "has no .ends" EXTRACT_GDS="$build/series.gds" \
    EXTRACT_CELL=series EXTRACT_SCHEMATIC="$root/tests/cases/extract/cut_short.spice" EXTRACT_NETS=""
run port_parameter refused "no plain port list" EXTRACT_GDS="$build/series.gds" EXTRACT_CELL=series \
    EXTRACT_SCHEMATIC="$root/tests/cases/extract/port_parameter.spice" EXTRACT_NETS=""
run probe_garbled refused "cannot read the probe a-b" "${series[@]}" EXTRACT_NETS="a" EXTRACT_PROBES="a-b"
run probe_not_resistive refused "the probe net b is not one of EXTRACT_NETS" "${series[@]}" EXTRACT_NETS="a" EXTRACT_PROBES="b:t"
run probe_finds_nothing refused "the probe a:t found no device between a and a net t<N>" "${series[@]}" EXTRACT_NETS="a" EXTRACT_PROBES="a:t"

echo "extract cases: $passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
