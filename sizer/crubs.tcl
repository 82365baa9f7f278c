#!/usr/bin/env tclsh
# CRUBS sizing tool: tclsh sizer/crubs.tcl COMMAND [options]
package require Tcl 8.6

set sizer_folder [file dirname [file normalize [info script]]]
foreach part {errors kit table lookup characterise equations spec opamp small_signal poles size topology netlist} {
    source [file join $sizer_folder $part.tcl]
}

set usage {usage: tclsh sizer/crubs.tcl COMMAND [options]

  characterise --kit K [--corner C] [--device D] [--width W] [--jobs N]
               [--lengths L,...] [--vsb ...] [--vds ...] [--vgs ...] [--out DIR]
                 sweep the kit's devices in ngspice and write gm/ID tables
  lookup --kit K --device D --width W --corner C --length L --vds V --vsb V
         (--gmid G | --vgs V) [--tables DIR]
                 one interpolated point of a table
  equations --gm G --gm10 G --c2 C --cl C [--cc C] [--ro R] [--gmc G]
  equations --gm G --c2 C --cl C --fgbw F
                 the design equations of the reference design, Section 4
  size --kit K --spec FILE [--tables DIR] [--out DIR]
                 sizes the op-amp at every corner of the kit and writes the
                 sizes, the report and the small-signal model
  netlist --kit K [--sizes FILE] [--topology FILE] [--out FILE]
                 the transistor-level schematic from the sizes file and the
                 topology table, one instance per finger and capacitor unit

Exit status: 0 done, 2 bad input, 3 a target that cannot be met,
4 an internal error (its errorInfo is printed).}

proc crubs::main {arguments} {
    global usage
    set arguments [lassign $arguments command]
    switch -- $command {
        characterise { characterise::command $arguments }
        lookup       { lookup::command $arguments }
        equations    { equations::command $arguments }
        size         { size::command $arguments }
        netlist      { netlist::command $arguments }
        compare {
            bad_input "$command: not built yet (signoff/pending row crubs:sizer:compare)"
        }
        help - -h - --help { puts $usage }
        "" { bad_input "no command given\n$usage" }
        default { bad_input "unknown command '$command'\n$usage" }
    }
}

# tclsh exits 1 on an uncaught error, so every path ends in an explicit status
try {
    crubs::main $argv
} trap {CRUBS INPUT} {message} {
    puts stderr $message
    exit 2
} trap {CRUBS UNMET} {message} {
    puts stderr $message
    exit 3
} trap {CMDLINE USAGE} {message} {
    puts stderr $message
    exit 2
} on error {message options} {
    puts stderr "internal error: $message"
    puts stderr [dict get $options -errorinfo]
    exit 4
}
exit 0
