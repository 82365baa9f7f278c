# Kit files: devices, model library, corner sections, sweep grid, corners,
# role defaults and the compensation capacitor's unit

namespace eval crubs::kit {
    variable folder [file join [file dirname [file normalize [info script]]] kits]
    variable device_keys {model polarity instance probe parameters columns
        length_min length_max width_min width_max finger_widths lengths}
    # avt (mV um) is the threshold mismatch of one device, sigma(VT) = avt / sqrt(W L),
    # as both kits' mismatch models write it; a pair's offset is sqrt(2) times that
    variable optional_device_keys {avt}
    variable role_names {input_pair cascode_n mirror cascode_p booster_n booster_p
        shifter_n shifter_p bias_n bias_p second_stage}
    variable role_keys {device gmid length multiple finger_widths}
    variable capacitor_keys {model instance density side_extension unit_side low high}
    # the nodes that the layout wires over a distance, each with its allowance
    variable wiring_nodes {n1 n2 n3 n4 out}
    variable column_names {id gm gds gmb cgg cgd cdd vth vdsat cm}
    variable reading
}

# The kit file of a name, or a kit file given by its path (NAME.tcl), or bad
# input listing the kits there are
proc crubs::kit::path {name} {
    variable folder
    if {[file extension $name] eq ".tcl"} {
        if {![file isfile $name]} { crubs::bad_input "$name: kit file not found" }
        return $name
    }
    set path [file join $folder $name.tcl]
    if {![regexp {^[A-Za-z0-9_]+$} $name] || ![file isfile $path]} {
        set known [lmap file [lsort [glob -nocomplain -directory $folder *.tcl]] {
            file rootname [file tail $file]
        }]
        crubs::bad_input "no kit file for '$name' in $folder (kits: [join $known {, }])"
    }
    return $path
}

# Reads a kit file into a dict. The file is Tcl, run command by command in a
# safe interpreter, so an error can name the line it comes from.
proc crubs::kit::load {name} {
    variable reading
    set path [path $name]
    set text [read_file $path]

    set reading [dict create file $path name "" library "" sections {} \
        spiceinit {} defaults {} devices {} sweep {} floor "" corners {} supply_max "" \
        roles {} capacitor {} wiring {} phase_margin_error {} startup_sizes {}]
    set child [interp create -safe]
    foreach command {kit library section spiceinit defaults device sweep floor corner
            supply_max role capacitor wiring_allowance phase_margin_error startup_size} {
        interp alias $child $command {} crubs::kit::on_$command
    }

    # commands one at a time, with the line each starts on
    set command ""
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} { set start $number }
        append command $line \n
        if {![info complete $command]} continue
        try {
            interp eval $child $command
        } trap {CRUBS INPUT} {message} {
            interp delete $child
            crubs::bad_input "$path:$start: $message"
        } on error {message} {
            interp delete $child
            crubs::bad_input "$path:$start: $message"
        }
        set command ""
    }
    interp delete $child
    if {[string trim $command] ne ""} {
        crubs::bad_input "$path:$start: command not closed at the end of the file"
    }
    return [check $reading]
}

proc crubs::kit::on_kit {name} {
    variable reading
    dict set reading name $name
}

proc crubs::kit::on_library {path} {
    variable reading
    dict set reading library $path
}

# corner process -> lines of the deck that load its models
proc crubs::kit::on_section {process lines} {
    variable reading
    dict set reading sections $process $lines
}

proc crubs::kit::on_spiceinit {lines} {
    variable reading
    dict set reading spiceinit $lines
}

proc crubs::kit::on_supply_max {volts} {
    variable reading
    number $volts "supply_max"
    dict set reading supply_max $volts
}

proc crubs::kit::on_floor {amperes_per_micron} {
    variable reading
    number $amperes_per_micron "floor"
    dict set reading floor $amperes_per_micron
}

# sweep vgs|vds|vsb {start stop step} ... in volts, magnitudes for either polarity
proc crubs::kit::on_sweep {name args} {
    variable reading
    if {$name ni {vgs vds vsb}} {
        error "sweep '$name' is not one of vgs, vds, vsb"
    }
    if {[llength $args] == 0} { error "sweep $name has no range" }
    foreach range $args {
        if {[llength $range] != 3} {
            error "sweep $name range '$range' must be {start stop step}"
        }
        foreach value $range { number $value "sweep $name" }
    }
    dict set reading sweep $name [crubs::kit::expand_ranges $args]
}

# keys that every device takes unless it sets its own
proc crubs::kit::on_defaults {body} {
    variable reading
    device_keys defaults $body
    dict set reading defaults [dict merge [dict get $reading defaults] $body]
}

proc crubs::kit::on_device {name body} {
    variable reading
    device_keys "device $name" $body
    dict set reading devices $name $body
}

