# The topology table: ports, nets, transistors and capacitors of the op-amp,
# and the leaf cells of its layout with the devices that each placement holds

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
#   capacitors {NAME {role plus minus purpose line} ...},
#   cells {NAME {ports {PORT SPEC ...} line N placements {{devices D line N} ...}}}
# in the order of the file. Bad lines, names given twice, nets that no
# device uses and terminals on undeclared nets are bad input naming the line,
# and so is a leaf cell that can't be drawn once for all its placements.
proc crubs::topology::read {{path ""}} {
    variable default
    variable transistor_roles
    variable capacitor_roles
    if {$path eq ""} { set path $default }
    set table [dict create file $path ports {} nets {} transistors {} capacitors {} cells {}]
    set seen [dict create]
    set placements {}
    foreach entry [crubs::word_lines $path "topology table"] {
        lassign $entry number words
        set where "$path:$number"
        set kind [lindex $words 0]
        set name [lindex $words 1]
        if {$kind eq "cell"} {
            read_cell table seen $where $number $words
            continue
        }
        if {$kind eq "place"} {
            lappend placements [list $number $words]
            continue
        }
        if {$kind ni {port net transistor capacitor}} {
            crubs::bad_input "$where: '$kind' is not port, net, transistor, capacitor, cell or place"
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

    foreach placement $placements { read_placement table {*}$placement }
    check_cells $table
    return $table
}

# cell NAME PORT...: a leaf cell of the layout and its ports in pin order.
# A port is a net of the cell's first placement (PORT), that net under
# another name (PORT=NET), or device terminals of the first placement taken
# off their net onto a port of their own (PORT=DEVICE.TERMINAL, or several
# joined by commas), which the level above wires. A terminal port follows
# its terminals when a fault moves them to another net.
proc crubs::topology::read_cell {table_name seen_name where number words} {
    upvar 1 $table_name table $seen_name seen
    set name [lindex $words 1]
    if {[llength $words] < 3} {
        crubs::bad_input "$where: a cell line is 'cell NAME PORT...', got [llength $words] words"
    }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        crubs::bad_input "$where: cell '$name' is not a name of small letters, digits and _"
    }
    if {[dict exists $seen cell $name]} {
        crubs::bad_input "$where: cell $name is given again (first on line [dict get $seen cell $name])"
    }
    dict set seen cell $name $number
    set ports {}
    foreach word [lrange $words 2 end] {
        set name_pattern {[A-Za-z][A-Za-z0-9_]*}
        set terminal_pattern "$name_pattern\\.(?:drain|gate|source|bulk|plus|minus)"
        if {![regexp "^(${name_pattern})(?:=(${name_pattern}|${terminal_pattern}(?:,${terminal_pattern})*))?\$" \
                $word -> port target]} {
            crubs::bad_input "$where: cell $name has port '$word', which is neither NET, PORT=NET nor PORT=DEVICE.TERMINAL\[,DEVICE.TERMINAL...\] (a terminal is drain, gate, source, bulk, plus or minus)"
        }
        if {[dict exists $ports $port]} { crubs::bad_input "$where: cell $name has port $port twice" }
        if {$target eq ""} { set target $port }
        set terminals {}
        if {[string first . $target] >= 0} {
            set terminals [lmap part [split $target ,] { split $part . }]
        }
        dict set ports $port [dict create target $target terminals $terminals]
    }
    dict set table cells $name [dict create ports $ports line $number placements {}]
}

# place CELL DEVICE...: one placement of a leaf cell and the devices of the
# table that it holds, in the same order for every placement of the cell
proc crubs::topology::read_placement {table_name number words} {
    upvar 1 $table_name table
    set where "[dict get $table file]:$number"
    set cell [lindex $words 1]
    if {[llength $words] < 3} {
        crubs::bad_input "$where: a place line is 'place CELL DEVICE...', got [llength $words] words"
    }
    if {![dict exists $table cells $cell]} {
        crubs::bad_input "$where: place names cell '$cell', which no cell line declares"
    }
    set devices [lrange $words 2 end]
    foreach device $devices {
        if {![dict exists $table transistors $device] && ![dict exists $table capacitors $device]} {
            crubs::bad_input "$where: place $cell names $device, which is no transistor or capacitor of the table"
        }
    }
    set list [dict get $table cells $cell placements]
    lappend list [dict create devices $devices line $number]
    dict set table cells $cell placements $list
}

# The terminals of one device of the table: {TERMINAL NET ...}
proc crubs::topology::terminals {table device} {
    if {[dict exists $table transistors $device]} {
        set entry [dict get $table transistors $device]
        set names {drain gate source bulk}
    } else {
        set entry [dict get $table capacitors $device]
        set names {plus minus}
    }
    set terminals {}
    foreach name $names { dict set terminals $name [dict get $entry $name] }
    return $terminals
}

# Every device in one placement of one cell; every cell placed, each
# placement of a cell with devices of the same kinds and roles in the same
# order, and wired so that the first placement's cell serves them all
proc crubs::topology::check_cells {table} {
    if {[dict size [dict get $table cells]] == 0} return
    set path [dict get $table file]
    set placed [dict create]
    dict for {cell entry} [dict get $table cells] {
        if {[llength [dict get $entry placements]] == 0} {
            crubs::bad_input "$path:[dict get $entry line]: cell $cell has no place line"
        }
        foreach placement [dict get $entry placements] {
            foreach device [dict get $placement devices] {
                if {[dict exists $placed $device]} {
                    crubs::bad_input "$path:[dict get $placement line]: $device is placed again (first on line [dict get $placed $device])"
                }
                dict set placed $device [dict get $placement line]
            }
        }
        leaf $table $cell
    }
    foreach group {transistors capacitors} {
        dict for {device row} [dict get $table $group] {
            if {![dict exists $placed $device]} {
                crubs::bad_input "$path:[dict get $row line]: [string trimright $group s] $device is in no leaf cell's place line"
            }
        }
    }
}

# One leaf cell resolved on its first placement:
#   ports {PORT NET ...} in pin order, the nets of the first placement,
#   devices {DEVICE {TERMINAL CELLNET ...} ...}, every terminal of the first
#     placement on its port or on an inner net of the cell,
#   inner {NET ...}, the nets that stay inside the cell,
#   placements {{devices D nets {PORT NET ...} line N} ...}
proc crubs::topology::leaf {table cell} {
    set path [dict get $table file]
    if {![dict exists $table cells $cell]} {
        crubs::bad_input "$path: no cell line declares leaf cell '$cell'"
    }
    set entry [dict get $table cells $cell]
    set where "$path:[dict get $entry line]"
    set placements [dict get $entry placements]
    set first [dict get [lindex $placements 0] devices]

    # terminals of the first placement; a terminal port takes its terminal
    # off the net
    set on [dict create]
    foreach device $first {
        dict set on $device [terminals $table $device]
    }
    set cell_nets [dict create]
    set port_nets [dict create]
    dict for {port spec} [dict get $entry ports] {
        foreach pair [dict get $spec terminals] {
            lassign $pair device terminal
            if {$device ni $first} {
                crubs::bad_input "$where: port $port of cell $cell is on $device.$terminal, but $device is not in the cell's first place line"
            }
            if {![dict exists $on $device $terminal]} {
                crubs::bad_input "$where: port $port of cell $cell is on $device.$terminal, which $device does not have"
            }
            if {[dict exists $cell_nets $device $terminal]} {
                crubs::bad_input "$where: $device.$terminal of cell $cell is on port [dict get $cell_nets $device $terminal] and on port $port"
            }
            set net [dict get $on $device $terminal]
            if {[dict exists $port_nets $port] && [dict get $port_nets $port] ne $net} {
                crubs::bad_input "$where: port $port of cell $cell joins terminals on [dict get $port_nets $port] and on $net"
            }
            dict set port_nets $port $net
            dict set cell_nets $device $terminal $port
        }
    }
    dict for {port spec} [dict get $entry ports] {
        if {[llength [dict get $spec terminals]] > 0} continue
        set net [dict get $spec target]
        set found 0
        dict for {device terminals} $on {
            dict for {terminal on_net} $terminals {
                if {$on_net eq $net && ![dict exists $cell_nets $device $terminal]} {
                    dict set cell_nets $device $terminal $port
                    set found 1
                }
            }
        }
        if {!$found} {
            crubs::bad_input "$where: port $port of cell $cell is on net $net, which no other terminal of its first placement ([join $first {, }]) is on"
        }
        dict set port_nets $port $net
    }

    # the rest are inner nets, used by no device outside the placement and
    # no port of the op-amp
    set inner {}
    set outside [dict create]
    foreach group {transistors capacitors} {
        foreach device [dict keys [dict get $table $group]] {
            if {$device in $first} continue
            dict for {terminal net} [terminals $table $device] { dict set outside $net $device }
        }
    }
    dict for {device terminals} $on {
        dict for {terminal net} $terminals {
            if {[dict exists $cell_nets $device $terminal]} continue
            if {[dict exists $table ports $net]} {
                crubs::bad_input "$where: $device.$terminal of cell $cell is on the op-amp's port $net, which is no port of the cell"
            }
            if {[dict exists $outside $net]} {
                crubs::bad_input "$where: $device.$terminal of cell $cell is on net $net, which [dict get $outside $net] outside the cell also uses, but no port of the cell is on it"
            }
            dict set cell_nets $device $terminal $net
            if {$net ni $inner} { lappend inner $net }
        }
    }

    # in pin order, and each device's terminals in the table's order
    set ordered [dict create]
    foreach port [dict keys [dict get $entry ports]] { dict set ordered $port [dict get $port_nets $port] }
    set port_nets $ordered
    set ordered [dict create]
    foreach device $first {
        foreach terminal [dict keys [terminals $table $device]] {
            dict set ordered $device $terminal [dict get $cell_nets $device $terminal]
        }
    }
    set cell_nets $ordered

    # every other placement: the same kinds and roles, each port's terminals
    # on one net and each inner net used by that placement alone
    set resolved {}
    foreach placement $placements {
        set devices [dict get $placement devices]
        set here "$path:[dict get $placement line]"
        if {[llength $devices] != [llength $first]} {
            crubs::bad_input "$here: cell $cell is placed with [llength $devices] devices here, but [llength $first] in its first place line"
        }
        set nets [dict create]
        set inner_nets [dict create]
        foreach device $devices model $first {
            foreach {group what} {transistors transistor capacitors capacitor} {
                if {[dict exists $table $group $model] != [dict exists $table $group $device]} {
                    crubs::bad_input "$here: $device stands where $model stands in the first place line of cell $cell, but only one of them is a $what"
                }
            }
            set group [expr {[dict exists $table transistors $model] ? "transistors" : "capacitors"}]
            foreach field [expr {$group eq "transistors" ? {role polarity} : {role}}] {
                if {[dict get $table $group $device $field] ne [dict get $table $group $model $field]} {
                    crubs::bad_input "$here: $device has $field [dict get $table $group $device $field], but $model in the first place line of cell $cell has [dict get $table $group $model $field]"
                }
            }
            dict for {terminal net} [terminals $table $device] {
                set cell_net [dict get $cell_nets $model $terminal]
                set map [expr {$cell_net in $inner ? "inner_nets" : "nets"}]
                if {[dict exists [set $map] $cell_net] && [dict get [set $map] $cell_net] ne $net} {
                    crubs::bad_input "$here: $device.$terminal is on $net, but the terminals that cell $cell joins on $cell_net are on [dict get [set $map] $cell_net] in this placement"
                }
                dict set $map $cell_net $net
            }
        }
        dict for {cell_net net} $inner_nets {
            foreach group {transistors capacitors} {
                dict for {device row} [dict get $table $group] {
                    if {$device in $devices} continue
                    if {$net in [dict values [terminals $table $device]]} {
                        crubs::bad_input "$here: net $net is inside cell $cell, but $device outside this placement also uses it"
                    }
                }
            }
        }
        set ordered [dict create]
        foreach port [dict keys [dict get $entry ports]] { dict set ordered $port [dict get $nets $port] }
        lappend resolved [dict create devices $devices nets $ordered line [dict get $placement line]]
    }
    return [dict create ports $port_nets devices $cell_nets inner $inner placements $resolved]
}

# The table of a path, read once per run
proc crubs::topology::table {{path ""}} {
    variable default
    variable cache
    if {$path eq ""} { set path $default }
    if {![info exists cache($path)]} { set cache($path) [read $path] }
    return $cache($path)
}
