#!/usr/bin/env bash
# Napel crossings
# Run each block's shortest bench once at each crossing corner, at that corner's
# own supply and temperature, which override a row's `at`. The benches whose rows
# have mismatch samples take the fewest that signoff allows (2); the others run
# once, nominal. Logs go to build/crossings/.
set -uo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-2}
out=build/crossings
mkdir -p "$out"
summary="$out/summary.txt"
: > "$summary"

# corner, VDDA and temperature
corners="slow_cold_high:3.6:-40 fast_hot_low:2.7:85 typical_best_passives:3.3:27 typical_worst_passives:3.3:27"

# shortest bench of each block
# stability: OTA, bias; comparator: comparator, down-shifter, ladder; phases: phase
# generator, up-shifters, DAC decode; gain_path: MDAC on the phase path; startup:
# ladder power-up path; sampling: strobe. The sign-off's gain bench replays edges
# recorded at the sign-off corners alone, so the crossings run its phase-path form.
benches="stability comparator phases gain_path startup sampling"

status=0
for entry in $corners; do
    IFS=: read -r corner vdd temp <<< "$entry"
    for bench in $benches; do
        echo "crossings: $bench at $corner (VDDA $vdd V, $temp C)"
        log="$out/${corner}_${bench}.log"
        case "$bench" in
            comparator|gain_path) samples="--samples 2" ;;
            *) samples="" ;;
        esac
        if ! signoff sim scripts/crossings.toml "$bench" --corner "$corner" \
                --at "vdd=$vdd" --at "temp=$temp" $samples -j "$jobs" \
                --out "$out/$corner/$bench" > "$log" 2>&1; then
            echo "crossings: $bench at $corner did not finish; see $log"
            status=1
        fi
        grep "^row \|^$bench " "$log" | tee -a "$summary"
    done
done
echo "crossings: summary in $summary"
exit $status
