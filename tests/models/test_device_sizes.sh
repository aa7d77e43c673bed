#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

work=build/tests/device_sizes
while getopts w: option; do
  case $option in
    w) work=$OPTARG ;;
    *) echo "usage: $0 [-w WORKDIR] [NETLIST ...]"; exit 2 ;;
  esac
done
shift $((OPTIND - 1))

models=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
run_timeout=120

fail() { echo "FAIL $*"; exit 1; }

# CORNERS
corners=()                      # name process temp vdd
names=$(tclsh char/corners.tcl) || fail "char/corners.tcl gave no corners"
for name in $names; do
  fields=$(tclsh char/corners.tcl "$name") || fail "char/corners.tcl has no $name"
  corners+=("$name $fields")
done
(( ${#corners[@]} > 0 )) || fail "char/corners.tcl gave no corners"

# INPUTS
if (( $# == 0 )); then
  shopt -s nullglob
  set -- build/spice/*.spice
  shopt -u nullglob
  (( $# > 0 )) || fail "no netlists in build/spice (run make gds first)"
fi
for netlist in "$@"; do
  [[ -f $netlist ]] || fail "no netlist $netlist"
done
command -v ngspice >/dev/null || fail "ngspice is not on PATH"
[[ -r $models ]] || fail "no models at $models"

# DEVICE SIZES
# Every line must be a comment, a subckt boundary or a sky130 MOSFET with
# plain W and L, so a netlist the parser cannot read fails instead of
# silently dropping devices.
sizes=$(awk '
  function parse(text, where,   count, token, first, i, model, width, length_) {
    sub(/[;$].*/, "", text)
    count = split(text, token, /[ \t]+/)
    if (token[1] == "") { shift_tokens(token, count); count-- }
    if (count == 0) return
    first = tolower(token[1])
    if (first == ".subckt" || first == ".ends" || first == ".end") return
    if (first !~ /^[xm]/) { bad(where, "not a device line: " text); return }
    model = ""; width = ""; length_ = ""
    for (i = 2; i <= count; i++) {
      if (token[i] ~ /^sky130_fd_pr__/) model = token[i]
      else if (tolower(token[i]) ~ /^w=/) width = substr(token[i], 3)
      else if (tolower(token[i]) ~ /^l=/) length_ = substr(token[i], 3)
    }
    if (model !~ /^sky130_fd_pr__[np]fet_/) { bad(where, "no sky130_fd_pr__ nfet or pfet model: " text); return }
    if (width !~ number || length_ !~ number) { bad(where, "W or L is not a plain number: " text); return }
    devices[FILENAME]++
    size[sprintf("%s %g %g", model, width, length_)] = 1
  }
  function shift_tokens(token, count,   i) { for (i = 1; i < count; i++) token[i] = token[i + 1] }
  function bad(where, message) { print "FAIL " where ": " message; errors++ }
  BEGIN {
    number = "^[0-9]*[.]?[0-9]+([eE][-+]?[0-9]+)?$"
    for (i = 1; i < ARGC; i++) files[ARGV[i]] = 1
  }
  FNR == 1 {
    if (pending != "") parse(pending, pending_at)
    pending = ""
  }
  /^[ \t]*\*/ || /^[ \t]*$/ { next }
  /^[ \t]*\+/ { sub(/^[ \t]*\+/, " "); pending = pending $0; next }
  {
    if (pending != "") parse(pending, pending_at)
    pending = $0; pending_at = FILENAME ":" FNR
  }
  END {
    if (pending != "") parse(pending, pending_at)
    for (file in files)
      if (!devices[file]) { print "FAIL " file ": no devices found"; errors++ }
    if (errors) exit 1
    for (key in size) print key
  }' "$@" | sort)
status=$?
if (( status != 0 )) || [[ -z $sizes ]] || grep -q '^FAIL' <<<"$sizes"; then
  grep '^FAIL' <<<"$sizes"
  fail "device sizes could not be read from $*"
fi
mapfile -t size_list <<<"$sizes"
echo "${#size_list[@]} distinct device sizes in $# netlist(s)"

# DECKS
rm -rf "$work"
for corner in "${corners[@]}"; do
  read -r name process temp vdd <<<"$corner"
  mkdir -p "$work/$name"
  {
    echo "* device sizes at $name"
    echo ".lib $models $process"
    echo ".temp $temp"
    echo "Vdd vdd 0 $vdd"
    index=0
    for entry in "${size_list[@]}"; do
      read -r model width length_ <<<"$entry"
      index=$((index + 1))
      # Each device is biased on, with its own drain source to read the current.
      if [[ $model == *pfet* ]]; then
        echo "Vd$index d$index 0 0"
        echo "X$index d$index 0 vdd vdd $model w=$width l=$length_"
      else
        echo "Vd$index d$index 0 $vdd"
        echo "X$index d$index vdd 0 0 $model w=$width l=$length_"
      fi
    done
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    for ((index = 1; index <= ${#size_list[@]}; index++)); do
      echo "print i(vd$index)"
    done
    echo "echo device-sizes-done"
    echo ".endc"
    echo ".end"
  } > "$work/$name/sizes.cir"
done

# RUNS
for corner in "${corners[@]}"; do
  read -r name _ <<<"$corner"
  (
    cd "$work/$name" || exit 1
    TIMEFORMAT='%R %U %S'
    { time timeout "$run_timeout" ngspice -b sizes.cir > ngspice.log 2>&1 </dev/null; echo $? > status; } 2> time
  ) &
done
wait

# CHECKS
failed=0
for corner in "${corners[@]}"; do
  read -r name _ <<<"$corner"
  directory=$work/$name
  log=$directory/ngspice.log
  problems=()
  status=$(cat "$directory/status" 2>/dev/null)
  if [[ -z $status ]]; then
    problems+=("ngspice did not run")
  elif (( status == 124 )); then
    problems+=("timed out after $run_timeout s")
  elif (( status != 0 )); then
    problems+=("ngspice exit $status")
  fi

  grep -Eq 'Dsub = .* is negative' "$log" 2>/dev/null && problems+=("Dsub is negative")
  grep -Eq 'Pclm = .* is not positive' "$log" 2>/dev/null && problems+=("Pclm is not positive")
  grep -q 'could not find a valid modelname' "$log" 2>/dev/null && problems+=("could not find a valid modelname")
  grep -q 'timestep too small' "$log" 2>/dev/null && problems+=("timestep too small")
  if (( ${#problems[@]} == 0 )); then
    other=$(grep -E -m 1 '^Error|[Ff]atal|aborted' "$log" 2>/dev/null)
    [[ -n $other ]] && problems+=("$other")
  fi

  missing=0
  for ((index = 1; index <= ${#size_list[@]}; index++)); do
    value=$(sed -n "s/^i(vd$index) = \([-+0-9.eE]*\)\$/\1/p" "$log" 2>/dev/null)
    if [[ -z $value ]] || ! awk -v current="$value" 'BEGIN { exit !(current > 1e-9 || current < -1e-9) }'; then
      missing=$((missing + 1))
    fi
  done
  (( missing > 0 )) && problems+=("$missing of ${#size_list[@]} currents missing or zero")
  grep -q '^device-sizes-done' "$log" 2>/dev/null || problems+=("output incomplete")

  read -r wall user system < "$directory/time" 2>/dev/null
  timing="${wall:-?} s wall, $(awk -v u="${user:-0}" -v s="${system:-0}" 'BEGIN { print u + s }') s CPU"
  if (( ${#problems[@]} == 0 )); then
    echo "$name ok (${#size_list[@]} sizes, $timing)"
  else
    failed=$((failed + 1))
    reason=$(printf '%s, ' "${problems[@]}")
    echo "$name FAIL ${reason%, } ($timing, log $log)"
    mapfile -t culprits < <(grep -o 'device instance m\.x[0-9]*\.' "$log" 2>/dev/null | grep -o '[0-9]*' | sort -un)
    for index in "${culprits[@]}"; do
      echo "    ${size_list[index - 1]}"
    done
  fi
done

(( failed == 0 ))
