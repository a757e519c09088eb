#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."

# Sample counts can be cut for a trial run, and the pages sent elsewhere with it.
RECORDS=${RECORDS_PAGES:-doc/records}
RUNS=${RECORDS_RUNS:-build/records}
JOBS=${RECORDS_JOBS:-2}
SAMPLES=${RECORDS_SAMPLES:-300}
CORNER_SAMPLES=${RECORDS_CORNER_SAMPLES:-30}
CONFIG=doc/records/crossings.toml
MODEL_CONFIG=signoff/clovref.toml
MODEL_CORNERS=(tt slow fast)
BENCHES=(function loop_ea loop_buffer psrr noise)
STAGES=("$@")
[ ${#STAGES[@]} -gt 0 ] || STAGES=(mismatch crossings tc_fine tc_mismatch model_tc model_noise)

mkdir -p "$RECORDS" "$RUNS"
failed=0

# ONE SIGNOFF SIM
# The exit status is kept, not acted on: a run that misses a row or stops is
# written down in its record.
simulate() {
    simulate_with "$CONFIG" "$@"
}

simulate_with() {
    local config=$1 name=$2
    shift 2
    local command=(signoff sim "$config" "$@" -j "$JOBS" --out "$RUNS/$name")
    local started
    started=$(date -u +%Y-%m-%dT%H:%M:%SZ)
    local begin=$SECONDS
    echo "== $name: ${command[*]}"
    "${command[@]}" > "$RUNS/$name.log" 2>&1
    local status=$?
    tail -n 3 "$RUNS/$name.log"
    printf 'command\t%s\nstarted\t%s\nseconds\t%s\nstatus\t%s\n' \
        "${command[*]}" "$started" "$((SECONDS - begin))" "$status" > "$RUNS/$name.run"
}

summarise() {
    local record=$1
    shift
    python3 doc/records/summarise.py "$record" --config "$CONFIG" \
        --output "$RECORDS/$record.md" "$@" || failed=1
}

# MODEL PARAMETERS AT EACH CORNER
# Both model stages read the same runs, so they are made once a call.
model_made=0
model_parameters() {
    [ "$model_made" = 1 ] && return
    local corner
    for corner in "${MODEL_CORNERS[@]}"; do
        simulate_with "$MODEL_CONFIG" "model_$corner" model --corner "$corner"
    done
    model_made=1
}

model_record() {
    local record=$1 page=$2 corner
    local runs=()
    for corner in "${MODEL_CORNERS[@]}"; do
        runs+=("$corner=$RUNS/model_$corner")
    done
    python3 doc/records/model_records.py "$record" "${runs[@]}" --config "$MODEL_CONFIG" \
        --jobs "$JOBS" --work "$RUNS/$page" --output "$RECORDS/$page.md" || failed=1
}

for stage in "${STAGES[@]}"; do
    case $stage in
    mismatch)
        simulate mismatch_tt mismatch --corner tt --samples "$SAMPLES"
        simulate mismatch_slow mismatch --corner slow --samples "$CORNER_SAMPLES"
        simulate mismatch_fast mismatch --corner fast --samples "$CORNER_SAMPLES"
        summarise mismatch "tt=$RUNS/mismatch_tt" "slow=$RUNS/mismatch_slow" \
            "fast=$RUNS/mismatch_fast"
        ;;
    crossings)
        simulate crossing_slow_hot "${BENCHES[@]}" --corner slow --at temp=85 --samples 0
        simulate crossing_fast_cold "${BENCHES[@]}" --corner fast --at temp=-20 --samples 0
        simulate crossing_fast_low "${BENCHES[@]}" --corner fast --at vdd=3.0 --samples 0
        simulate crossing_slow_high "${BENCHES[@]}" --corner slow --at vdd=3.6 --samples 0
        simulate crossing_ss_bcs_hot "${BENCHES[@]}" tc --corner ss_bcs_hot --samples 0
        simulate crossing_ff_wcs_cold "${BENCHES[@]}" tc --corner ff_wcs_cold --samples 0
        summarise crossings \
            "Slow process, hot, 3.0 V=$RUNS/crossing_slow_hot" \
            "Fast process, cold, 3.6 V=$RUNS/crossing_fast_cold" \
            "Fast process, hot, 3.0 V=$RUNS/crossing_fast_low" \
            "Slow process, cold, 3.6 V=$RUNS/crossing_slow_high" \
            "Slow MOS with fast passives, hot, 3.0 V=$RUNS/crossing_ss_bcs_hot" \
            "Fast MOS with slow passives, cold, 3.6 V=$RUNS/crossing_ff_wcs_cold"
        ;;
    tc_fine)
        simulate tc_fine tc_fine --corner tt,slow,fast --samples 0
        summarise tc_fine "tt, slow and fast=$RUNS/tc_fine"
        ;;
    tc_mismatch)
        simulate tc_mismatch_slow tc_samples --corner slow --samples "$CORNER_SAMPLES"
        simulate tc_mismatch_fast tc_samples --corner fast --samples "$CORNER_SAMPLES"
        summarise tc_mismatch "slow=$RUNS/tc_mismatch_slow" "fast=$RUNS/tc_mismatch_fast"
        ;;
    model_tc)
        model_parameters
        model_record tc model_tc
        ;;
    model_noise)
        model_parameters
        model_record noise model_noise
        ;;
    *)
        echo "record.sh: unknown stage '$stage'" >&2
        failed=1
        ;;
    esac
done

python3 doc/records/summarise.py index "$RECORDS" --output "$RECORDS/README.md" || failed=1
exit "$failed"
