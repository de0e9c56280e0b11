#!/usr/bin/env bash
# Engine operating point at the corners, with each mirror's headroom and each copy's gain spread
set -u
cd "$(dirname "$0")/.."
config=${ENGINE_OP_CONFIG:-signoff/gabor_row.toml}
bench=${ENGINE_OP_BENCH:-engine_op}
corners=${ENGINE_OP_CORNERS:-tt ss_hot ff_cold}
netlists=${ENGINE_OP_NETLISTS:-extracted schematic}
kernels="1 2 3 4"
out=build/$bench/$(basename "$config" .toml)
python=.venv/bin/python
status=0
runs=0
start=$(date +%s)

rm -rf "$out"

# Run one signoff simulation into its own folder; fail it unless each expected point printed its figures
simulate() {
    local folder=$1 label=$2
    shift 2
    local points=("$@")
    local output
    output=$(signoff sim "$config" "$bench" --corner "$corner" $flag "${extra[@]}" --out "$folder" 2>&1)
    echo "$output" | sed 's/^/  /'
    for point in "${points[@]}"; do
        runs=$((runs + 1))
        if ! echo "$output" | grep -q "^$bench $point: vs_v="; then
            echo "$bench: $corner, $netlist, $label: no figures for $point"
            status=1
        fi
    done
    if echo "$output" | grep -q "exited with\|SIGNOFF ERROR\|ngspice: Error"; then
        echo "$bench: $corner, $netlist, $label failed"
        status=1
    fi
}

for netlist in $netlists; do
    flag=""
    [ "$netlist" = schematic ] && flag="--schematic"
    folders=()
    for corner in $corners; do
        # Kernel 1 of the architecture's table, the default of the bench
        echo "$bench: $corner, $netlist"
        extra=()
        simulate "$out/$netlist/$corner/default" default "$corner"

        # Calibrated kernels at the row's smallest IPE
        echo "$bench: $corner, $netlist, kernels $kernels"
        extra=(--at "kernel=${kernels// /,}")
        points=()
        for kernel in $kernels; do
            points+=("$corner kernel=$kernel.0")
        done
        simulate "$out/$netlist/$corner/kernels" kernels "${points[@]}"
        folders+=("$out/$netlist/$corner/kernels")
    done

    # Each mirror at the kernel of its smallest diode current
    echo "$bench: margins, $netlist"
    $python -m topkern.margins --corners "${corners// /,}" "${folders[@]}" || status=1
done

echo "$bench: $runs runs in $(( $(date +%s) - start )) s"
exit $status
