#!/usr/bin/env bash
# Engine operating point at the three corners
set -u
cd "$(dirname "$0")/.."
status=0
for netlist in extracted schematic; do
    flag=""
    [ "$netlist" = schematic ] && flag="--schematic"
    for corner in tt ss_hot ff_cold; do
        # Run one corner and keep its figures
        echo "engine_op: $corner, $netlist"
        output=$(signoff sim signoff/gabor_row.toml engine_op --corner "$corner" $flag 2>&1)
        echo "$output" | sed 's/^/  /'
        if ! echo "$output" | grep -q "^engine_op $corner: vs_v=" || echo "$output" | grep -q "exited with\|SIGNOFF ERROR\|ngspice: Error"; then
            echo "engine_op: $corner, $netlist failed"
            status=1
        fi
    done
done
exit $status
