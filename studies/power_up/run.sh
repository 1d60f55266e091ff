#!/usr/bin/env bash
# Channel start-up at power-up
set -u -o pipefail
cd "$(dirname "$0")/../.."

CONFIG=studies/power_up/power_up.toml
OUT_PREFIX=build/signoff/power_up
LOGS=build/signoff/power_up.logs
BENCHES=${BENCHES:-"vdd_ramp iref_late en_settled en_after_ramp"}
CORNERS=${CORNERS:-"tt ss_cold ff_hot"}
export CONFIG OUT_PREFIX LOGS

source studies/run_one.sh

# Table of the starts, with the notes of rings that did not start
table() {
    local lacking=0 bench corner log row absent name value line
    echo "| deck | corner | t_start_a_us | t_start_b_us | t_start_us |"
    echo "|---|---|---|---|---|"
    for bench in $BENCHES; do
        for corner in $CORNERS; do
            log=$OUT_PREFIX.$bench.$corner/spec/$bench/$corner/post.log
            row="| $bench | $corner |"
            absent=""
            for name in t_start_a_us t_start_b_us t_start_us; do
                value=$(sed -n "s/^$name = \([^ ]*\)$/\1/p" "$log" 2>/dev/null | tail -1)
                if [ -z "$value" ]; then
                    absent="$absent $name"
                    value=MISSING
                fi
                row="$row $value |"
            done
            echo "$row"
            if [ -n "$absent" ]; then
                echo "power_up: no$absent in $log" >&2
                lacking=$((lacking + 1))
            fi
        done
    done

    # List the notes that need a second look
    for bench in $BENCHES; do
        for corner in $CORNERS; do
            log=$OUT_PREFIX.$bench.$corner/spec/$bench/$corner/post.log
            grep -E "did not start|before the event" "$log" 2>/dev/null | while read -r line; do
                echo "$bench $corner: $line"
            done
        done
    done
    echo "$lacking runs lack figures"
    [ "$lacking" -eq 0 ]
}

if [ "${1:-}" = "--table" ]; then
    table
    exit
fi

# Run two decks at a time
mkdir -p "$LOGS"
status=0
for bench in $BENCHES; do
    for corner in $CORNERS; do
        echo "$bench $corner"
    done
done | xargs -r -P 2 -n 2 bash -c 'run_one "$@"' run_one || status=1

echo
table || status=1
if [ "$status" -ne 0 ]; then
    echo "power_up: a run failed or a figure is missing"
fi
exit $status
