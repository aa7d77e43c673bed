# Shared checks for the generator tests, sourced by each test.

root=$(cd "$(dirname "$0")/../.." && pwd)
views="mag/CELL.mag gds/CELL.gds spice/CELL.spice lef/CELL.lef"

# Every path under DIR except the generator's copy, one a line.
listing() {
    (cd "$1" && find . -path ./gen -prune -o -print | LC_ALL=C sort)
}

# expect_refusal DIR CELL ARGS...: the run must fail with one stderr line,
# leave no view of CELL under DIR/build and add no path to DIR (paint
# script, Magic log, directories or views under another name).
expect_refusal() {
    dir=$1 cell=$2
    shift 2
    errors=$(mktemp)
    before=$(listing "$dir")
    if (cd "$dir" && timeout 300 tclsh gen/almon.tcl "$@" 2>"$errors" >/dev/null); then
        echo "FAIL: almon.tcl $* succeeded"
        rm -f "$errors"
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
    added=$(LC_ALL=C comm -13 <(echo "$before") <(listing "$dir"))
    if [ -n "$added" ]; then
        echo "FAIL: almon.tcl $* left" $added
        return 1
    fi
    echo "ok: almon.tcl $* refused: $reason"
}
