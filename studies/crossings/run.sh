#!/usr/bin/env bash
# Channel blocks at the corner crossings
set -u
cd "$(dirname "$0")/../.."

CONFIG=studies/crossings/crossings.toml
OUT_PREFIX=build/signoff/crossings
LOGS=build/signoff/crossings.logs
BENCHES="ring depth headroom centre"
DEFAULT_CORNERS="ss_3v6 ff_3v0 ss_rc_low ff_rc_high ss_3v0_hot tt ss_cold ff_hot"
export CONFIG OUT_PREFIX LOGS

# Read device currents on the schematic, because extraction renumbers devices
SCHEMATIC_BENCHES="depth headroom"
export SCHEMATIC_BENCHES
source studies/run_one.sh

# Tables of figures and verdicts
table() {
    python3 - "$@" <<'PY'
import math
import os
import re
import sys

prefix = sys.argv[1]
corners = sys.argv[2:]

# Figures shown for each bench, in order
SHOWN = {
    "ring": ("f_mhz", "t_start_us", "disabled_ok", "tail_headroom_v", "switch_share_pct", "idd_ua", "swing_v"),
    "depth": ("i0_ua", "depth_a_pct", "depth_b_pct"),
    "headroom": ("tail_margin_v", "pair_margin_v", "cm_low_v", "cm_high_v"),
    "centre": ("fa_mhz", "fb_mhz", "ring_mismatch_pct", "swing_a_v", "swing_b_v"),
}
FIGURE = re.compile(r"^(\w+) = (.*)$")

# Rows of the specification
FREQUENCY_MIN = 4.0
FREQUENCY_MAX = 16.0
STARTUP_MAX = 2.0
SUPPLY_MAX = 25.0


class Missing(Exception):
    pass


def read_figures(bench, corner):
    """Return the figures that the bench's post script printed at one corner."""
    path = os.path.join(f"{prefix}.{bench}.{corner}", "spec", bench, corner, "post.log")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise Missing(f"{path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise Missing(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise Missing(f"{path}: line {number} is not a finite number: {line.strip()!r}")
        figures.setdefault(match.group(1), value)
    absent = [name for name in SHOWN[bench] if name not in figures]
    if absent:
        raise Missing(f"{path}: no {', '.join(absent)}")
    return figures


def frequency_verdict(label, value):
    if value <= 0:
        return f"{label} stops (0 MHz)"
    if not FREQUENCY_MIN <= value <= FREQUENCY_MAX:
        return f"{label} misses centre_frequency ({value:.6g} MHz)"
    return None


def verdict(bench, figures):
    """Return the misses of one run against the rows, or ok."""
    misses = []
    if bench == "ring":
        misses.append(frequency_verdict("ring", figures["f_mhz"]))
        if figures["t_start_us"] > STARTUP_MAX:
            misses.append(f"misses startup ({figures['t_start_us']:.6g} us)")
        if figures["disabled_ok"] != 1:
            misses.append("not held in its disabled state")
        if figures["tail_headroom_v"] <= 0:
            misses.append(f"tail out of saturation ({figures['tail_headroom_v']:.6g} V)")
        if figures["idd_ua"] > SUPPLY_MAX:
            misses.append(f"ring alone misses supply_current ({figures['idd_ua']:.6g} uA)")
    elif bench == "headroom":
        for kind in ("tail", "pair"):
            if figures[f"{kind}_margin_v"] <= 0:
                misses.append(f"{kind} out of saturation ({figures[kind + '_margin_v']:.6g} V)")
    elif bench == "centre":
        low = min(figures["fa_mhz"], figures["fb_mhz"])
        high = max(figures["fa_mhz"], figures["fb_mhz"])
        misses.append(frequency_verdict("slower ring", low))
        misses.append(frequency_verdict("faster ring", high))
    elif bench == "depth":
        return "no row"
    misses = [miss for miss in misses if miss]
    return "; ".join(misses) if misses else "ok"


errors = 0
missed = 0
for bench, names in SHOWN.items():
    print(f"\n{bench}\n")
    print("| corner | " + " | ".join(names) + " | verdict |")
    print("|---" * (len(names) + 2) + "|")
    for corner in corners:
        try:
            figures = read_figures(bench, corner)
        except Missing as error:
            print(f"| {corner} | " + " | ".join("-" for _ in names) + f" | MISSING: {error} |")
            errors += 1
            continue
        judged = verdict(bench, figures)
        if judged not in ("ok", "no row"):
            missed += 1
        print(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name in names) + f" | {judged} |")

print(f"\n{missed} runs miss a row, {errors} runs lack figures")
sys.exit(1 if errors else 0)
PY
}

