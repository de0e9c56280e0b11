#!/usr/bin/env bash
# Systematic corner table on the schematic
set -u
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
out=build/corner_table
python=.venv/bin/python
config=signoff/gabor_row.toml
status=0

rm -rf "$out"
mkdir -p "$out"

# Run one signoff simulation into its own folder and keep its output
simulate() {
    local name=$1
    shift
    local bench=$1
    echo "corner_table: $name: signoff sim $config $*" >&2

    # A missed row exits non-zero and still counts as a run; a run without figures does not
    signoff sim "$config" "$@" --schematic --out "$out/$name" > "$out/$name.log" 2>&1
    if ! grep -q "^$bench [^:]*: " "$out/$name.log" \
        || grep -q "exited with\|SIGNOFF ERROR\|ngspice: Error" "$out/$name.log"; then
        echo "corner_table: $name failed; last lines of $out/$name.log:" >&2
        tail -8 "$out/$name.log" | sed 's/^/  /' >&2
        status=1
        return 1
    fi
}

# Core ratios against their replicas
echo "== core ratios (engine_op, schematic)"
simulate op_tt engine_op --corner tt --at temp=-20,27,85
simulate op_ss engine_op --corner ss_hot --at temp=-20,27,85
simulate op_ff engine_op --corner ff_cold --at temp=-20,27,85
simulate op_ff_low engine_op --corner ff_cold --at temp=85 --at vdd=1.08
for run in "$out"/op_*/spec/engine_op/*/; do
    $python benches/corner_study.py ratios "${run%/}" || status=1
done

# Kernel SNR at the corners, the crossings and tt at 85 C
echo "== kernels (schematic, calibrated at tt)"
simulate k_tt kernels --corner tt
simulate k_ss_hot kernels --corner ss_hot
simulate k_ff_cold kernels --corner ff_cold
simulate k_ss_cold_low kernels --corner ss_hot --at temp=-20
simulate k_ff_hot_low kernels --corner ff_cold --at temp=85 --at vdd=1.08
simulate k_tt_hot kernels --corner tt --at temp=85
for name in k_tt k_ss_hot k_ff_cold k_ss_cold_low k_ff_hot_low k_tt_hot; do
    [ -f "$out/$name.log" ] || continue
    line=$(grep "^kernels " "$out/$name.log" | head -1)
    [ -n "$line" ] || { echo "$name: no figures"; status=1; continue; }
    figures=$(echo "$line" | grep -o "\(snr[1-4]_db\|snr1p_db\|ipix_max_na\|static_error_k1_pct\|state_factor_max\)=[^,]*" | tr '\n' ' ')
    echo "$name ${line%%:*} $figures"
    for folder in "$out/$name"/spec/kernels/*/; do
        $python benches/corner_study.py fit "${folder%/}" || status=1
    done
done

# Power-up from zero at 85 C, 800 us with at least 4000 steps
echo "== power-up (schematic, kernel 1)"
for name in k_tt_hot k_ss_hot; do
    folder=$(ls -d "$out/$name"/spec/kernels/*/ 2>/dev/null | head -1)
    if [ -z "$folder" ]; then
        echo "corner_table: no kernels run for $name, so no power-up there" >&2
        status=1
        continue
    fi
    echo "power-up ${name#k_}"
    $python benches/corner_study.py powerup "${folder%/}" "$out/powerup_${name#k_}" \
        --stop-us 800 --steps 4000 --ramp-us 10 || status=1
done

exit $status
