# Shared checks for the generator tests, sourced by each test.

root=$(cd "$(dirname "$0")/../.." && pwd)
views="mag/CELL.mag gds/CELL.gds spice/CELL.spice lef/CELL.lef"

# expect_refusal DIR CELL ARGS...: the run must fail with one stderr line and
# leave no view of CELL under DIR/build.
expect_refusal() {
    dir=$1 cell=$2
    shift 2
    errors=$(mktemp)
    if (cd "$dir" && timeout 300 tclsh gen/almon.tcl "$@" 2>"$errors" >/dev/null); then
        echo "FAIL: almon.tcl $* succeeded"
        return 1
    fi
    lines=$(wc -l <"$errors")
    reason=$(cat "$errors")
    rm -f "$errors"
    if [ "$lines" -ne 1 ]; then
        echo "FAIL: almon.tcl $* wrote $lines lines to stderr, expected one"
        return 1
    fi
    for view in $views; do
        path="$dir/build/${view//CELL/$cell}"
        if [ -e "$path" ]; then
            echo "FAIL: almon.tcl $* left $path"
            return 1
        fi
    done
    echo "ok: almon.tcl $* refused: $reason"
}
