#!/usr/bin/env bash
# Step check of the tuning point at the 1 ns cap of the benches and at 2 ns
set -u -o pipefail
cd "$(dirname "$0")/../.."

CONFIG=studies/step_cap/step_cap.toml
OUT_PREFIX=build/signoff/step_cap
LOGS=build/signoff/step_cap.logs
POINTS=${POINTS:-"tuning_point tuning_point_2n"}
CORNERS=${CORNERS:-"tt ss_cold ff_hot"}
export CONFIG OUT_PREFIX LOGS

source studies/run_one.sh

post() {
    echo "$OUT_PREFIX.$1.$2/spec/$1/$2/post.log"
}

# Compare each point's counts with its fine deck
compare() {
    local status=0 point corner count ring
    for point in $POINTS; do
        for corner in $CORNERS; do
            for count in tuning_count centre_count; do
                for ring in fa fb; do
                    if ! python3 benches/step_check.py --name "${count}_${ring}_mhz" \
                        "$(post "$point" "$corner")" "$(post "${point}_fine" "$corner")" \
                        | sed "s/^/$point $corner ${count}_${ring}: /"; then
                        status=1
                    fi
                done
            done
        done
    done
    return $status
}

if [ "${1:-}" = "--table" ]; then
    compare
    exit
fi

mkdir -p "$LOGS"
status=0
for point in $POINTS; do
    for corner in $CORNERS; do
        echo "$point $corner"
        echo "${point}_fine $corner"
    done
done | xargs -P "${JOBS:-2}" -n 2 bash -c 'run_one "$@"' run_one || status=1

compare || status=1
exit $status
