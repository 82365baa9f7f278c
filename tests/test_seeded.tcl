# The seeded bench command, benches/seeded.tcl: the ac bench through it on the
# macromodels of tests/cases/macromodels against hand calculation and against
# the plain deck, and its refusals on the cases of tests/cases/seeded
source tests/helpers.tcl
source tools/bench.tcl
source benches/seeded.tcl

namespace eval seeded_tests {
    variable folder build/tests/seeded
    variable cases tests/cases/seeded
    variable macromodels tests/cases/macromodels
    variable parameters {vdd 3.3 ibias 10e-6}
}

# The command on DECK and NETLIST as signoff runs it, in a folder of its own:
# dict of status, stdout, stderr and folder. ENVIRONMENT may leave a
# variable out (name {}) or point it elsewhere.
proc seeded_tests::command {tag deck netlist {environment {}}} {
    variable folder
    variable parameters
    set run [file normalize [file join $folder $tag]]
    file delete -force $run
    file mkdir $run [file join $run init]
    set header [list "* header of $tag"]
    dict for {name value} $parameters { lappend header ".param $name=$value" }
    lappend header ".temp 27"
    write_text [file join $run header.spice] "[join $header \n]\n"
    write_text [file join $run init .spiceinit] "set num_threads=1\n"
    set variables [dict create SIGNOFF_HEADER [file join $run header.spice] \
        SIGNOFF_NETLIST [file normalize $netlist] SIGNOFF_DIR $run \
        SPICE_USERINIT_DIR [file join $run init]]
    set variables [dict merge $variables $environment]
    set saved [dict create]
    dict for {name value} $variables {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        if {$value eq ""} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    set status 0
    try {
        exec [info nameofexecutable] benches/seeded.tcl $deck \
            > [file join $run stdout.txt] 2> [file join $run stderr.txt]
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        foreach name [dict keys $variables] {
            if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset -nocomplain ::env($name) }
        }
    }
    return [dict create status $status folder $run \
        stdout [read_text [file join $run stdout.txt]] stderr [read_text [file join $run stderr.txt]]]
}

proc seeded_tests::figures {result} {
    if {[dict get $result status] != 0} {
        error "the command exited [dict get $result status]: [string trim [dict get $result stderr]]"
    }
    set figures [dict create]
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} { error "a printed line that is not 'name = value': '$line'" }
        dict set figures $name $value
    }
    return $figures
}

proc seeded_tests::expect_refusal {result pattern} {
    set message [string trim [dict get $result stderr]]
    if {[dict get $result status] != 1} { error "expected exit 1, got exit [dict get $result status]: $message" }
    if {[string trim [dict get $result stdout]] ne ""} { error "a refusal printed figures: [dict get $result stdout]" }
    if {![string match $pattern $message]} { error "expected a refusal matching '$pattern', got '$message'" }
}

# the plain deck through tools/bench.tcl, the second simulation
proc seeded_tests::plain {tag netlist} {
    variable folder
    variable parameters
    return [crubs::bench::run benches/ac.sp [file join $folder $tag] -cell $netlist \
        -parameters $parameters -may_fail {ugf_mhz pm_deg}]
}

proc seeded_tests::within {what got want tolerance} {
    if {abs($got - $want) > $tolerance} { error "$what: $got against $want, more than $tolerance apart" }
}

