#!/usr/bin/env bash
# Each block's shortest bench and the loop model at the crossings of the specification's ranges.
# Outside CI. Usage: tools/crossings.sh [jobs]
set -uo pipefail
jobs=${1:-2}
out=build/crossings
mkdir -p "$out"
status=0

# signoff's --at refuses a parameter that a deck never names, and the bias, PFD, pump, filter
# and park decks leave res_scale and cap_scale to their cells, so at the passives crossings
# those decks run through vilka.spice with the parameters written after the deck
temperature_cases="ss_cold:ss:temp=-40 ff_hot_low_supply:ff:vdd=0.665,temp=125"
passive_cases="ss_passives_low:ss:res_scale=0.8,cap_scale=0.8 ff_passives_high:ff:res_scale=1.2,cap_scale=1.2"
all_benches="bias pfd cp lpf park ring divider buffer model"
scaled_benches="ring divider buffer model"
plain_decks="bias pfd cp lpf park"

crossing() {
  local name=$1 corner=$2 settings=$3 benches=$4
  local args=()
  for item in ${settings//,/ }; do args+=(--at "$item"); done
  echo "== crossing $name: corner $corner, $settings"
  signoff sim signoff/vilka.toml $benches --corner "$corner" "${args[@]}" -j "$jobs" \
    --out "$out/$name" > "$out/$name.log" 2>&1 || echo "crossing $name: signoff sim exited $?"
  cat "$out/$name/spec/table.md" || { echo "crossing $name: no table"; status=1; }
}

for case in $temperature_cases; do
  IFS=: read -r name corner settings <<< "$case"
  crossing "$name" "$corner" "$settings" "$all_benches"
done

for case in $passive_cases; do
  IFS=: read -r name corner settings <<< "$case"
  crossing "$name" "$corner" "$settings" "$scaled_benches"
  params=()
  for item in ${settings//,/ }; do params+=(--param "$item"); done
  for deck in $plain_decks; do
    echo "== crossing $name: $deck deck at $corner, $settings"
    python3 -m vilka.spice "benches/$deck.sp" --corner "$corner" "${params[@]}" \
      --run-dir "$out/$name/decks/$deck" || { echo "crossing $name: $deck failed"; status=1; }
  done
done
exit $status
