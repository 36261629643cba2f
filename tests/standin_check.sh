#!/bin/sh
# ==========================================================================
# standin_check.sh: stand-in cards and the runner's deck and command paths
# ==========================================================================

set -eu

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

fail() {
    echo "standin_check: $*" >&2
    exit 1
}

# Prints the value of "stand-in cards: NAME = VALUE" from FILE. Exactly one
# such line must exist and VALUE must be a plain number.
figure() {
    awk -v name="stand-in cards: $2" '
        index($0, name " = ") == 1 { count++; value = substr($0, length(name) + 4) }
        END {
            if (count != 1) exit 1
            if (value !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) exit 1
            print value
        }' "$1"
}

# Checks NAME in FILE against TARGET within the absolute TOLERANCE.
expect() {
    value=$(figure "$1" "$2") || fail "$2 missing or unparsable in $1"
    awk -v value="$value" -v target="$3" -v tolerance="$4" 'BEGIN {
        error = value - target
        if (error < 0) error = -error
        exit !(error <= tolerance)
    }' || fail "$2 = $value, expected $3 within $4"
    echo "$2 = $value"
}

# --------------------------------------------------------------------------
# Setup
# --------------------------------------------------------------------------

root=$(pwd)
[ -r "$root/tcl/standin.tcl" ] || fail "run from the project root"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
command -v ngspice >/dev/null 2>&1 || fail "ngspice not found"

# A private copy, so that a test never replaces the copy of a running bench.
STANDIN_CARDS=/tmp/grosc-standin-cards-test-$$
export STANDIN_CARDS
trap 'rm -rf "$STANDIN_CARDS"' EXIT

out=$root/build/tests/standin_check
rm -rf "$out"
mkdir -p "$out"
cases=tests/cases

# --------------------------------------------------------------------------
# Copy and gate-current check
# --------------------------------------------------------------------------

tclsh tcl/standin.tcl cards build/tests/standin_cards > "$out/cards.txt" 2>&1 \
    || fail "the copy or its check failed, see $out/cards.txt"
grep -q 'stand-in cards: nmos 0 A, pmos 0 A' "$out/cards.txt" || fail "no zero gate current in $out/cards.txt"
grep -q 'swigate set to 0.0 [1-9]' "$out/cards.txt" || fail "no swigate changed, see $out/cards.txt"
cat "$out/cards.txt"

# --------------------------------------------------------------------------
# Deck path at ss, the deck's own models, cells and values dropped
# --------------------------------------------------------------------------

tclsh tcl/standin.tcl run standin_probe ss -deck $cases/standin_probe.sp \
    -post "tclsh $cases/standin_probe_post.tcl" > "$out/deck.txt" 2>&1 \
    || fail "the deck path failed, see $out/deck.txt"
expect "$out/deck.txt" standin_probe.supply_v  0.9   1e-9
expect "$out/deck.txt" standin_probe.level_v   1.08  1e-9
expect "$out/deck.txt" standin_probe.temp_c    0     1e-3
expect "$out/deck.txt" standin_probe.gate_a    0     0
expect "$out/deck.txt" standin_probe.post_rows 1     0
expect "$out/deck.txt" standin_probe.post_vdd  0.9   0
tail -n 1 "$out/deck.txt" | grep -q '^stand-in cards (swigate = 0.*corner ss, ss, 0 C, vdd 0.9' \
    || fail "the last line of $out/deck.txt names no card set and corner"

# --------------------------------------------------------------------------
# Command path at tt, one sample, AT values
# --------------------------------------------------------------------------

tclsh tcl/standin.tcl run standin_probe tt -sample 2 -at csens=6.5e-12,vdd=0.95 \
    -command "tclsh $cases/standin_probe_command.tcl" -cell stage > "$out/command.txt" 2>&1 \
    || fail "the command path failed, see $out/command.txt"
expect "$out/command.txt" standin_probe.env_vdd   0.95     0
expect "$out/command.txt" standin_probe.env_temp  27       0
expect "$out/command.txt" standin_probe.env_seed  2        0
expect "$out/command.txt" standin_probe.env_vddl  1.2      0
expect "$out/command.txt" standin_probe.env_csens 6.5e-12  0
expect "$out/command.txt" standin_probe.supply_v  0.95     1e-9
expect "$out/command.txt" standin_probe.load_pf   6.5      1e-9
header=build/standin/standin_probe/tt_temp_27_vdd_0.95_csens_6.5e-12_sample_2/header.spice
grep -q "^\.lib $STANDIN_CARDS/cornerMOSlv.lib mos_tt_mismatch\$" "$header" || fail "$header loads no mismatch cards of the copy"
grep -q '^\.option seed=2 ' "$header" || fail "$header has no seed 2"

# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

for deck in standin_probe_error standin_probe_silent; do
    if tclsh tcl/standin.tcl run standin_probe tt -deck $cases/$deck.sp > "$out/$deck.txt" 2>&1; then
        fail "$deck.sp was accepted, see $out/$deck.txt"
    fi
    echo "$deck.sp rejected"
done

echo "standin_check: pass"
