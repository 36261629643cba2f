#!/bin/sh
# ==========================================================================
# test_rules.sh: rule script on drawn layouts with known answers
# ==========================================================================

set -eu

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

fail() {
    echo "test_rules: $*" >&2
    exit 1
}

failures=0

miss() {
    echo "FAIL $*"
    failures=$((failures + 1))
}

# Runs the script on a case and leaves its output in $out and its exit
# status in $code.
run() {
    out=$folder/$1.out
    shift
    set +e
    "$python" "$root/layout/rules.py" "$@" >"$out" 2>&1
    code=$?
    set -e
}

# Prints the line of the rule NAME. Exactly one such line must exist.
rule_line() {
    awk -v name="$1" '
        $1 == name && $2 == "=" { count++; line = $0 }
        END { if (count != 1) exit 1; print line }' "$out"
}

field() {
    echo "$1" | awk -v n="$2" '{ print $n }'
}

# Prints x,y of the position at the end of the rule line of NAME
position() {
    rule_line "$1" | sed -n 's/.* at (\(.*\))$/\1/p' | tr -d ' '
}

# --------------------------------------------------------------------------
# Setup
# --------------------------------------------------------------------------

root=$(pwd)
[ -r "$root/layout/rules.py" ] || fail "run from the project root, layout/rules.py not found"
python=${PYTHON_EXE:-}
[ -n "$python" ] || fail "PYTHON_EXE is not set"
"$python" -c "import klayout.db" 2>/dev/null || fail "$python has no klayout module"

folder=$root/build/tests/rules
rm -rf "$folder"
"$python" "$root/tests/cases/rules_layouts.py" "$folder" || fail "layouts could not be drawn"

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

# The columns are the exit status, the LU.b count and farthest corner (um,
# "-" where nothing is judged), the wide-space count, worst space, metal
# and required space, and the position of one worst case.
checked=0
while read -r name status lu far wide worst metal need at; do
    case $name in ''|'#'*) continue ;; esac
    checked=$((checked + 1))
    run "$name" "$folder/$name.gds"
    verdict=pass

    [ "$code" = "$status" ] || { miss "$name: exit $code, expected $status"; verdict=FAIL; }

    if line=$(rule_line lu_b_violations); then
        [ "$(field "$line" 3)" = "$lu" ] || { miss "$name: $line, expected $lu"; verdict=FAIL; }
        if [ "$far" = "-" ]; then
            grep -q '^lu_b: .*nothing to judge$' "$out" || { miss "$name: no note of nothing to judge"; verdict=FAIL; }
            [ "$(field "$line" 4)" = "" ] || { miss "$name: $line, expected no farthest"; verdict=FAIL; }
        else
            [ "$(field "$line" 5)" = "$far" ] || { miss "$name: $line, expected farthest $far"; verdict=FAIL; }
        fi
    else
        miss "$name: no single lu_b_violations line"
        verdict=FAIL
    fi

    if line=$(rule_line wide_space_violations); then
        [ "$(field "$line" 3)" = "$wide" ] || { miss "$name: $line, expected $wide"; verdict=FAIL; }
        if [ "$worst" != "-" ]; then
            [ "$(field "$line" 5)" = "$worst" ] && [ "$(field "$line" 8)" = "$metal" ] &&
                [ "$(field "$line" 9)" = "($need" ] ||
                { miss "$name: $line, expected $worst on $metal, $need required"; verdict=FAIL; }
        fi
    else
        miss "$name: no single wide_space_violations line"
        verdict=FAIL
    fi

    if [ "$at" != "-" ]; then
        rule=${at%%:*}
        [ "$rule" = lu ] && rule=lu_b_violations || rule=wide_space_violations
        [ "$(position "$rule")" = "${at#*:}" ] || { miss "$name: worst not at ${at#*:}"; verdict=FAIL; }
    fi

    printf '%-17s exit %s  lu_b %s %-7s  wide %s %-6s  %s\n' "$name" "$code" "$lu" "$far" "$wide" "$worst" "$verdict"
