#!/usr/bin/env bash
# Times one single-thread ngspice transient of the extracted eph_inv_x1
set -euo pipefail
cd "$(dirname "$0")/.."

signoff extract signoff/eph.toml eph_inv_x1 >/dev/null
run=build/budget
rm -rf "$run" && mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cp benches/inv_transient.sp "$run/"

cd "$run"
start=$(date +%s.%N)
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b inv_transient.sp > inv_transient.out 2>&1
end=$(date +%s.%N)
if grep -qiE "^error|failed" inv_transient.out || ! grep -q "^rise_ps \* 1e12" inv_transient.out; then
    cat inv_transient.out >&2
    exit 1
fi
grep -E "^(fall|rise)_ps \* 1e12" inv_transient.out
awk -v start="$start" -v end="$end" 'BEGIN { printf "inv_transient_seconds = %.2f\n", end - start }'