# Figures for the self-test
write_post() {
    local folder=$1/crossings.$2.$3/spec/$2/$3
    mkdir -p "$folder"
    cat > "$folder/post.log"
}

good_ring() {
    printf 'f: qualified crossings found 11 of 11 needed\nf_mhz = %s\nt_start_us = %s\ndisabled_ok = %s\n' "$1" "$2" "$3"
    printf 'tail_headroom_v = %s\nswitch_share_pct = 0.2\nidd_ua = %s\nswing_v = 0.9\n' "$4" "$5"
}

good_centre() {
    printf 'f0_mhz = %s\nfa_mhz = %s\nf0_mhz = %s\nfb_mhz = %s\n' "$1" "$1" "$2" "$2"
    printf 'swing_a_v = 0.9\nswing_b_v = 0.9\nring_mismatch_pct = 0.03\n'
}

# Expect one exit status and one text in the table of a case
expect() {
    local name=$1 status=$2 text=$3 output actual
    shift 3
    output=$(table "$@" 2>&1)
    actual=$?
    if [ "$actual" -eq "$status" ] && grep -qF -- "$text" <<< "$output"; then
        echo "pass  $name"
    else
        echo "FAIL  $name (status $actual, expected $status and \"$text\")"
        echo "$output" | sed 's/^/      /'
        self_failed=$((self_failed + 1))
    fi
}

# Write one case of every bench, with the ring and centre lines given
write_case() {
    local root=$1 corner=$2
    good_ring $3 $4 $5 $6 $7 | write_post "$root" ring "$corner"
    good_centre $8 $9 | write_post "$root" centre "$corner"
    printf 'depth_a_pct = 7.0\ndepth_b_pct = 7.0\ni0_ua = 0.8\n' | write_post "$root" depth "$corner"
    printf 'tail_margin_v = %s\npair_margin_v = 1.6\ncm_low_v = 0\ncm_high_v = 2.0\n' "${10}" \
        | write_post "$root" headroom "$corner"
}

