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
