#!/usr/bin/env bash
# Sine record on transistors
# usage: scripts/sine.sh CORNER CONVERSIONS SIGNOFF
# signoff sim keeps a bench's output in its log until the bench ends, so this script
# follows that log while the converter runs, and then prints signoff's verdict.
set -uo pipefail
corner=$1
conversions=$2
signoff=$3
out=build/sine
log="$out/spec/converter/$corner/command.log"
mkdir -p build
echo "sine: $conversions conversions of a 1 MHz sine at $corner on transistors, in $out"
NAPEL_CONVERSIONS=$conversions "$signoff" sim signoff/napel.toml converter --corner "$corner" --out "$out" > build/sine.log 2>&1 &
run=$!

# Follow the bench's progress until signoff ends
tail -n +1 -F --pid="$run" "$log" 2>/dev/null &
follow=$!
wait "$run"
status=$?
wait "$follow"
echo "sine: signoff sim ended"
cat build/sine.log
exit "$status"