# Known keys with well-formed values; whether every key is there is checked
# once the defaults are known
proc crubs::kit::device_keys {what body} {
    variable device_keys
    variable optional_device_keys
    set known [concat $device_keys $optional_device_keys]
    if {[catch {dict size $body}]} { error "$what: keys and values do not pair up" }
    dict for {key value} $body {
        if {$key ni $known} {
            error "$what: unknown key '$key' (keys: [join $known {, }])"
        }
        switch -- $key {
            polarity {
                if {$value ni {n p}} { error "$what: polarity must be n or p" }
            }
            length_min - length_max - width_min - width_max { number $value "$what $key" }
            finger_widths - lengths {
                foreach number $value { number $number "$what $key" }
            }
            avt { positive $value "$what avt" }
        }
    }
}

# wiring_allowance {NODE FEMTOFARADS ...}: the capacitance that the layout may
# add to each wired node, carried by the model and the small-signal netlist
proc crubs::kit::on_wiring_allowance {body} {
    variable reading
    variable wiring_nodes
    if {[catch {dict size $body}]} { error "wiring_allowance: nodes and values do not pair up" }
    dict for {node value} $body {
        if {$node ni $wiring_nodes} {
            error "wiring_allowance: '$node' is not a wired node ([join $wiring_nodes {, }])"
        }
        number $value "wiring_allowance $node"
    }
    foreach node $wiring_nodes {
        if {![dict exists $body $node]} { error "wiring_allowance: no allowance for $node" }
    }
    dict set reading wiring [dict map {node value} $body { expr {$value * 1e-15} }]
}

# phase_margin_error DEGREES RUN: the tool's phase margin minus the
# schematic's at the corner where they differ most, and the run that measured it
proc crubs::kit::on_phase_margin_error {degrees run} {
    variable reading
    if {![crubs::is_finite $degrees] || $degrees < 0 || $degrees >= 90} {
        error "phase_margin_error: '$degrees' is not a number of degrees from 0 to 90"
    }
    if {[string trim $run] eq ""} { error "phase_margin_error: the run that measured it is not named" }
    dict set reading phase_margin_error [dict create degrees [expr {double($degrees)}] run $run]
}

# startup_size NAME {finger_width W fingers N length L}: the kit's own size of
# a start-up device, which the sizer otherwise takes at its fixed size
proc crubs::kit::on_startup_size {name body} {
    variable reading
    if {[catch {dict size $body}]} { error "startup_size $name: keys and values do not pair up" }
    foreach key [dict keys $body] {
        if {$key ni {finger_width fingers length}} {
            error "startup_size $name: unknown key '$key' (finger_width, fingers, length)"
        }
    }
    foreach key {finger_width fingers length} {
        if {![dict exists $body $key]} { error "startup_size $name: no $key" }
        set value [dict get $body $key]
        if {![crubs::is_finite $value] || $value <= 0} { error "startup_size $name: $key '$value' is not a positive number" }
    }
    if {![string is integer -strict [dict get $body fingers]]} {
        error "startup_size $name: fingers '[dict get $body fingers]' is not a whole number"
    }
    if {[dict exists $reading startup_sizes $name]} { error "startup_size $name: given twice" }
    dict set reading startup_sizes $name $body
}

# role NAME {device D gmid G length L multiple M finger_widths {W ...}}: the
# default gm/ID and length of a role, the multiple of fingers that its leaf
# cell's pattern needs and the finger widths it may take
proc crubs::kit::on_role {name body} {
    variable reading
    role_fields $name $body
    dict set reading roles $name $body
}

# Name, keys and gm/ID of a role; its device and length are checked against
# the devices once the file is read
proc crubs::kit::role_fields {name body} {
    variable role_names
    variable role_keys
    if {$name ni $role_names} {
        error "role '$name' is not one of [join $role_names {, }]"
    }
    if {[catch {dict size $body}]} { error "role $name: keys and values do not pair up" }
    dict for {key value} $body {
        if {$key ni $role_keys} {
            error "role $name: unknown key '$key' (keys: [join $role_keys {, }])"
        }
    }
    foreach key $role_keys {
        if {![dict exists $body $key]} { error "role $name: missing key '$key'" }
    }
    set gmid [dict get $body gmid]
    if {![crubs::is_finite $gmid] || $gmid <= 1 || $gmid > 30} {
        error "role $name: gmid must lie in (1, 30] S/A, got '$gmid'"
    }
    positive [dict get $body length] "role $name length"
    set multiple [dict get $body multiple]
    if {![regexp {^[0-9]+$} $multiple] || $multiple == 0} {
        error "role $name: multiple must be a whole number of fingers above 0, got '$multiple'"
    }
    set widths [dict get $body finger_widths]
    if {[catch {llength $widths} count] || $count == 0} {
        error "role $name: finger_widths must list at least one width"
    }
    foreach width $widths { positive $width "role $name finger width" }
}