done <<'EOF'
lu_inside         0  0  19.900  0  -      -          -      -
lu_outside        1  1  20.100  0  -      -          -      -
lu_diagonal_in    0  0  19.799  0  -      -          -      -
lu_diagonal_out   1  1  20.082  0  -      -          -      -
lu_no_tie         1  1  none    0  -      -          -      -
lu_tie_in_nwell   1  1  none    0  -      -          -      -
lu_nwell_only     0  0  -       0  -      -          -      -
lu_far_right      1  1  25.080  0  -      -          -      lu:26.000,3.000
lu_far_left       1  1  25.080  0  -      -          -      lu:-25.000,3.000
m1_inside         0  0  -       0  -      -          -      -
m1_outside        1  0  -       1  0.210  Metal1     0.220  wide:0.605,1.000
m1_short_run      0  0  -       0  -      -          -      -
m1_run_long       1  0  -       1  0.210  Metal1     0.220  -
m1_narrow         0  0  -       0  -      -          -      -
m1_just_wide      1  0  -       1  0.210  Metal1     0.220  -
m1_notch          1  0  -       1  0.210  Metal1     0.220  wide:1.500,2.000
m1_stub           0  0  -       0  -      -          -      -
m1_two_first      1  0  -       2  0.200  Metal1     0.220  wide:0.600,1.000
m1_two_second     1  0  -       2  0.200  Metal1     0.220  wide:10.600,1.000
m2_narrow         0  0  -       0  -      -          -      -
m2_wide           1  0  -       1  0.230  Metal2     0.240  -
m2_plate_inside   0  0  -       0  -      -          -      -
m2_plate_outside  1  0  -       1  0.590  Metal2     0.600  wide:12.295,6.000
m2_plate_close    1  0  -       1  0.210  Metal2     0.600  -
m2_plate_short    0  0  -       0  -      -          -      -
m2_plate_narrow   0  0  -       0  -      -          -      -
m345              1  0  -       1  0.230  Metal5     0.240  -
tm2_inside        0  0  -       0  -      -          -      -
tm2_outside       1  0  -       1  4.900  TopMetal2  5.000  wide:8.450,30.000
tm2_short_run     0  0  -       0  -      -          -      -
tm2_narrow        0  0  -       0  -      -          -      -
EOF
[ "$checked" -eq 31 ] || fail "$checked known-answer cases ran, expected 31"

# --------------------------------------------------------------------------
# Inputs that cannot be judged
# --------------------------------------------------------------------------

# Each must end with status 2 and a message, and print no rule line.
cannot() {
    label=$1
    shift
    run "$label" "$@"
    if [ "$code" != 2 ]; then
        miss "$label: exit $code, expected 2"
    elif ! grep -q '^rules: ' "$out" || grep -q '_violations' "$out"; then
        miss "$label: no message, or a rule line printed"
    else
        printf '%-17s exit 2  %s\n' "$label" "$(head -n 1 "$out")"
        return
    fi
}

cannot missing_file  "$folder/absent.gds"
cannot truncated     "$folder/truncated.gds"
cannot text          "$folder/text.gds"
cannot empty         "$folder/empty.gds"
cannot two_tops      "$folder/two_tops.gds"
cannot missing_top   "$folder/m1_outside.gds" NOPE
cannot no_arguments
cannot extra_argument "$folder/m1_outside.gds" TOP TOP

# The named top cell of a two-top layout is judged
run named_top "$folder/two_tops.gds" TOP
if [ "$code" = 1 ] && [ "$(field "$(rule_line wide_space_violations)" 3)" = 1 ]; then
    echo "named_top         exit 1  wide 1"
else
    miss "named_top: exit $code, expected 1 with one wide-space violation"
fi

if [ "$failures" -ne 0 ]; then
    fail "$failures checks failed"
fi
echo "test_rules: pass"
