#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl/reset"
rm -rf "$out"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset.vvp" "$root/rtl/selftest.sv" "$root/benches/reset/selftest_reset_tb.sv"
vvp -n "$out/reset.vvp" >"$out/reset.log"

cd "$root"
python3 -m bunlo.logic reset "$out/reset.log"
