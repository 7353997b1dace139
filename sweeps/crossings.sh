#!/bin/bash
# usage: sweeps/crossings.sh [BENCH...], from the project's root
# one signoff sim for each bench at each crossing; exits 1 if any run fails or misses a row

benches=(bootstrap_switch delay_cell comparator cmp_offset cmp_kickback plate_driver droop carry model adc)

# corner, then the supply or temperature that it is moved to ("-" for none)
crossings=(
    "ss_cold vdd=1.98"
    "ff_hot vdd=1.62"
    "ff_hot temp=-40"
    "ss_cold_passives_low -"
    "ff_hot_passives_high -"
)

config=sweeps/crossings.toml
out=build/crossings
[ $# -gt 0 ] && benches=("$@")
mkdir -p $out
failed=()
for bench in "${benches[@]}"; do
    for crossing in "${crossings[@]}"; do
        read -r corner at <<< "$crossing"
        tag=${bench}_${corner}
        command=(signoff sim $config $bench --corner $corner)
        if [ "$at" != "-" ]; then
            command+=(--at $at)
            tag=${tag}_${at/=/_}
        fi
        command+=(--out $out/$tag)
        echo "${command[*]}"
        if ! "${command[@]}" > $out/$tag.log 2>&1; then
            failed+=("$tag")
        fi
        grep -E "^row " $out/$tag.log
    done
done
if [ ${#failed[@]} -gt 0 ]; then
    echo "failed or missed: ${failed[*]}"
    exit 1
fi
echo "all crossings met"
