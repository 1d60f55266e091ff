# One study run through signoff sim
#
# Source this file after setting and exporting CONFIG, OUT_PREFIX and LOGS.
# SCHEMATIC_BENCHES names the benches that run on the schematic.

# Run one bench at one corner into its own folder
run_one() {
    local bench=$1 corner=$2 flags=""
    case " ${SCHEMATIC_BENCHES:-} " in
        *" $bench "*) flags=--schematic ;;
    esac
    echo "start $bench at $corner"
    if signoff sim "$CONFIG" "$bench" --corner "$corner" $flags --samples 0 -j 1 \
        --out "$OUT_PREFIX.$bench.$corner" > "$LOGS/$bench.$corner.log" 2>&1; then
        echo "done $bench at $corner"
    else
        echo "FAILED $bench at $corner, see $LOGS/$bench.$corner.log"
        return 1
    fi
}
export -f run_one