self_test() {
    local root
    root=$(mktemp -d)
    self_failed=0

    # Rows met and each limit just passed
    write_case "$root" nominal 6.2 0.3 1 1.3 8.8 5.7 5.7 0.33
    write_case "$root" slow_ring 3.999 0.3 1 1.3 8.8 5.7 5.7 0.33
    write_case "$root" fast_ring 16.001 0.3 1 1.3 8.8 5.7 5.7 0.33
    write_case "$root" stopped 0 4.5 1 1.3 8.8 5.7 5.7 0.33
    write_case "$root" late 6.2 2.001 1 1.3 8.8 5.7 5.7 0.33
    write_case "$root" enabled 6.2 0.3 0 1.3 8.8 5.7 5.7 0.33
    write_case "$root" triode 6.2 0.3 1 -0.001 8.8 5.7 5.7 0.33
    write_case "$root" hungry 6.2 0.3 1 1.3 25.001 5.7 5.7 0.33
    write_case "$root" a_slow 6.2 0.3 1 1.3 8.8 3.999 5.7 0.33
    write_case "$root" b_slow 6.2 0.3 1 1.3 8.8 5.7 3.999 0.33
    write_case "$root" a_fast 6.2 0.3 1 1.3 8.8 16.001 5.7 0.33
    write_case "$root" b_fast 6.2 0.3 1 1.3 8.8 5.7 16.001 0.33
    write_case "$root" tail_margin 6.2 0.3 1 1.3 8.8 5.7 5.7 -0.001
    expect "rows met" 0 "| nominal | 6.2 | 0.3 | 1 | 1.3 | 0.2 | 8.8 | 0.9 | ok |" "$root/crossings" nominal
    expect "ring just below 4 MHz" 0 "ring misses centre_frequency (3.999 MHz)" "$root/crossings" slow_ring
    expect "ring just above 16 MHz" 0 "ring misses centre_frequency (16.001 MHz)" "$root/crossings" fast_ring
    expect "ring stopped" 0 "ring stops (0 MHz); misses startup (4.5 us)" "$root/crossings" stopped
    expect "start just after 2 us" 0 "misses startup (2.001 us)" "$root/crossings" late
    expect "ring not held disabled" 0 "not held in its disabled state" "$root/crossings" enabled
    expect "ring tail just out of saturation" 0 "tail out of saturation (-0.001 V)" "$root/crossings" triode
    expect "ring just above 25 uA" 0 "ring alone misses supply_current (25.001 uA)" "$root/crossings" hungry
    expect "ring A slower" 0 "slower ring misses centre_frequency (3.999 MHz)" "$root/crossings" a_slow
    expect "ring B slower" 0 "slower ring misses centre_frequency (3.999 MHz)" "$root/crossings" b_slow
    expect "ring A faster" 0 "faster ring misses centre_frequency (16.001 MHz)" "$root/crossings" a_fast
    expect "ring B faster" 0 "faster ring misses centre_frequency (16.001 MHz)" "$root/crossings" b_fast
    expect "transconductor tail just out of saturation" 0 "tail out of saturation (-0.001 V)" "$root/crossings" tail_margin
    expect "count of misses" 0 "12 runs miss a row, 0 runs lack figures" "$root/crossings" \
        nominal slow_ring fast_ring stopped late enabled triode hungry a_slow b_slow a_fast b_fast tail_margin

    # Missing and garbled input
    write_case "$root" garbled 6.2 0.3 1 1.3 8.8 5.7 5.7 0.33
    sed -i 's/^f_mhz = .*/f_mhz = 6.2.1/' "$root/crossings.ring.garbled/spec/ring/garbled/post.log"
    write_case "$root" not_finite 6.2 0.3 1 1.3 8.8 5.7 5.7 0.33
    sed -i 's/^fb_mhz = .*/fb_mhz = nan/' "$root/crossings.centre.not_finite/spec/centre/not_finite/post.log"
    write_case "$root" absent 6.2 0.3 1 1.3 8.8 5.7 5.7 0.33
    sed -i '/^t_start_us/d' "$root/crossings.ring.absent/spec/ring/absent/post.log"
    write_case "$root" no_log 6.2 0.3 1 1.3 8.8 5.7 5.7 0.33
    rm "$root/crossings.depth.no_log/spec/depth/no_log/post.log"
    expect "garbled figure" 1 "line 2 does not parse: 'f_mhz = 6.2.1'" "$root/crossings" garbled
    expect "figure not finite" 1 "is not a finite number: 'fb_mhz = nan'" "$root/crossings" not_finite
    expect "figure missing" 1 "no t_start_us" "$root/crossings" absent
    expect "post log missing" 1 "No such file or directory" "$root/crossings" no_log
    expect "corner never run" 1 "4 runs lack figures" "$root/crossings" never_run

    rm -rf "$root"
    echo "self-test: $self_failed failed"
    [ "$self_failed" -eq 0 ]
}

# Command line
case ${1:-} in
    # Check the table code on figures written here
    --self-test)
        self_test
        exit
        ;;
    # Print the tables of earlier runs
    --table)
        shift
        corners=${*:-$DEFAULT_CORNERS}
        table "$OUT_PREFIX" $corners
        exit
        ;;
esac

corners=${*:-$DEFAULT_CORNERS}
mkdir -p "$LOGS"

# Run two benches at a time
status=0
for corner in $corners; do
    for bench in $BENCHES; do
        echo "$bench $corner"
    done
done | xargs -P 2 -n 2 bash -c 'run_one "$@"' run_one || status=1

table "$OUT_PREFIX" $corners || status=1
if [ "$status" -ne 0 ]; then
    echo "crossings: a run failed or a figure is missing"
fi
exit $status
