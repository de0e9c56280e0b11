#!/usr/bin/env bash
# Gate-line step at ss_hot and at ff, 85 C, 1.08 V, without and with the planned stacks' gate capacitance
set -u
cd "$(dirname "$0")/.."
netlists=${GATE_STEP_NETLISTS:-extracted}
loads="0 1.5e-12"
out=build/gate_step
status=0
start=$(date +%s)

rm -rf "$out"
for netlist in $netlists; do
    flag=""
    [ "$netlist" = schematic ] && flag="--schematic"
    # ss_hot is a corner of the rows' file, ff_hot_low one of the crossings' file
    for pair in "signoff/gabor_row.toml ss_hot" "signoff/crossings.toml ff_hot_low"; do
        set -- $pair
        echo "gate_step: $2, $netlist, cg ${loads// /, }"
        output=$(signoff sim "$1" gate_step --corner "$2" $flag --at "cg=${loads// /,}" --out "$out/$netlist/$2" 2>&1)
        echo "$output" | sed 's/^/  /'
        # Count one line of figures for each load
        printed=$(echo "$output" | grep -c "^gate_step $2 cg=[^:]*: n1_step_mv=")
        if [ "$printed" -ne "$(echo $loads | wc -w)" ]; then
            echo "gate_step: $2, $netlist: $printed of $(echo $loads | wc -w) loads printed figures"
            status=1
        fi
        if echo "$output" | grep -q "exited with\|SIGNOFF ERROR\|ngspice: Error"; then
            echo "gate_step: $2, $netlist failed"
            status=1
        fi
    done
done
echo "gate_step: done in $(( $(date +%s) - start )) s"
exit $status
