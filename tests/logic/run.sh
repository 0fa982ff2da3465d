#!/usr/bin/env bash
# Sequencer bench and reset test
set -euo pipefail
cd "$(dirname "$0")/../.."

out="${SIGNOFF_DIR:-build/logic}"
iverilog_flags=(-g2012 -Wall -I model)
mkdir -p "$out"
status=0

# Compile one test, run it and read its figure
run_test() {
    local name=$1 figure=$2
    shift 2
    local log="$out/$name.log" simulation=0 lines

    echo "== compiling $name"
    if ! iverilog "${iverilog_flags[@]}" -s "$name" -o "$out/$name.vvp" "$@"; then
        echo "error: $name does not compile" >&2
        status=1
        return
    fi

    # Show the progress but leave the figure to this script
    echo "== running $name"
    set +e
    vvp -n "$out/$name.vvp" 2>&1 | tee "$log" | grep -v -E "^$figure = "
    simulation=${PIPESTATUS[0]}
    set -e
    if [ "$simulation" != 0 ]; then
        echo "error: $name ended with status $simulation (log in $log)" >&2
        status=1
        return
    fi

    lines=$(grep -E "^$figure = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "error: $name printed no single '$figure' line (log in $log)" >&2
        status=1
        return
    fi
    figures+=("$lines")
}

figures=()
run_test sequencer_bench failures \
    tests/logic/sequencer_bench.sv tests/logic/receiver.sv model/pixel_model.sv rtl/wake_sequencer.sv
run_test reset_test reset_unknowns \
    tb/reset_test.sv rtl/wake_sequencer.sv

# Print the figures that were read
echo "== figures"
for line in "${figures[@]}"; do
    echo "$line"
done
exit "$status"
