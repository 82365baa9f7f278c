# Specification files: one "key value unit" a line, values returned in SI units

namespace eval crubs::spec {
    # key, unit written in the file, power of ten to SI, allowed range, need
    variable table {
        supply_min                   V      0    (1,5]          required
        supply_max                   V      0    (1,5]          required
        temperature_min              C      0    [-55,175]      required
        temperature_max              C      0    [-55,175]      required
        load_capacitance             pF     -12  (0,100000]     required
        dc_gain_min                  dB     0    (0,200]        required
        unity_gain_frequency_min     MHz    6    (0,1000]       required
        unity_gain_frequency_target  MHz    6    (0,1000]       required
        phase_margin_min             deg    0    (0,90)         required
        phase_margin_target          deg    0    (0,90)         required
        booster_loop_margin          deg    0    (0,90)         required
        settling_max                 ns     -9   (0,100000]     required
        settling_band                %      -2   (0,10]         required
        step                         mV     -3   (0,1000]       required
        supply_current_max           uA     -6   (0,100000]     required
        current_margin               %      -2   [0,100)        required
        area_max                     um2    0    (0,10000000]   required
        reference_current            uA     -6   (0,1000]       required
        reference_tolerance          %      -2   [0,50]         required
        offset_max                   mV     -3   (0,100]        required
        headroom_typical             mV     -3   [0,1000]       required
        headroom_corner              mV     -3   [0,1000]       required
        common_mode_span             mV     -3   [0,1000]       required
        startup_window               mV     -3   (0,1000]       required
        booster_current              uA     -6   (0,1000]       required
        shifter_current              uA     -6   (0,1000]       required
        compensation_units           units  0    [2,40]         optional
        second_stage_current         uA     -6   (0,100000]     optional
    }
    variable whole_numbers {compensation_units}
    # Cc is counted in pairs of units, so that a half is every other unit
    variable even_numbers {compensation_units}

    variable role_names {input_pair cascode_n mirror cascode_p booster_n booster_p
        shifter_n shifter_p bias_n bias_p second_stage}
    variable role_table {
        gmid    {S/A  (1,30]}
        length  {um   (0,100]}
    }

    # upper key >= lower key
    variable orderings {
        supply_max                   supply_min
        temperature_max              temperature_min
        unity_gain_frequency_target  unity_gain_frequency_min
        phase_margin_target          phase_margin_min
    }
}

# Reads a specification file into a dict of the keys in SI units, plus roles
# (name -> gmid and length as written) and file
proc crubs::spec::read {path} {
    variable table
    variable orderings
    if {![file isfile $path] || ![file readable $path]} {
        crubs::bad_input "$path: specification not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set result [dict create roles {} file $path]
    set written {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq "role"} {
            set value [role_line $path $number $words written]
            lassign $words - name key
            dict set result roles $name $key $value
            continue
        }
        set value [key_line $path $number $words written]
        dict set result [lindex $words 0] $value
    }

    # required keys
    foreach {key unit power range need} $table {
        if {$need eq "required" && ![dict exists $written $key]} {
            crubs::bad_input "$path: no '$key' (a line '$key VALUE $unit' is required)"
        }
    }

    # cross-checks, reported on whichever of the two lines comes later
    foreach {upper lower} $orderings {
        lassign [dict get $written $upper] upper_line upper_value
        lassign [dict get $written $lower] lower_line lower_value
        if {$upper_value >= $lower_value} continue
        set unit [unit_of $upper]
        if {$upper_line > $lower_line} {
            crubs::bad_input "$path:$upper_line: $upper $upper_value $unit is below $lower $lower_value $unit on line $lower_line"
        }
        crubs::bad_input "$path:$lower_line: $lower $lower_value $unit is above $upper $upper_value $unit on line $upper_line"
    }
    return $result
}

# One key line -> its value in SI units. written: key -> {line value}.
proc crubs::spec::key_line {path number words written_name} {
    variable table
    variable whole_numbers
    variable even_numbers
    upvar 1 $written_name written
    set where "$path:$number"
    set key [lindex $words 0]
    set keys [dict create]
    foreach {name unit power range need} $table {
        dict set keys $name [list $unit $power $range]
    }
    if {![dict exists $keys $key]} {
        crubs::bad_input "$where: unknown key '$key' (keys: [join [dict keys $keys] {, }], role)"
    }
    lassign [dict get $keys $key] unit power range
    if {[llength $words] != 3} {
        crubs::bad_input "$where: expected '$key VALUE $unit', got [llength $words] words"
    }
    if {[dict exists $written $key]} {
        crubs::bad_input "$where: $key is given again (first on line [lindex [dict get $written $key] 0])"
    }
    lassign $words - value written_unit
    if {$written_unit ne $unit} {
        crubs::bad_input "$where: $key must be given in $unit, got '$written_unit'"
    }
    if {![crubs::is_finite $value]} {
        crubs::bad_input "$where: $key value '$value' is not a finite number"
    }
    if {$key in $whole_numbers && ![regexp {^[0-9]+$} $value]} {
        crubs::bad_input "$where: $key value '$value' is not a whole number"
    }
    check_range $where $key $value $unit $range
    if {$key in $even_numbers && $value % 2} {
        crubs::bad_input "$where: $key value '$value' is odd; Cc is counted in pairs of units"
    }
    dict set written $key [list $number $value]

    if {$key in $whole_numbers} { return [expr {int($value)}] }
    # divide by an exact power of ten, so 10 pF gives exactly 1e-11
    if {$power < 0} { return [expr {$value / 10.0 ** (-$power)}] }
    return [expr {$value * 10.0 ** $power}]
}

# One "role NAME KEY VALUE UNIT" line -> its value as written
proc crubs::spec::role_line {path number words written_name} {
    variable role_names
    variable role_table
    upvar 1 $written_name written
    set where "$path:$number"
    if {[llength $words] != 5} {
        crubs::bad_input "$where: a role line is 'role NAME KEY VALUE UNIT', got [llength $words] words"
    }
    lassign $words - name key value written_unit
    if {$name ni $role_names} {
        crubs::bad_input "$where: unknown role '$name' (roles: [join $role_names {, }])"
    }
    if {![dict exists $role_table $key]} {
        crubs::bad_input "$where: role $name: unknown key '$key' (keys: [join [dict keys $role_table] {, }])"
    }
    set what "role $name $key"
    if {[dict exists $written $what]} {
        crubs::bad_input "$where: $what is given again (first on line [lindex [dict get $written $what] 0])"
    }
    lassign [dict get $role_table $key] unit range
    if {$written_unit ne $unit} {
        crubs::bad_input "$where: $what must be given in $unit, got '$written_unit'"
    }
    if {![crubs::is_finite $value]} {
        crubs::bad_input "$where: $what value '$value' is not a finite number"
    }
    check_range $where $what $value $unit $range
    dict set written $what [list $number $value]
    return $value
}

# range is (low,high], [low,high) and so on; a parenthesis excludes its end
proc crubs::spec::check_range {where what value unit range} {
    regexp {^([\[(])([^,]+),([^\])]+)([\])])$} $range -> open low high close
    set inside [expr {
        ($open eq "\[" ? $value >= $low : $value > $low) &&
        ($close eq "\]" ? $value <= $high : $value < $high)}]
    if {!$inside} {
        crubs::bad_input "$where: $what must lie in $open$low, $high$close $unit, got $value $unit"
    }
}

proc crubs::spec::unit_of {key} {
    variable table
    foreach {name unit power range need} $table {
        if {$name eq $key} { return $unit }
    }
}
