# The topology table: ports, nets, transistors and capacitors of the op-amp

namespace eval crubs::topology {
    variable default [file join [file dirname [file normalize [info script]]] boosted_opamp.topology]
    variable transistor_roles {input_pair cascode_n mirror cascode_p booster_n booster_p
        shifter_n shifter_p bias_n bias_p second_stage startup_bypass}
    variable capacitor_roles {compensation booster_compensation}
    variable cache
}

# Reads a topology table into a dict:
#   file, ports {NAME PURPOSE ...} in pin order, nets {NAME PURPOSE ...},
#   transistors {NAME {role polarity drain gate source bulk purpose line} ...},
#   capacitors {NAME {role plus minus purpose line} ...}
# in the order of the file. Bad lines, names given twice, nets that no
# device uses and terminals on undeclared nets are bad input naming the line.
proc crubs::topology::read {{path ""}} {
    variable default
    variable transistor_roles
    variable capacitor_roles
    if {$path eq ""} { set path $default }
    set table [dict create file $path ports {} nets {} transistors {} capacitors {}]
    set seen [dict create]
    foreach entry [crubs::word_lines $path "topology table"] {
        lassign $entry number words
        set where "$path:$number"
        set kind [lindex $words 0]
        set name [lindex $words 1]
        if {$kind ni {port net transistor capacitor}} {
            crubs::bad_input "$where: '$kind' is not port, net, transistor or capacitor"
        }
        set count [dict get {port 2 net 2 transistor 8 capacitor 5} $kind]
        if {[llength $words] < $count + 1} {
            crubs::bad_input "$where: a $kind line is '[dict get {
                port {port NAME PURPOSE} net {net NAME PURPOSE}
                transistor {transistor NAME ROLE POLARITY DRAIN GATE SOURCE BULK PURPOSE}
                capacitor {capacitor NAME ROLE PLUS MINUS PURPOSE}} $kind]', got [llength $words] words"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            crubs::bad_input "$where: '$name' is not a name of letters, digits and _"
        }
        set key [string tolower $name]
        set group [expr {$kind in {port net} ? "net" : "device"}]
        if {[dict exists $seen $group $key]} {
            crubs::bad_input "$where: $name is given again (first on line [dict get $seen $group $key])"
        }
        dict set seen $group $key $number
        set purpose [join [lrange $words $count end]]
        switch -- $kind {
            port - net {
                dict set table ${kind}s $name $purpose
            }
            transistor {
                lassign [lrange $words 2 7] role polarity drain gate source bulk
                if {$role ni $transistor_roles} {
                    crubs::bad_input "$where: $name has role '$role', which is not a transistor role ([join $transistor_roles {, }])"
                }
                if {$polarity ni {n p}} {
                    crubs::bad_input "$where: $name has polarity '$polarity', not n or p"
                }
                dict set table transistors $name [dict create role $role polarity $polarity \
                    drain $drain gate $gate source $source bulk $bulk purpose $purpose line $number]
            }
            capacitor {
                lassign [lrange $words 2 4] role plus minus
                if {$role ni $capacitor_roles} {
                    crubs::bad_input "$where: $name has role '$role', which is not a capacitor role ([join $capacitor_roles {, }])"
                }
                dict set table capacitors $name [dict create role $role plus $plus minus $minus \
                    purpose $purpose line $number]
            }
        }
    }
    if {[dict size [dict get $table ports]] == 0} { crubs::bad_input "$path: no port line" }
    if {[dict size [dict get $table transistors]] == 0} { crubs::bad_input "$path: no transistor line" }

    # every terminal on a declared net, every declared net on a terminal
    set declared [concat [dict keys [dict get $table ports]] [dict keys [dict get $table nets]]]
    set used [dict create]
    foreach {group terminals} {transistors {drain gate source bulk} capacitors {plus minus}} {
        dict for {name device} [dict get $table $group] {
            foreach terminal $terminals {
                set net [dict get $device $terminal]
                if {$net ni $declared} {
                    crubs::bad_input "$path:[dict get $device line]: $name $terminal is on '$net', which no port or net line declares"
                }
                dict set used $net 1
            }
        }
    }
    foreach net $declared {
        if {![dict exists $used $net]} {
            crubs::bad_input "$path:[dict get $seen net [string tolower $net]]: net $net is declared but no device uses it"
        }
    }
    return $table
}

# The table of a path, read once per run
proc crubs::topology::table {{path ""}} {
    variable default
    variable cache
    if {$path eq ""} { set path $default }
    if {![info exists cache($path)]} { set cache($path) [read $path] }
    return $cache($path)
}
