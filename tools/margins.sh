#!/usr/bin/env bash
# One corner of make margins: CONFIG CORNER FOLDER, prints one line of the table
set -u
config=$1 corner=$2 folder=$3
mkdir -p "$folder"

# a figure the bench printed, or nothing when the log or the number is missing
figure() {
  [ -f "$2" ] || return 0
  sed -n "s/^$1 *= *//p" "$2" | tail -n 1 | grep -E '^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$'
}

# least detected charge; a bisection whose 40 fC run sets no FLAG prints none
out=$folder/strike.$corner
signoff sim "$config" strike_pw strike_nw --corner "$corner" --samples 0 --out "$out" > "$out.log" 2>&1
charges=""
for bench in strike_pw strike_nw; do
  log=$out/spec/$bench/$corner/run.log
  charge=$(figure qmin_fc "$log")
  if [ -z "$charge" ]; then
    grep -q "^bisection void" "$log" 2>/dev/null || { echo "margins: $bench did not run at $corner, see $out.log" >&2; exit 1; }
    charge=none
  fi
  charges="$charges $charge"
done

# first record level that sets FLAG
levels=""
for bench in noise_white noise_lp; do
  first=over_1.3
  for level in 1.0 1.1 1.2 1.3; do
    out=$folder/$bench.$corner.$level
    signoff sim "$config" "$bench" --corner "$corner" --samples 0 --at "level=$level" --out "$out" > "$out.log" 2>&1
    flags=$(figure false_flags "$(ls "$out"/spec/"$bench"/*/run.log 2>/dev/null | head -n 1)")
    [ -n "$flags" ] || { echo "margins: $bench void at $corner, level $level, see $out.log" >&2; exit 1; }
    if awk -v flags="$flags" 'BEGIN { exit !(flags + 0 > 0) }'; then
      first=$level
      break
    fi
  done
  levels="$levels $first"
done

echo "$corner$charges$levels"