# capacitor {model M density F side_extension S unit_side U ?low {density F
# side_extension S}? ?high {...}?}: the MIM unit of the compensation
# capacitors, density in F/um2 and sides in um, nominal and at the
# capacitance corners that a corner may name
proc crubs::kit::on_capacitor {body} {
    variable reading
    capacitor_fields $body
    dict set reading capacitor $body
}

proc crubs::kit::capacitor_fields {body} {
    variable capacitor_keys
    if {[catch {dict size $body}]} { error "capacitor: keys and values do not pair up" }
    dict for {key value} $body {
        if {$key ni $capacitor_keys} {
            error "capacitor: unknown key '$key' (keys: [join $capacitor_keys {, }])"
        }
    }
    foreach key {model instance density side_extension unit_side} {
        if {![dict exists $body $key]} { error "capacitor: missing key '$key'" }
    }
    positive [dict get $body density] "capacitor density"
    number [dict get $body side_extension] "capacitor side_extension"
    positive [dict get $body unit_side] "capacitor unit_side"
    foreach set {low high} {
        if {![dict exists $body $set]} continue
        set values [dict get $body $set]
        if {[catch {dict size $values}] || [lsort [dict keys $values]] ne {density side_extension}} {
            error "capacitor: $set must give density and side_extension"
        }
        positive [dict get $values density] "capacitor $set density"
        number [dict get $values side_extension] "capacitor $set side_extension"
    }
}

proc crubs::kit::on_corner {name args} {
    variable reading
    if {[llength $args] % 2} { error "corner $name: keys and values do not pair up" }
    foreach {key value} $args {
        if {$key ni {process temperature vdd capacitance}} {
            error "corner $name: unknown key '$key' (keys: process, temperature, vdd, capacitance)"
        }
    }
    if {[dict exists $args capacitance] && [dict get $args capacitance] ni {nominal low high}} {
        error "corner $name: capacitance '[dict get $args capacitance]' is not nominal, low or high"
    }
    foreach key {process temperature vdd} {
        if {![dict exists $args $key]} { error "corner $name: missing key '$key'" }
    }
    if {![string is double -strict [dict get $args temperature]]} {
        error "corner $name: temperature '[dict get $args temperature]' is not a number"
    }
    number [dict get $args vdd] "corner $name vdd"
    dict set reading corners $name $args
}

# A finite, non-negative number or an error naming the setting
proc crubs::kit::number {value what} {
    if {![crubs::is_finite $value] || $value < 0} {
        error "$what: '$value' is not a finite non-negative number"
    }
}

proc crubs::kit::positive {value what} {
    if {![crubs::is_finite $value] || $value <= 0} {
        error "$what: '$value' is not a finite positive number"
    }
}

# {start stop step} ranges -> one ascending list, each value rounded to 1 uV
proc crubs::kit::expand_ranges {ranges} {
    set values {}
    foreach range $ranges {
        lassign $range start stop step
        if {$step <= 0 || $stop < $start} {
            error "range '$range' must run upward with a positive step"
        }
        set count [expr {round(($stop - $start) / $step)}]
        if {abs($start + $count * $step - $stop) > 1e-9} {
            error "range '$range' does not end on its step"
        }
        for {set i 0} {$i <= $count} {incr i} {
            lappend values [format %.6f [expr {$start + $i * $step}]]
        }
    }
    set values [lmap value $values { expr {double($value)} }]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} {
            error "ranges '$ranges' overlap or run backwards at [lindex $values $i]"
        }
    }
    return $values
}

