#!/bin/sh
# Review case studies
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Difference gain of fA - fB over the input, Hz per uV
gain=27

# Write one deck with the kit path and a corner filled in
deck() {
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s/@PROCESS@/$2/" -e "s/@TEMP@/$3/" -e "s/@VDD@/$4/" \
        "$here/$1.sp" > "$work/$1.sp"
}

# Run one deck and keep its printed figures
simulate() {
    if ! ngspice -b "$work/$1.sp" > "$work/$1.log" 2>&1; then
        tail -5 "$work/$1.log"
        echo "$1 failed: ngspice exited with an error"
        exit 1
    fi
    if grep -q -i "^error" "$work/$1.log"; then
        grep -i "^error" "$work/$1.log" | head -5
        echo "$1 failed"
        exit 1
    fi
}

# Read one figure from a log, failing when it is missing or not a number
figure() {
    value=$(awk -v name="$2" '$1 == name && $2 == "=" {value = $3} END {print value}' "$work/$1.log")
    case "$value" in
        ""|*[!0-9eE.+-]*) echo "$1: no number for $2 (read '$value')" >&2; exit 1 ;;
    esac
    echo "$value"
}

echo "case 1: two rings pulled through a coupling capacitor (tt, about 1 minute)"
deck ring_lock tt 27 3.3
simulate ring_lock
grep -E "^(free|pulled|lock)_" "$work/ring_lock.log"
per_ff=$(figure ring_lock lock_pct_per_ff)
awk -v p="$per_ff" -v g="$gain" 'BEGIN {
    f0 = 7.82e6
    lock = p / 100 * 0.1 * f0
    printf "lock range at 0.1 fF = %.4f %% of f0 = %.0f Hz, inputs within %.0f uV of balance\n", p * 0.1, lock, lock / g
    printf "coupling for a lock range of 2 uV = %.2f aF\n", 2 * g / f0 / (p / 100) * 1000
    printf "pull-in time constant at 0.1 fF = %.0f us\n", 1e6 / (2 * 3.14159 * lock)
}'

echo "case 2: disabled state and start at EN rising (three corners)"
for corner in "tt 27 3.3" "ss -40 3.0" "ff 85 3.6"; do
    set -- $corner
    deck ring_disabled "$1" "$2" "$3"
    simulate ring_disabled
    echo "corner $1"
    grep -E "^(scheme|vbias|d[1-4]_mv|start_us) " "$work/ring_disabled.log"
done

echo "case 3: ring frequency against supply (tt)"
deck ring_supply tt 27 3.3
simulate ring_supply
grep -E "^(f0_mhz|sens_pct_per_v|curve_pct|repeat_ppm) " "$work/ring_supply.log"
sens=$(figure ring_supply sens_pct_per_v)
f0=$(figure ring_supply f0_mhz)
awk -v s="$sens" -v f="$f0" -v g="$gain" 'BEGIN {
    f0 = f * 1e6
    split("0 20000", inputs, " ")
    for (i = 1; i <= 2; i++) {
        spread = 0.04 * f0 + g * inputs[i]
        shift = s / 100 * 0.010 * spread
        printf "4%% mismatch, input %2d mV, 10 mV step: fA - fB moves %.0f Hz = %.2f uV, %.1f dB\n", inputs[i] / 1000, shift, shift / g, 20 * log(10000 / (shift / g)) / log(10)
    }
    printf "resolution for 60 dB to a tenth: %.0f Hz = %.1f ppm with a 10 mV step, %.0f Hz = %.0f ppm with 100 mV\n", g, g / f0 * 1e6, 10 * g, 10 * g / f0 * 1e6
}'

echo "case 4: ring frequency noise from its own devices (tt, about 40 s)"
deck ring_noise tt 27 3.3
simulate ring_noise
grep -E "^(gamma_rms|gamma_dc|node_noise|dfdvb_khz_per_mv|replica_gm_us|replica_share|white_hz_rthz|load_flicker_hz_rms|replica_hz_rms|replica_feed_hz_rms) " "$work/ring_noise.log"
white=$(figure ring_noise white_hz_rthz)
flicker=$(figure ring_noise load_flicker_hz_rms)
replica=$(figure ring_noise replica_hz_rms)
awk -v w="$white" -v fl="$flicker" -v r="$replica" -v g="$gain" 'BEGIN {
    band = 149.5
    white = sqrt(2) * w * sqrt(band) / g
    load = sqrt(2) * fl / g
    rep = sqrt(2) * r / g
    printf "both rings over 0.5 to 150 Hz at the input: white %.2f uVrms, load flicker %.2f uVrms, replica %.2f uVrms, total %.2f uVrms\n", white, load, rep, sqrt(white^2 + load^2 + rep^2)
}'

echo "case 5: 1:1 mirror mismatch over 40 seeds (three corners)"
for corner in "tt 27 3.3" "ss -40 3.0" "ff 85 3.6"; do
    set -- $corner
    deck mirror_mismatch "$1" "$2" "$3"
    simulate mirror_mismatch
    printf "corner %s " "$1"
    awk '$2 == "=" && $1 ~ /^(gmid|sigma)_/ {printf "%s=%.3g ", $1, $3} END {print ""}' "$work/mirror_mismatch.log"
done

echo "done"
