#!/usr/bin/env bash
# logic: the trim logic's self-checking Icarus bench (benches/logic_tb.sv)
# around the real-number model (model/wigtrim_model.sv, with rtl/trim_sar.sv
# inside) at the model's typical-corner parameters (model/params_nominal.txt,
# large-signal term off: see below).
#
# Prints on stdout only `cases = N` and `failures = N` (failed cases). The
# bench's whole output is in $SIGNOFF_DIR/logic.log (build/logic/ when run by
# hand); the failed checks, with their cases, also go to stderr.
# Exits non-zero when Icarus cannot compile or run the bench, or when the
# bench stops before its summary: a bench that cannot run is never a pass.
set -u

dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$dir" || exit 1
log=$dir/logic.log
vvp_file=$dir/logic_tb.vvp

die() {
  echo "logic: $*" >&2
  exit 1
}

for f in benches/logic_tb.sv model/wigtrim_model.sv rtl/trim_sar.sv model/params_nominal.txt; do
  [ -f "$f" ] || die "missing $f (run from the project's root)"
done

iverilog -g2012 -o "$vvp_file" -s logic_tb \
  benches/logic_tb.sv model/wigtrim_model.sv rtl/trim_sar.sv >"$dir/iverilog.log" 2>&1 ||
  { cat "$dir/iverilog.log" >&2; die "iverilog failed to compile the bench ($dir/iverilog.log)"; }

# The model's parameters with its large-signal gm term off: the cases check
# the search's result against the small-signal ideal code (where
# dut.f0_small_signal equals the reference). The model's large-signal term,
# from one unit's gm at the trim swing, is not matched to the transistors'
# trim yet (it gives +1.5% at code 75 and typ, where the tester's trim budget
# has 0.00%; model/README.md), and at 60 mV it moved the result of the
# ideal-126.6 trim to 121 (doc/failures.md, entry 31).
params=$dir/params_logic.txt
sed 's/^ls3_per_v2 .*/ls3_per_v2   0.0/' model/params_nominal.txt >"$params" || die "cannot write $params"
[ "$(grep -c '^ls3_per_v2   0.0$' "$params")" -eq 1 ] || die "ls3_per_v2 not found once in model/params_nominal.txt"

vvp -n "$vvp_file" +model_params="$params" >"$log" 2>&1
rc=$?
grep '^FAIL ' "$log" >&2
if [ "$rc" -ne 0 ]; then
  tail -n 5 "$log" >&2
  die "vvp exited with status $rc ($log)"
fi

# The bench's last lines: exactly one of each, then its end marker.
cases=$(grep -E '^cases = [0-9]+$' "$log")
fails=$(grep -E '^failures = [0-9]+$' "$log")
[ "$(grep -c -E '^(cases|failures) = ' "$log")" -eq 2 ] && [ -n "$cases" ] && [ -n "$fails" ] &&
  [ "$(grep -c -x 'end of logic_tb' "$log")" -eq 1 ] ||
  die "the bench's summary is missing or garbled ($log)"

echo "$cases"
echo "$fails"
