#!/bin/bash
# ==============================================================================
# build.sh  d_cosim library of the sequencer through vlnggen
# ==============================================================================

set -euo pipefail

if [ $# -gt 2 ] || [ "${1:-}" = "-h" ]; then
    echo "usage: cosim/build.sh [SOURCE.v [FOLDER]]" >&2
    exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
source=$(realpath "${1:-$root/rtl/sequencer.v}")
folder=$(realpath -m "${2:-$root/build/cosim/lib}")

# ------------------------------------------------------------------------------
# Shortened parameters
# ------------------------------------------------------------------------------

# At clk_ref of 100 kHz the deglitch is 40 us and the time-out 5 ms, which
# covers the scaled crystal's start and count with room at the slow
# corners. 64 cycles of the scaled crystal take 1.9 ms.
osc_count=${OSC_COUNT:-64}
deglitch=${DEGLITCH:-4}
timeout=${TIMEOUT:-500}
overrides=(-GOSC_COUNT=$osc_count -GDEGLITCH=$deglitch -GTIMEOUT=$timeout)

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

fail() {
    echo "build: $*" >&2
    exit 1
}

for tool in ngspice verilator g++ make; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
test -r "$source" || fail "no Verilog source at $source"
module=$(basename "$source" .v)

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

# vlnggen quits ngspice with status 0 when Verilator fails, so the source
# and the overrides are linted here first and the library is checked after.
verilator --lint-only -Wall "${overrides[@]}" "$source" \
    || fail "verilator lint of $source failed"

# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

# vlnggen writes MODULE_obj_dir, MODULE.so and three port headers into the
# folder it runs in, and refuses to run beside a stale inputs.h.
rm -rf "$folder"
mkdir -p "$folder"
cd "$folder"
log=$folder/vlnggen.log
status=0
ngspice vlnggen -- -j 2 "${overrides[@]}" "$source" < /dev/null > "$log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    cat "$log"
    fail "ngspice vlnggen exited with status $status"
fi

library=$folder/$module.so
if grep -q -E '^%(Error|Warning)' "$log" || [ ! -s "$library" ]; then
    cat "$log"
    fail "vlnggen built no library from $source"
fi
symbols=$(nm -D "$library")
grep -q ' T Cosim_setup$' <<< "$symbols" || fail "$library has no Cosim_setup"

# ------------------------------------------------------------------------------
# Port order
# ------------------------------------------------------------------------------

# d_cosim takes the inputs and then the outputs in the order of the
# generated headers, which is not the order of the module's ports. The deck
# is written for the order checked here.
inputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' "${module}_obj_dir/inputs.h" | tr '\n' ' ')
outputs=$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' "${module}_obj_dir/outputs.h" | tr '\n' ' ')
[ "$inputs" = "clk_ref rst_n osc_clk enable pg " ] \
    || fail "unexpected input order: $inputs"
[ "$outputs" = "osc_en clk_ok fault " ] \
    || fail "unexpected output order: $outputs"

cat > "$folder/parameters.txt" <<EOF
source    = $source
osc_count = $osc_count
deglitch  = $deglitch
timeout   = $timeout
EOF
echo "build: $library (OSC_COUNT $osc_count, DEGLITCH $deglitch, TIMEOUT $timeout)"
