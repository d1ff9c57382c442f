#!/usr/bin/env bash
# Reruns the iq and delay decks that signoff writes at tt with another step ceiling.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=build/step_ceiling
rm -rf "$work"
mkdir -p "$work"

# SIGN-OFF DECKS AT TT
signoff sim signoff/hostrim.toml iq --corner tt > "$work/iq.log"
signoff sim signoff/hostrim.toml delay --corner tt > "$work/delay.log"

# SAME DECKS, OTHER CEILINGS
rerun() {
  local bench=$1 run=$2 from=$3 to=$4 name=$5
  local folder="$work/$bench-$name"
  cp -r "build/signoff/hostrim.sim.$bench/spec/$bench/$run" "$folder"
  grep -qF "$from" "$folder/run.sp" || { echo "no '$from' in the $bench deck"; exit 1; }
  sed -i "s|$from|$to|" "$folder/run.sp"
  (cd "$folder" && SPICE_USERINIT_DIR="$PWD/../../signoff/hostrim.sim.$bench/spice" ngspice -b run.sp > run.log 2>&1)
}
rerun iq tt "tran 50n 300u" "tran 50n 300u 0 0.1u" ceiling_0.1u
rerun delay tt_temp_-40 "tran 0.1n 2u 0 1n" "tran 0.1n 2u 0 0.5n" ceiling_0.5n
rerun delay tt_temp_-40 "tran 0.1n 2u 0 1n" "tran 0.1n 2u 0 2n" ceiling_2n

# FIGURES
figure() { grep -oE "^$2 = [-0-9.e+]+" "$1" | tail -1 | awk '{print $3}'; }
echo "iq idd_high_ua, no ceiling: $(figure build/signoff/hostrim.sim.iq/spec/iq/tt/run.log idd_high_ua)"
echo "iq idd_high_ua, 0.1 us:     $(figure "$work/iq-ceiling_0.1u/run.log" idd_high_ua)"
echo "iq idd_ua, no ceiling:      $(figure build/signoff/hostrim.sim.iq/spec/iq/tt/run.log idd_ua)"
echo "iq idd_ua, 0.1 us:          $(figure "$work/iq-ceiling_0.1u/run.log" idd_ua)"
echo "delay tpd_ns at -40 C, 0.5 ns: $(figure "$work/delay-ceiling_0.5n/run.log" tpd_ns)"
echo "delay tpd_ns at -40 C, 1 ns:   $(figure build/signoff/hostrim.sim.delay/spec/delay/tt_temp_-40/run.log tpd_ns)"
echo "delay tpd_ns at -40 C, 2 ns:   $(figure "$work/delay-ceiling_2n/run.log" tpd_ns)"
