#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}
cd "$root"

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# TYPICAL MODEL PARAMETERS
mkdir -p "$folder/model"
cp rtl/hostrim_model_tt.svh "$folder/model/hostrim_model_params.svh"

# COMPILE AND RUN
# Each program must end on its own $finish with its figure printed once.
# A compile error, a $fatal or a missing figure fails the bench.
run() {
    local bench=$1 figure=$2 lines
    iverilog -g2012 -Wall -I "$folder/model" -s "$bench" -o "$folder/$bench.vvp" \
        rtl/hostrim_tmc.sv rtl/hostrim_model.sv "tb/logic/$bench.sv" 2> "$folder/$bench.compile.log" ||
        fail "$bench does not compile: $(head -5 "$folder/$bench.compile.log")"
    cat "$folder/$bench.compile.log" >&2
    (cd "$folder" && vvp -n "$bench.vvp") > "$folder/$bench.log" 2>&1 ||
        fail "$bench stopped: $(tail -3 "$folder/$bench.log")"
    grep -q '\$finish called' "$folder/$bench.log" || fail "$bench did not reach \$finish"

    lines=$(grep -cE "^$figure = [0-9]+\$" "$folder/$bench.log" || true)
    [ "$lines" = 1 ] || fail "$bench printed $figure $lines times"
    grep -E '^(FAIL|UNKNOWN) ' "$folder/$bench.log" || true
    grep -E "^$figure = " "$folder/$bench.log"
}

run tb_logic failures
run tb_reset unknown_outputs
