#!/bin/sh
# ==========================================================================
# sensor_check.sh: effective capacitance of the bench sensor
# ==========================================================================

set -eu

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

fail() {
    echo "sensor_check: $*" >&2
    exit 1
}

# Prints the value of NAME from a line "NAME = VALUE". Exactly one such
# line must exist and VALUE must be a plain number.
figure() {
    awk -v name="$2" '
        $1 == name { count++; sign = $2; value = $3; fields = NF }
        END {
            if (count != 1 || sign != "=" || fields != 3) exit 1
            if (value !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) exit 1
            print value
        }' "$1"
}

within() {
    awk -v value="$1" -v target="$2" -v percent="$3" 'BEGIN {
        error = (value - target) / target * 100
        if (error < 0) error = -error
        exit !(error <= percent)
    }'
}

# Prints one row per figure and returns non-zero if any figure is absent,
# unparsable or outside its tolerance, or if ngspice reported an error.
check_log() {
    log=$1
    if [ ! -r "$log" ]; then
        echo "no log $log" >&2
        return 1
    fi
    if grep -qi 'error' "$log"; then
        echo "$log reports an error" >&2
        return 1
    fi

    status=0
    for row in "ceff_ref_pf     1.0    0.2" \
               "ceff_pad_ff     84.64  1.0" \
               "ceff_rh10_pf    5.0    0.5" \
               "ceff_rh90_pf    6.5    0.5" \
               "ceff_csens_pf   5.75   0.5" \
               "ceff_small_pf   0.2    0.5"; do
        set -- $row
        if ! value=$(figure "$log" "$1"); then
            echo "$log: $1 missing or unparsable" >&2
            status=1
            continue
        fi
        if within "$value" "$2" "$3"; then
            verdict=pass
        else
            verdict=FAIL
            status=1
        fi
        printf '%-15s %14s %8s %6s %%  %s\n' "$1" "$value" "$2" "$3" "$verdict"
    done
    return $status
}

# --------------------------------------------------------------------------
# Setup
# --------------------------------------------------------------------------

root=$(pwd)
deck=$root/tests/cases/sensor_cap.sp
[ -r "$deck" ] || fail "run from the project root, $deck not found"
[ -r "$root/spice/sensor.spice" ] || fail "spice/sensor.spice not found"
[ -r "$root/.spiceinit" ] || fail ".spiceinit not found"

: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
ngspice=${NGSPICE:-ngspice}
command -v "$ngspice" >/dev/null 2>&1 || fail "$ngspice not found"

run=$root/build/tests/sensor_cap
rm -rf "$run"
mkdir -p "$run"
cp "$root/.spiceinit" "$run/"

# --------------------------------------------------------------------------
# Log checks on known logs
# --------------------------------------------------------------------------

# Each bad log differs from the good one in a single figure or line.
check_log "$root/tests/cases/sensor_good.log" >/dev/null || fail "sensor_good.log was rejected"
echo "sensor_good.log accepted"

for case in garbled missing duplicate swapped sign double error; do
    if check_log "$root/tests/cases/sensor_$case.log" >/dev/null 2>&1; then
        fail "sensor_$case.log was accepted"
    fi
    echo "sensor_$case.log rejected"
done

# --------------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------------

log=$run/sensor_cap.log
if ! (cd "$run" && "$ngspice" -b "$deck" >"$log" 2>&1); then
    fail "ngspice failed, see $log"
fi

# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

printf '%-15s %14s %8s %6s %%  %s\n' figure measured target tol verdict
check_log "$log" || fail "figures out of tolerance or missing, see $log"
echo "sensor_check: pass"
