#!/usr/bin/env bash
# Sign-off of every configuration

set -uo pipefail

cd "$(dirname "$0")/.."
mkdir -p build

# Note the commit and whether its sources were changed, for the datasheet plots
commit=$(git rev-parse HEAD 2>/dev/null || echo unknown)
if [[ $commit != unknown && -z $(git status --porcelain -- cells benches model layout rtl signoff 2>/dev/null) ]]; then
  sources=clean
else
  sources=modified
fi

# Start every configuration at once, since the small ones would otherwise leave cores idle
pids=()
names=()
for config in "$@"; do
  name=$(basename "$config" .toml)
  echo "== signoff run $config started, log in build/$name.signoff.log"
  (
    TIMEFORMAT="== signoff run $config took %0R s of wall time and %0U s of user and %0S s of system CPU"
    time signoff run "$config" > "build/$name.signoff.log" 2>&1
  ) 2> "build/$name.signoff.time" &
  pids+=("$!")
  names+=("$name")
done

# Wait for each, then print its log and time in the order given
status=0
for index in "${!pids[@]}"; do
  wait "${pids[$index]}" || status=1
  folder="build/signoff/${names[$index]}"
  [[ -d $folder ]] && printf 'commit %s\nsources %s\n' "$commit" "$sources" > "$folder/source.txt"
done
for name in "${names[@]}"; do
  echo "== signoff run signoff/$name.toml"
  cat "build/$name.signoff.log" "build/$name.signoff.time"
done
exit $status