# Whole-file checks once every command has run; returns the kit with each
# device's defaults filled in
proc crubs::kit::check {kit} {
    variable column_names
    variable device_keys
    variable role_names
    set path [dict get $kit file]
    foreach key {name library floor supply_max} {
        if {[dict get $kit $key] eq ""} { crubs::bad_input "$path: '$key' is not set" }
    }
    foreach sweep {vgs vds vsb} {
        if {![dict exists $kit sweep $sweep]} { crubs::bad_input "$path: no sweep of $sweep" }
    }
    if {[dict size [dict get $kit devices]] == 0} { crubs::bad_input "$path: no device" }
    if {[dict size [dict get $kit corners]] == 0} { crubs::bad_input "$path: no corner" }
    dict for {name corner} [dict get $kit corners] {
        if {![dict exists $kit sections [dict get $corner process]]} {
            crubs::bad_input "$path: corner $name names process '[dict get $corner process]', which has no section"
        }
    }
    dict for {name device} [dict get $kit devices] {
        set device [dict merge [dict get $kit defaults] $device]
        foreach key $device_keys {
            if {![dict exists $device $key]} {
                crubs::bad_input "$path: device $name has no '$key', neither its own nor from defaults"
            }
        }
        dict set kit devices $name $device
        set columns [dict get $device columns]
        foreach column $column_names {
            if {![dict exists $columns $column]} {
                crubs::bad_input "$path: device $name has no column '$column'"
            }
        }
        foreach length [dict get $device lengths] {
            if {$length < [dict get $device length_min] || $length > [dict get $device length_max]} {
                crubs::bad_input "$path: device $name length $length um is outside [dict get $device length_min] to [dict get $device length_max] um"
            }
        }
        foreach width [dict get $device finger_widths] {
            if {$width < [dict get $device width_min] || $width > [dict get $device width_max]} {
                crubs::bad_input "$path: device $name finger width $width um is outside [dict get $device width_min] to [dict get $device width_max] um"
            }
        }
    }

    # roles: every one, each on a device of the kit and inside its lengths
    foreach name $role_names {
        if {![dict exists $kit roles $name]} {
            crubs::bad_input "$path: no role $name (roles: [join $role_names {, }])"
        }
    }
    dict for {name role} [dict get $kit roles] {
        if {[catch {role_fields $name $role} message]} { crubs::bad_input "$path: $message" }
        set device_name [dict get $role device]
        if {![dict exists $kit devices $device_name]} {
            crubs::bad_input "$path: role $name names device '$device_name', which the kit does not have (devices: [join [dict keys [dict get $kit devices]] {, }])"
        }
        set device [dict get $kit devices $device_name]
        set length [dict get $role length]
        if {$length < [dict get $device length_min] || $length > [dict get $device length_max]} {
            crubs::bad_input "$path: role $name length $length um is outside [dict get $device length_min] to [dict get $device length_max] um of device $device_name"
        }
        foreach width [dict get $role finger_widths] {
            if {[lsearch -real [dict get $device finger_widths] $width] < 0} {
                crubs::bad_input "$path: role $name finger width $width um is not one of the widths characterised for device $device_name ([join [dict get $device finger_widths] {, }] um)"
            }
        }
    }
    if {[dict size [dict get $kit wiring]] == 0} {
        crubs::bad_input "$path: no wiring_allowance"
    }
    if {[dict size [dict get $kit phase_margin_error]] == 0} {
        crubs::bad_input "$path: no phase_margin_error (the tool's measured error on the kit, with its run)"
    }

    if {![dict exists $kit capacitor] || [dict size [dict get $kit capacitor]] == 0} {
        crubs::bad_input "$path: no capacitor"
    }
    if {[catch {capacitor_fields [dict get $kit capacitor]} message]} {
        crubs::bad_input "$path: $message"
    }
    dict for {name corner} [dict get $kit corners] {
        if {[dict exists $corner capacitance] && [dict get $corner capacitance] ne "nominal"
            && ![dict exists $kit capacitor [dict get $corner capacitance]]} {
            crubs::bad_input "$path: corner $name takes capacitance [dict get $corner capacitance], which the capacitor does not give"
        }
    }
    return $kit
}

# Capacitance at a corner of a capacitor of UNITS square units worth VALUE
# at nominal density: each unit keeps its drawn side, and the corner's
# density and side extension apply to it
proc crubs::kit::capacitance_at {kit corner value units} {
    if {$value == 0} { return 0.0 }
    set capacitor [dict get $kit capacitor]
    set side [expr {sqrt($value / $units / [dict get $capacitor density]) - [dict get $capacitor side_extension]}]
    set set nominal
    if {[dict exists $kit corners $corner capacitance]} { set set [dict get $kit corners $corner capacitance] }
    set values [expr {$set eq "nominal" ? $capacitor : [dict get $capacitor $set]}]
    expr {$units * [dict get $values density] * ($side + [dict get $values side_extension]) ** 2}
}

proc crubs::kit::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# $PDK_ROOT in a kit path, refused when unset or when the file is missing
proc crubs::kit::resolve {kit text} {
    if {[string first {$PDK_ROOT} $text] >= 0} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            crubs::bad_input "[dict get $kit file]: PDK_ROOT is not set"
        }
        set text [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $text]
    }
    return $text
}

proc crubs::kit::library {kit} {
    set path [resolve $kit [dict get $kit library]]
    if {![file readable $path]} {
        crubs::bad_input "[dict get $kit file]: model library $path is not readable"
    }
    return $path
}

proc crubs::kit::device {kit name} {
    if {![dict exists $kit devices $name]} {
        crubs::bad_input "kit [dict get $kit name] has no device '$name' (devices: [join [dict keys [dict get $kit devices]] {, }])"
    }
    return [dict get $kit devices $name]
}

proc crubs::kit::corner {kit name} {
    if {![dict exists $kit corners $name]} {
        crubs::bad_input "kit [dict get $kit name] has no corner '$name' (corners: [join [dict keys [dict get $kit corners]] {, }])"
    }
    return [dict get $kit corners $name]
}
