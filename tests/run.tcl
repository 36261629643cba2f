# ==========================================================================
# run.tcl: test runner for the grosc Tcl and shell tests
# ==========================================================================

set ::repo_root [file dirname [file dirname [file normalize [info script]]]]
cd $::repo_root

namespace eval runner {
    variable passed   0
    variable failed   0
    variable unlisted 0
    variable names    {}
    variable misses   {}
    variable fatal    0
}

# --------------------------------------------------------------------------
# Paths for test files
# --------------------------------------------------------------------------

proc case_file {name} {
    return [file join $::repo_root tests cases $name]
}

proc build_file {name} {
    set folder [file join $::repo_root build tests]
    file mkdir $folder
    return [file join $folder $name]
}

# --------------------------------------------------------------------------
# Assertions
# --------------------------------------------------------------------------

proc near {actual expected tolerance} {
    foreach value [list $actual $expected $tolerance] {
        if {![string is double -strict $value]} {
            error "not a number: \"$value\""
        }
    }

    # A NaN fails every comparison, so test for agreement rather than disagreement.
    if {[catch {expr {abs($actual - $expected) <= $tolerance}} close] || !$close} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc near_list {actual expected tolerance} {
    if {[llength $actual] != [llength $expected]} {
        error "got [llength $actual] values, expected [llength $expected]: $actual"
    }
    foreach a $actual e $expected {
        near $a $e $tolerance
    }
}

proc equal {actual expected} {
    if {$actual ne $expected} {
        error "got \"$actual\", expected \"$expected\""
    }
}

proc truth {condition {message ""}} {
    if {![uplevel 1 [list expr $condition]]} {
        if {$message eq ""} {
            set message "condition failed: $condition"
        }
        error $message
    }
}

# --------------------------------------------------------------------------
# Result bookkeeping
# --------------------------------------------------------------------------

proc runner::load_misses {} {
    variable misses
    set path [file join $::repo_root tests misses]
    if {![file exists $path]} {
        return
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend misses [lindex $line 0]
    }
}

proc runner::record {name ok {reason ""}} {
    variable passed
    variable failed
    variable unlisted
    variable names
    variable misses

    set listed [expr {$name in $misses}]
    if {$name in $names} {
        set ok 0
        set listed 0
        set reason "test name used twice"
    }
    lappend names $name

    if {$ok} {
        incr passed
        if {$listed} {
            puts "PASS $name (listed in tests/misses, remove it there)"
        } else {
            puts "PASS $name"
        }
        flush stdout
        return
    }

    incr failed
    set reason [lindex [split $reason \n] 0]
    if {$listed} {
        puts "MISS $name (listed): $reason"
    } else {
        incr unlisted
        puts "FAIL $name: $reason"
    }
    flush stdout
}

proc runner::valid_name {name} {
    return [regexp {^[A-Za-z0-9_.-]+$} $name]
}

# --------------------------------------------------------------------------
# Test commands
# --------------------------------------------------------------------------

# Each body runs in its own procedure frame, so locals never leak between tests.
proc check {name body} {
    if {![runner::valid_name $name]} {
        runner::record $name 0 "bad test name"
        return
    }
    set code [catch {apply [list {} $body ::]} result]
    if {$code == 0} {
        runner::record $name 1
    } elseif {$code == 1} {
        runner::record $name 0 $result
    } else {
        runner::record $name 0 "body ended with return code $code"
    }
}

proc expect_error {name body {pattern *}} {
    if {![runner::valid_name $name]} {
        runner::record $name 0 "bad test name"
        return
    }
    set code [catch {apply [list {} $body ::]} result]
    if {$code != 1} {
        runner::record $name 0 "no error raised (returned \"$result\")"
    } elseif {![string match -nocase $pattern $result]} {
        runner::record $name 0 "wrong error: $result"
    } else {
        runner::record $name 1
    }
}

# --------------------------------------------------------------------------
# Shell tests
# --------------------------------------------------------------------------

proc runner::run_shell_tests {} {
    variable fatal
    set path [file join $::repo_root tests shell_tests]
    if {![file exists $path]} {
        record shell_tests 0 "tests/shell_tests is missing"
        set fatal 1
        return
    }

    set channel [open $path r]
    set text [read $channel]
    close $channel

    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name command
        if {![valid_name $name]} {
            record $name 0 "bad test name"
            continue
        }
        if {$command eq ""} {
            record $name 0 "no command given"
            continue
        }

        set log [build_file $name.log]
        set code [catch {exec /bin/sh -c $command >& $log} result options]
        if {$code == 0} {
            record $name 1
            continue
        }
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            record $name 0 "exit status [lindex $status 2], see build/tests/$name.log"
        } else {
            record $name 0 $result
        }
    }
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

runner::load_misses

foreach test_file [lsort [glob -nocomplain -directory [file join $::repo_root tests] test_*.tcl]] {
    set label [file rootname [file tail $test_file]]
    if {[catch {uplevel #0 [list source $test_file]} message]} {
        runner::record $label.source 0 $message
        set runner::fatal 1
    }
}

runner::run_shell_tests

foreach miss $runner::misses {
    if {$miss ni $runner::names} {
        puts "NOTE $miss is listed in tests/misses but did not run"
    }
}

puts "$runner::passed passed, $runner::failed failed"

if {$runner::fatal || $runner::unlisted > 0 || $runner::passed + $runner::failed == 0} {
    exit 1
}
exit 0
