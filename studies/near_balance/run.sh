#!/usr/bin/env bash
# Near-balance study of the two rings
set -eu
cd "$(dirname "$0")/../.."
study=studies/near_balance
work=build/near_balance
config=$study/balance.toml
jobs=${JOBS:-2}

# Inputs of the slope runs and offsets of the long runs, in uV
SLOPE_INPUTS="-500 0 500"
OFFSETS="-200 0 200"

# Kicks into outb_p as label:amplitude:time, for about none, a quarter and a half period of ring B
KICKS="none:0:2u quarter:20u:2u half:50u:2.168u"

mkdir -p "$work/decks"

# Write one deck from balance.sp
write_deck() {
    local name=$1 vin0=$2 dv=$3 kick=$4 time=$5 end=$6
    local deck=$work/decks/$name.sp
    local param
    param=$(awk -v vin0="$vin0" -v dv="$dv" -v kick="$kick" -v time="$time" 'BEGIN {
        printf ".param vin0=%.6e dv=%.6e kick=%s kicktime=%s", vin0 * 1e-6, dv * 1e-6, kick, time
    }')
    sed -e "s/^\.param vin0=0 dv=0 kick=0 kicktime=2u\$/$param/" \
        -e "s/^tran 0\.5n 80u 0 0\.5n\$/tran 0.5n $end 0 0.5n/" "$study/balance.sp" > "$deck"
    if ! grep -qxF "$param" "$deck" ||
       ! grep -q "^tran 0\.5n $end 0 0\.5n\$" "$deck"; then
        echo "$name: balance.sp no longer holds the .param or tran line that run.sh rewrites" >&2
        exit 1
    fi
}

# Run one bench on its deck in the background, at most $jobs at a time
pids=()
start_run() {
    local bench=$1 name=$2
    while true; do
        local alive=() pid
        for pid in "${pids[@]}"; do
            if kill -0 "$pid" 2>/dev/null; then
                alive+=("$pid")
            fi
        done
        pids=("${alive[@]}")
        [ "${#pids[@]}" -lt "$jobs" ] && break
        sleep 5
    done
    echo "start $name ($bench)"
    rm -f "$work/$name.rc"
    (
        status=0
        signoff sim "$config" "$bench" --corner tt --samples 0 -j 1 -D "deck=$work/decks/$name.sp" \
            --out "build/signoff/balance.$name" > "$work/$name.log" 2>&1 || status=$?
        echo "$status" > "$work/$name.rc"
    ) &
    pids+=("$!")
}

# Wait for every run, fail on any that failed, and delete the waveforms
finish_runs() {
    wait
    pids=()
    local bench=$1 name folder failed=0
    shift
    for name in "$@"; do
        folder=build/signoff/balance.$name/spec/$bench/tt
        if [ "$(cat "$work/$name.rc" 2>/dev/null)" != 0 ]; then
            echo "$name failed (signoff sim exit $(cat "$work/$name.rc" 2>/dev/null || echo none), log $work/$name.log)" >&2
            tail -5 "$work/$name.log" >&2
            failed=1
        fi
        rm -f "$folder/balance.txt"
    done
    [ "$failed" -eq 0 ] || exit 1
}

# Read one figure of a run, failing when it is missing or not a number
figure() {
    local bench=$1 name=$2 key=$3 value
    value=$(awk -v key="$key" '$1 == key && $2 == "=" {value = $3} END {print value}' \
        "build/signoff/balance.$name/spec/$bench/tt/post.log" 2>/dev/null || true)
    case "$value" in
        ""|*[!0-9eE.+-]*) echo "$name: no number for $key (read '$value')" >&2; exit 1 ;;
    esac
    echo "$value"
}

# Read one figure of a fit
fit_figure() {
    local output=$1 key=$2 value
    value=$(printf '%s\n' "$output" | awk -v key="$key" '$1 == key && $2 == "=" {print $3}')
    case "$value" in
        ""|*[!0-9eE.+-]*) echo "fit: no number for $key (read '$value')" >&2; exit 1 ;;
    esac
    echo "$value"
}

# Name of a run from its offset in uV
run_name() {
    echo "$1" | sed -e 's/^-/m/' -e 's/^\([1-9]\)/p\1/'
}

echo "step 1: slope and balance point from 12 us runs at $SLOPE_INPUTS uV"
names=""
for vin in $SLOPE_INPUTS; do
    name=slope_$(run_name "$vin")
    write_deck "$name" 0 "$vin" 0 2u 12u
    start_run slope "$name"
    names="$names $name"
done
finish_runs slope $names

pairs=""
for vin in $SLOPE_INPUTS; do
    name=slope_$(run_name "$vin")
    difference=$(figure slope "$name" diff_mean_hz)
    echo "  vin $vin uV: fA - fB = $difference Hz"
    pairs="$pairs $vin:$difference"
done
fit=$(python3 "$study/analyse.py" --fit="$pairs")
slope=$(fit_figure "$fit" slope_hz_per_uv)
vin0=$(fit_figure "$fit" zero_uv)
residual=$(fit_figure "$fit" residual_hz)
echo "  slope = $slope Hz/uV, vin0 = $vin0 uV, residual $residual Hz"

echo "step 2: 80 us runs at vin0 + $OFFSETS uV, kicks $KICKS"
names=""
for entry in $KICKS; do
    IFS=: read -r label kick time <<< "$entry"
    for dv in $OFFSETS; do
        name=dv$(run_name "$dv")_$label
        write_deck "$name" "$vin0" "$dv" "$kick" "$time" 80u
        start_run balance "$name"
        names="$names $name"
    done
done
finish_runs balance $names

echo "step 3: figures"
printf '%-14s %6s %8s %8s %11s %11s %10s %10s %10s %10s\n' \
    run dv_uv shift lag_10us fa_mhz fb_mhz diff_mean diff_phase early late
for entry in $KICKS; do
    IFS=: read -r label kick time <<< "$entry"
    pairs=""
    for dv in $OFFSETS; do
        name=dv$(run_name "$dv")_$label
        shift_cycles=$(figure balance "$name" lag_shift_cycles)
        lag=$(figure balance "$name" lag_start_cycles)
        fa=$(figure balance "$name" fa_mhz)
        fb=$(figure balance "$name" fb_mhz)
        mean=$(figure balance "$name" diff_mean_hz)
        phase=$(figure balance "$name" diff_phase_hz)
        early=$(figure balance "$name" diff_phase_early_hz)
        late=$(figure balance "$name" diff_phase_late_hz)
        printf '%-14s %6s %8.4f %8.4f %11.6f %11.6f %10.2f %10.2f %10.2f %10.2f\n' \
            "$name" "$dv" "$shift_cycles" "$lag" "$fa" "$fb" "$mean" "$phase" "$early" "$late"
        pairs="$pairs $dv:$phase"
    done

    # Line through the three offsets of one kick, against step 1
    fit=$(python3 "$study/analyse.py" --fit="$pairs")
    kick_slope=$(fit_figure "$fit" slope_hz_per_uv)
    kick_zero=$(fit_figure "$fit" zero_uv)
    kick_residual=$(fit_figure "$fit" residual_hz)
    awk -v kick="$label ($kick at $time)" -v slope="$kick_slope" -v zero="$kick_zero" -v residual="$kick_residual" \
        -v reference="$slope" 'BEGIN {
        printf "kick %s: slope %.4f Hz/uV (%.2f%% of step 1), zero at %+.3f uV from vin0, residual %.2f Hz\n",
            kick, slope, 100 * slope / reference, zero, residual
    }'
done
