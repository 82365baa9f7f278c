# Shared procedures of the sizer tests

# Runs one sizer command in a sizer folder: dict of status, stdout and stderr
proc run_crubs {sizer_folder command arguments} {
    set folder build/tests/crubs_command
    file mkdir $folder
    set output [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set status 0
    try {
        exec [info nameofexecutable] [file join $sizer_folder crubs.tcl] $command \
            {*}$arguments >$output 2>$errors
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set result [dict create status $status]
    foreach stream {stdout stderr} file [list $output $errors] {
        set channel [open $file r]
        dict set result $stream [read $channel]
        close $channel
    }
    return $result
}

# A refusal with exactly this status and first line of stderr
proc expect_refusal {result status message} {
    set first [lindex [split [dict get $result stderr] \n] 0]
    if {[dict get $result status] != $status || $first ne $message} {
        error "expected exit $status with '$message', got exit [dict get $result status] with '[string trim [dict get $result stderr]]'"
    }
}

# name = value unit lines of a command's output -> dict name {value unit}
proc printed_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)(?:\s+([^\s(]\S*))?} $line -> name value unit]} {
            dict set figures $name [list $value $unit]
        }
    }
    return $figures
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Relative difference, for tolerance checks
proc relative_error {got want} {
    return [expr {abs($got - $want) / abs($want)}]
}

# The open-loop figures of a macromodel in closed form, as the ac bench reads them:
# gain_db at 1 uHz, ugf_mhz and pm_deg, for a DC gain and one or two poles in Hz.
# |A(f)| = A0 / sqrt((1 + (f/p1)^2) (1 + (f/p2)^2)). Unity gain where u = f^2 solves
# u^2 / (p1 p2)^2 + u (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0, taken in its stable form
# u = 2 (A0^2 - 1) / (b + sqrt(b^2 + 4 a (A0^2 - 1))); pm = 180 - atan(f/p1) - atan(f/p2).
# A single pole leaves p2 out (a = 0).
proc hand_open_loop {gain poles} {
    set pi [expr {acos(-1)}]
    set a 0.0
    if {[llength $poles] == 2} { set a [expr {1.0 / ([lindex $poles 0] * [lindex $poles 1]) ** 2}] }
    set b 0.0
    set plateau [expr {20 * log10($gain)}]
    foreach pole $poles {
        set b [expr {$b + 1.0 / $pole ** 2}]
        set plateau [expr {$plateau - 10 * log10(1 + (1e-6 / $pole) ** 2)}]
    }
    set c [expr {$gain ** 2 - 1}]
    set unity [expr {sqrt(2 * $c / ($b + sqrt($b ** 2 + 4 * $a * $c)))}]
    set phase 0.0
    foreach pole $poles { set phase [expr {$phase + atan($unity / $pole) * 180 / $pi}] }
    return [dict create gain_db $plateau ugf_mhz [expr {$unity / 1e6}] pm_deg [expr {180 - $phase}]]
}