# 80 dB with poles at 1 kHz and 15 MHz: the figures of the hand calculation,
# and those of the plain deck to within rounding
test seeded_ac_two_pole_against_hand_and_plain {
    set pi [expr {acos(-1)}]
    set netlist $seeded_tests::macromodels/two_pole.spice
    set seeded [seeded_tests::figures [seeded_tests::command two_pole benches/ac.sp $netlist]]
    set poles [list [expr {1 / (2 * $pi * 10e6 * 15.91549e-12)}] [expr {1 / (2 * $pi * 1e3 * 10.61033e-12)}]]
    set hand [hand_open_loop 1e4 $poles]
    seeded_tests::within "gain_db" [dict get $seeded gain_db] [dict get $hand gain_db] 0.05
    seeded_tests::within "ugf_mhz" [dict get $seeded ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    seeded_tests::within "pm_deg" [dict get $seeded pm_deg] [dict get $hand pm_deg] 0.5
    set plain [seeded_tests::plain two_pole_plain $netlist]
    foreach name {gain_db ugf_mhz pm_deg} {
        set want [lindex [dict get $plain $name] 0]
        seeded_tests::within "$name against the plain deck" [dict get $seeded $name] $want [expr {1e-6 * abs($want)}]
    }
}

# 150 dB with its dominant pole at 0.05 Hz (DR16, DR22): the servo's case
test seeded_ac_plateau_against_hand {
    set pi [expr {acos(-1)}]
    set seeded [seeded_tests::figures [seeded_tests::command plateau benches/ac.sp $seeded_tests::macromodels/plateau.spice]]
    set poles [list [expr {1 / (2 * $pi * 31.6228e9 * 100.6584e-12)}] [expr {1 / (2 * $pi * 1e3 * 15.91549e-12)}]]
    set hand [hand_open_loop [expr {1e-3 * 31.6228e9}] $poles]
    seeded_tests::within "gain_db" [dict get $seeded gain_db] [dict get $hand gain_db] 0.05
    seeded_tests::within "ugf_mhz" [dict get $seeded ugf_mhz] [dict get $hand ugf_mhz] [expr {0.01 * [dict get $hand ugf_mhz]}]
    seeded_tests::within "pm_deg" [dict get $seeded pm_deg] [dict get $hand pm_deg] 0.5
}

# the measuring run starts from the seed: every node of the seed is a
# .nodeset, with the seed's value, and the deck is otherwise unchanged
test seeded_ac_nodeset_holds_the_seed {
    set result [seeded_tests::command nodeset benches/ac.sp $seeded_tests::macromodels/two_pole.spice]
    seeded_tests::figures $result
    set folder [dict get $result folder]
    set point [seeded::parse_point seed.log [read_text [file join $folder seed.log]]]
    set nodeset [read_text [file join $folder nodeset.spice]]
    foreach node {out inn inp xdut.x xdut.y} {
        if {![dict exists $point $node]} { error "the seed printed no $node (printed: [dict keys $point])" }
        set value [dict get $point $node]
        if {[string first "v($node)=$value" $nodeset] < 0} { error "nodeset.spice lacks v($node)=$value" }
    }
    seeded_tests::within "the seed's out" [dict get $point out] 1.65 1e-3
    set run [read_text [file join $folder run.sp]]
    if {[string first "Rservo out inn 1G" $run] < 0} { error "the measuring run's servo is not the deck's 1 GOhm" }
    set seed [read_text [file join $folder seed.sp]]
    if {[string first "alter Rservo 1" $seed] < 0} { error "the seed run does not close the servo" }
}

# a deck without seed lines seeds from its own circuit: the seed's op and the
# measuring run's both hold out at VDD/2 through the 1 GOhm servo
test seeded_deck_without_seed_line_seeds_from_its_own_op {
    set result [seeded_tests::command no_seed $seeded_tests::cases/no_seed.sp $seeded_tests::macromodels/two_pole.spice]
    set figures [seeded_tests::figures $result]
    set seed [read_text [file join [dict get $result folder] seed.sp]]
    if {[string first "alter" $seed] >= 0} { error "the seed run alters the circuit without a seed line" }
    set point [seeded::parse_point seed.log [read_text [file join [dict get $result folder] seed.log]]]
    seeded_tests::within "the seed's out" [dict get $point out] 1.65 1e-3
    seeded_tests::within "gain_db at 1 Hz" [dict get $figures gain_db] 79.9 1.0
}

test seeded_refuses_a_deck_without_figure {
    seeded_tests::expect_refusal [seeded_tests::command no_figure $seeded_tests::cases/no_figure.sp \
        $seeded_tests::macromodels/two_pole.spice] "seeded: *no_figure.sp: the .control block measures and prints nothing"
}

# the op and step benches through the command on the two-pole macromodel
# print what the plain decks print, every value in its order
test seeded_op_and_step_match_the_plain_decks {
    foreach deck {op step} may_fail {{} settle_ns} {
        set result [seeded_tests::command ${deck}_two_pole benches/$deck.sp $seeded_tests::macromodels/two_pole.spice]
        if {[dict get $result status] != 0} { error "$deck: exited [dict get $result status]: [dict get $result stderr]" }
        set printed {}
        foreach line [split [string trim [dict get $result stdout]] \n] {
            regexp {^(\w+) = (\S+)$} $line -> name value
            dict lappend printed $name $value
        }
        set plain [crubs::bench::run benches/$deck.sp [file join $seeded_tests::folder ${deck}_plain] \
            -cell $seeded_tests::macromodels/two_pole.spice -parameters $seeded_tests::parameters -may_fail $may_fail]
        dict for {name values} $plain {
            if {![dict exists $printed $name]} { error "$deck: the command printed no $name" }
            if {[llength [dict get $printed $name]] != [llength $values]} {
                error "$deck: $name printed [llength [dict get $printed $name]] times, the plain deck [llength $values]"
            }
            foreach got [dict get $printed $name] want $values {
                seeded_tests::within "$deck $name" $got $want [expr {1e-6 * abs($want) + 1e-12}]
            }
        }
    }
}

test seeded_refuses_a_cut_control_block {
    seeded_tests::expect_refusal [seeded_tests::command no_endc $seeded_tests::cases/no_endc.sp \
        $seeded_tests::macromodels/two_pole.spice] "seeded: *no_endc.sp: the .control block has no .endc"
}

test seeded_refuses_a_missing_deck {
    seeded_tests::expect_refusal [seeded_tests::command missing_deck $seeded_tests::cases/none.sp \
        $seeded_tests::macromodels/two_pole.spice] "seeded: *none.sp: not found"
}

test seeded_refuses_a_missing_netlist {
    seeded_tests::expect_refusal [seeded_tests::command missing_netlist benches/ac.sp \
        $seeded_tests::cases/none.spice] "seeded: SIGNOFF_NETLIST *none.spice: not found"
}

test seeded_refuses_an_unset_header {
    seeded_tests::expect_refusal [seeded_tests::command unset_header benches/ac.sp \
        $seeded_tests::macromodels/two_pole.spice {SIGNOFF_HEADER {}}] "seeded: SIGNOFF_HEADER is not set"
}

# a netlist that ngspice can't read fails the seed, which says so, and then
# the measuring run, which fails the command
test seeded_refuses_a_netlist_that_fails {
    set result [seeded_tests::command broken benches/ac.sp $seeded_tests::cases/broken.spice]
    seeded_tests::expect_refusal $result "seeded: the seed run (seed.sp in *) exited *; the deck runs unseeded*seeded: the measuring run (run.sp in *) exited *"
}

# a seed that finds no point leaves the deck to run unseeded: a seed line
# that ngspice refuses stands in for it here
test seeded_seed_without_point_runs_the_deck_unseeded {
    set deck [file join $seeded_tests::folder bad_seed.sp]
    write_text $deck [string map {"* seed: alter Cservo 1e-12" "* seed: alter Cservo 1e-12\n* seed: alter Rnone 1"} [read_text benches/ac.sp]]
    set result [seeded_tests::command bad_seed $deck $seeded_tests::macromodels/two_pole.spice]
    set figures [seeded_tests::figures $result]
    if {![string match "seeded: the seed run*; the deck runs unseeded*" [string trim [dict get $result stderr]]]} {
        error "the seed's failure was not said: [dict get $result stderr]"
    }
    if {[string first ".nodeset" [read_text [file join [dict get $result folder] nodeset.spice]]] >= 0} {
        error "nodeset.spice sets nodes without a seed point"
    }
    seeded_tests::within "gain_db unseeded" [dict get $figures gain_db] 80.0 0.05
}

test seeded_point_leaves_out_branches_and_internal_nodes {
    set text "out = 1.65\nxdut.a_n120_48# = 0.9\nxdut.xm1_1.nsg13_hv_nmos#bi = 0.2\nvsupply#branch = -1e-3\n"
    set point [seeded::parse_point seed.log $text]
    if {$point ne {out 1.65 xdut.a_n120_48# 0.9}} { error "point read: $point" }
}

test seeded_point_refuses_a_garbled_value {
    set text "out = 1.65\nxdut.x = 1.2.3\n"
    if {![catch {seeded::parse_point seed.log $text} message]} { error "a garbled value was read" }
    if {![string match "seed.log: node xdut.x has the value '1.2.3', not a number" $message]} { error "wrong refusal: $message" }
}

test seeded_point_refuses_a_log_without_nodes {
    set text "Note: no operating point\nvsupply#branch = -1e-3\n"
    if {![catch {seeded::parse_point seed.log $text} message]} { error "a log without node voltages was read" }
    if {![string match "seed.log: the seed run printed no node voltage*" $message]} { error "wrong refusal: $message" }
}

# a failed measure leaves its figure out, for may_fail; other errors are errors
test seeded_log_errors_pass_failed_measures_only {
    set text "Error: measure  ugf_mhz  find(AT) : out of interval\nerror: singular matrix\n"
    set errors [seeded::log_errors $text]
    if {$errors ne [list "error: singular matrix"]} { error "errors read: $errors" }
    set figures [seeded::figures {gain_db ugf_mhz pm_deg} "pm_deg = 60.5\ngain_db             =  1.5e+02\n"]
    if {$figures ne {pm_deg 60.5 gain_db 1.5e+02}} { error "figures read: $figures" }
    set figures [seeded::figures {settle_ns} "settle_ns = 41.2\nsettle_ns = 38.5 at= 1.2e-06\n"]
    if {$figures ne {settle_ns 41.2 settle_ns 38.5}} { error "repeated figures read: $figures" }
}
