# The size command: sizes the op-amp for a specification at every corner of
# the kit, from the kit's gm/ID tables

namespace eval crubs::size {
    variable pi [expr {acos(-1.0)}]
    # the devices whose VDS a shifter diode moves: the protected pair and
    # the cascodes above it (MB, below, is checked with every other device)
    variable stack_n {M1 M2 M3 M4}
    variable stack_p {M5 M6 M7 M8}
    variable shifter_fingers 16
    variable cgb_step 0.05e-12
    # the most units per Cc that the count search tries
    variable largest_count 40
    # target distances closer than this are equal, and the supply current
    # decides (0.002 is 0.13 deg of margin at a 65 deg target)
    variable equal_distance 0.002
    # a role takes its widest finger at which a device lies within this
    # factor of the width that its gm/ID asks
    variable width_factor 1.5
    # the steps of one count, in order, by the names that a stop gives
    variable steps {offset {second stage} shifters {booster capacitors} {second stage with the final Cgb} evaluation}
}

proc crubs::size::command {arguments} {
    set options [crubs::read_options size $arguments {
        {kit.arg "" "kit name"}
        {spec.arg "" "specification file"}
        {tables.arg "" "table folder, default build/tables/KIT"}
        {out.arg "" "output folder, default build/sizing/KIT"}
    }]
    foreach key {kit spec} {
        if {[dict get $options $key] eq ""} { crubs::bad_input "size: --$key is required" }
    }
    set kit [crubs::kit::load [dict get $options kit]]
    set name [dict get $kit name]
    # a start-up size that the kit file gives must name a start-up device
    crubs::opamp::startup_rows $kit
    set spec [crubs::spec::read [dict get $options spec]]
    set tables [dict get $options tables]
    if {$tables eq ""} { set tables [file join build tables $name] }
    set out [dict get $options out]
    if {$out eq ""} { set out [file join build sizing $name] }
    set command "crubs size --kit $name --spec [dict get $options spec]"

    # every even count of units per Cc, until M9's budget no longer covers
    # the linear step, or the one count that the specification gives
    variable largest_count
    set override [dict exists $spec compensation_units]
    set counts [expr {$override ? [list [dict get $spec compensation_units]] : {}}]
    if {!$override} {
        for {set units 2} {$units <= $largest_count} {incr units 2} { lappend counts $units }
    }
    set tried {}
    foreach units $counts {
        set trial [size_count $kit $spec $tables $units]
        dict set trial command $command
        dict set trial out $out
        lappend tried $trial
        if {[dict get $trial budget_out]} break
    }
    set candidates [lmap trial $tried { count_figures $trial [dict get $kit phase_margin_error degrees] }]
    set chosen [choose_count $candidates]
    set accepted [expr {$chosen ne ""}]
    if {!$accepted} { set chosen [closest_count $candidates] }
    if {$chosen eq ""} {
        set report [write_stopped $tried $candidates $out $command]
        crubs::unmeetable "size: no count of units per Cc can be sized:\n  [join [lmap candidate $candidates {
            string cat "[dict get $candidate units] units: " [dict get $candidate reason]}] "\n  "]\nreport: $report"
    }

    set state [lindex $tried [lsearch -exact [lmap trial $tried { dict get $trial units }] $chosen]]
    dict set state counts $candidates
    dict set state override $override
    set state [simulate $state]
    if {!$accepted} {
        set reason [dict get [lindex $candidates [lsearch -exact [lmap candidate $candidates { dict get $candidate units }] $chosen]] reason]
        dict set state unmet [linsert [dict get $state unmet] 0 "compensation: $reason"]
    }
    write_outputs $state
    puts [summary $state]
    set problems [dict get $state unmet]
    if {[llength $problems] > 0} {
        crubs::unmeetable "size: the specification is not met:\n  [join $problems "\n  "]"
    }
}

# The op-amp sized with UNITS capacitor units per Cc, every figure evaluated
# on its final, rounded sizes. A step that can't be met leaves a state with
# the reason in failure and no results; budget_out is set where M9's current
# budget no longer covers the count, so that a larger count can't do better.
proc crubs::size::size_count {kit spec tables units} {
    variable steps
    set state [start $kit $spec $tables $units]
    dict set state budget_out 0
    dict set state failure ""
    dict set state failure_step ""
    set step [lindex $steps 0]
    try {
        set state [size_offset $state]
        set step [lindex $steps 1]
        set state [size_second_stage $state 0]
        set step [lindex $steps 2]
        set state [size_shifters $state]
        set step [lindex $steps 3]
        set state [size_booster_capacitors $state]

        # M9 and M10 again with the final Cgb, which moves the margin, then M9
        # up to the linear step's need with every figure of the final sizes
        set step [lindex $steps 4]
        set state [size_second_stage $state]
        set step [lindex $steps 5]
        set state [evaluate $state]
        for {set pass 0} {$pass < 3} {incr pass} {
            set raised [slew_raise $state]
            if {$raised eq ""} break
            dict set state branches i9 $raised
            dict set state geometry [geometry $state]
            dict set state slew need $raised
            dict set state slew sized_by slew
            set state [evaluate $state]
        }
    } trap {CRUBS UNMET} {message options} {
        dict set state failure "in the $step step: [regsub {^size: } $message {}]"
        dict set state failure_step $step
        if {[lindex [dict get $options -errorcode] 2] eq "BUDGET"} { dict set state budget_out 1 }
        return $state
    }
    # the need of the final sizes, which the second stage's search only estimated
    set slew [dict get $state slew]
    if {[dict get $slew sized_by] ne "specification"} {
        dict set state slew need [evaluated_slew_need $state]
        set state [check $state]
    }
    if {[dict get $slew sized_by] ne "specification" && [dict get $state slew need] > [dict get $slew budget] + 1e-12} {
        dict set state budget_out 1
    }
    return $state
}

# The figures by which a count is judged: units, its worst-corner phase
# margin and corner, its least unity-gain frequency and corner, its unity-gain
# frequency at tt, the highest supply current, whether it is accepted, and why
# it was taken or passed over. A count is accepted where every row is
# predicted met and the worst margin clears the row by the kit's measured error.
proc crubs::size::count_figures {state error} {
    set spec [dict get $state spec]
    set figures [dict create units [dict get $state units] \
        cc [dict get $state cc] pm "" pm_corner "" ugf "" ugf_corner "" ugf_tt "" current "" \
        accepted 0 reason ""]
    if {[dict get $state failure] ne ""} {
        dict set figures reason [regsub {^size: } [dict get $state failure] ""]
        return $figures
    }
    set results [dict get $state results]
    lassign [phase_margin_worst $results] pm_corner pm
    set frequencies [dict map {corner result} $results {
        set ugf [dict get $result loop ugf_hz]
        expr {$ugf eq "" ? 0.0 : $ugf}
    }]
    set ugf_corner [crubs::opamp::worst $frequencies]
    set currents [dict map {corner result} $results { expr {-[dict get $result supply_current]} }]
    set current_corner [crubs::opamp::worst $currents]
    dict set figures pm $pm
    dict set figures pm_corner $pm_corner
    dict set figures ugf [dict get $frequencies $ugf_corner]
    dict set figures ugf_corner $ugf_corner
    dict set figures ugf_tt [dict get $frequencies tt]
    dict set figures current [dict get $results $current_corner supply_current]
    dict set figures error $error
    dict set figures targets [list [dict get $spec phase_margin_target] [dict get $spec unity_gain_frequency_target]]
    set verdict [count_verdict $pm [dict get $spec phase_margin_min] $error [dict get $state unmet]]
    dict set figures accepted [lindex $verdict 0]
    dict set figures reason [string map [list CORNER $pm_corner] [lindex $verdict 1]]
    return $figures
}

# {accepted reason}: a count is accepted where nothing is unmet and its worst
# margin clears the row by at least the kit's measured error
proc crubs::size::count_verdict {pm row error unmet} {
    if {[llength $unmet] > 1} {
        return [list 0 "[lindex $unmet 0] (and [expr {[llength $unmet] - 1}] more)"]
    }
    if {[llength $unmet] == 1} {
        return [list 0 [lindex $unmet 0]]
    }
    if {$pm < $row + $error} {
        return [list 0 [format "phase margin at CORNER: %.1f deg predicted, which clears the %g deg row by %.1f deg, less than the kit's measured error of %.1f deg" \
            $pm $row [expr {$pm - $row}] $error]]
    }
    return [list 1 ""]
}

# Distance of a count's figures from the design targets: the worst-corner
# phase margin and the unity-gain frequency at tt, each relative to its target
proc crubs::size::target_distance {figures pm_target ugf_target} {
    expr {abs([dict get $figures pm] - $pm_target) / $pm_target
        + abs([dict get $figures ugf_tt] - $ugf_target) / $ugf_target}
}

# The accepted count nearest the design targets, the least supply current
# deciding between counts whose distances lie within equal_distance; "" when
# none is accepted. Each candidate carries targets {pm ugf}.
proc crubs::size::choose_count {candidates} {
    variable equal_distance
    set best ""
    foreach candidate $candidates {
        if {![dict get $candidate accepted]} continue
        lassign [dict get $candidate targets] pm_target ugf_target
        set distance [target_distance $candidate $pm_target $ugf_target]
        if {$best eq ""} {
            set best [list $candidate $distance]
            continue
        }
        lassign $best held held_distance
        if {$distance < $held_distance - $equal_distance
            || (abs($distance - $held_distance) <= $equal_distance
                && ([dict get $candidate current] < [dict get $held current]
                    || ([dict get $candidate current] == [dict get $held current]
                        && [dict get $candidate units] < [dict get $held units])))} {
            set best [list $candidate $distance]
        }
    }
    if {$best eq ""} { return "" }
    return [dict get [lindex $best 0] units]
}

# Where no count is accepted, the one with the best worst-corner margin among
# those sized to the end, for the report; "" when none was
proc crubs::size::closest_count {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate pm] eq ""} continue
        if {$best eq "" || [dict get $candidate pm] > [dict get $best pm]} { set best $candidate }
    }
    if {$best eq ""} { return "" }
    return [dict get $best units]
}

# Roles, branch currents and first geometry
proc crubs::size::start {kit spec tables units} {
    variable pi
    set roles [dict get $kit roles]
    dict for {role values} [dict get $spec roles] {
        dict set roles $role [dict merge [dict get $roles $role] $values]
    }
    set lengths {}
    dict for {role values} $roles {
        set device [dict get $values device]
        set range [crubs::kit::device $kit $device]
        set length [dict get $values length]
        if {$length < [dict get $range length_min] || $length > [dict get $range length_max]} {
            crubs::bad_input "[dict get $spec file]: role $role length $length um is outside the kit's [dict get $range length_min] to [dict get $range length_max] um for $device"
        }
    }
    # the kit's corners must reach both ends of the specification's ranges
    set supplies {}
    set temperatures {}
    dict for {corner values} [dict get $kit corners] {
        lappend supplies [dict get $values vdd]
        lappend temperatures [dict get $values temperature]
    }
    foreach {what values low high unit} [list supply $supplies [dict get $spec supply_min] [dict get $spec supply_max] V \
        temperature $temperatures [dict get $spec temperature_min] [dict get $spec temperature_max] C] {
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        if {$least > $low + 1e-9 || $most < $high - 1e-9} {
            crubs::bad_input "[dict get $spec file]: the $what range $low to $high $unit is not covered by the corners of kit [dict get $kit name], which run from $least to $most $unit"
        }
    }

    set capacitor [dict get $kit capacitor]
    set unit_capacitance [expr {[dict get $capacitor density]
        * ([dict get $capacitor unit_side] + [dict get $capacitor side_extension]) ** 2}]
    set cc [expr {$units * $unit_capacitance}]

    # The shifter current is the unit of every mirrored branch. The PMOS
    # gate line vbp takes a single unit, because its mirrors need no more and
    # M9's slew budget needs every microampere (DR21).
    set unit [dict get $spec shifter_current]
    set gm1 [expr {4 * $pi * [dict get $spec unity_gain_frequency_target] * $cc}]
    set i1 [round_up [expr {$gm1 / [dict get $roles input_pair gmid]}] $unit]
    set branches [dict create i1 $i1 \
        igb_n [round_up [dict get $spec booster_current] $unit] \
        igb_p [round_up [dict get $spec booster_current] $unit] \
        is $unit i9 [expr {50 * $unit}] \
        ibp $unit \
        iref [round_up [dict get $spec reference_current] $unit]]
    if {abs([dict get $branches iref] - [dict get $spec reference_current]) > 1e-12} {
        crubs::bad_input "[dict get $spec file]: reference_current must be a whole multiple of shifter_current"
    }

    set state [dict create kit $kit spec $spec roles $roles tables $tables \
        branches $branches units $units cc $cc unit_capacitance $unit_capacitance \
        cgb_n 0.6e-12 cgb_p 0.6e-12 finger_overrides {} unmet {} notes {}]
    dict set state geometry [geometry $state]
    dict set state second_stage_length [dict get $roles second_stage length]
    return $state
}

proc crubs::size::round_up {value unit} {
    expr {$unit * ceil($value / $unit - 1e-9)}
}

# M9's nominal current for the linear step at every corner of the evaluated
# sizes, where that is more than now and within the budget; otherwise ""
proc crubs::size::slew_raise {state} {
    set need [evaluated_slew_need $state]
    set slew [dict get $state slew]
    if {[dict get $slew sized_by] eq "specification"} { return "" }
    if {$need <= [dict get $state branches i9] + 1e-12 || $need > [dict get $slew budget] + 1e-12} { return "" }
    return $need
}

# M9's nominal current, in whole units, for the linear step at every corner
# of the evaluated sizes
proc crubs::size::evaluated_slew_need {state} {
    set need 0.0
    dict for {corner result} [dict get $state results] {
        set need [expr {max($need, [dict get $result slew_need] / [dict get $result context scale])}]
    }
    return [round_up $need [dict get $state branches is]]
}

# Tables of the corners, loaded once
proc crubs::size::table {state polarity width corner} {
    set kit [dict get $state kit]
    dict for {device values} [dict get $kit devices] {
        if {[dict get $values polarity] eq $polarity} {
            return [crubs::lookup::table [dict get $state tables] [dict get $kit name] $device $width $corner]
        }
    }
    error "kit has no device of polarity $polarity"
}

proc crubs::size::model {state polarity} {
    dict for {device values} [dict get $state kit devices] {
        if {[dict get $values polarity] eq $polarity} { return [dict get $values model] }
    }
}

# Current per um of width at a role's gm/ID and length, at tt
proc crubs::size::density {state role gmid length} {
    set polarity [string index [dict get $state roles $role device] 0]
    set path [table $state $polarity 5 tt]
    set point [crubs::lookup::point $path gmid $gmid $length 1.0 0.0]
    return [dict get $point id_per_width]
}

# Fingers of every device, at its role's widest finger width that keeps it
# near its width and in whole multiples of the role's pattern. Mirrored
# devices are whole units of the shifter current at the bias role's density,
# so a mirror and its reference take the same finger.
proc crubs::size::geometry {state {overrides {}}} {
    set branches [dict get $state branches]
    set currents [crubs::opamp::device_currents $branches]
    set unit [dict get $branches is]
    set roles [dict merge [dict get $state roles] $overrides]
    set geometry [dict create]
    foreach {name row} [crubs::opamp::device_rows] {
        set role [dict get $row role]
        set gmid [dict get $roles $role gmid]
        set length [dict get $roles $role length]
        set widths [dict get $roles $role finger_widths]
        set multiple [dict get $roles $role multiple]
        set polarity [dict get $row polarity]
        set current [dict get $currents $name]
        if {$role in {bias_n bias_p}} {
            set width_per_unit [expr {$unit / [density $state $role $gmid $length]}]
            lassign [fingers $width_per_unit $widths $multiple] finger_width per_unit
            set units [expr {round($current / $unit)}]
            if {abs($units * $unit - $current) > 1e-12} {
                error "$name carries [expr {$current * 1e6}] uA, not whole units of [expr {$unit * 1e6}] uA"
            }
            set count [expr {$per_unit * $units}]
        } else {
            set width [expr {$current / [density $state $role $gmid $length]}]
            lassign [fingers $width $widths $multiple] finger_width count
        }
        if {[dict exists $state finger_overrides $name]} {
            set count [dict get $state finger_overrides $name]
        }
        if {$count % $multiple} {
            error "$name has $count fingers, not a whole multiple of $multiple for role $role"
        }
        dict set geometry $name [dict create role $role polarity $polarity \
            finger_width $finger_width fingers $count length $length]
    }
    return $geometry
}

# A width as {finger count}: the widest of the widths at which the count,
# rounded up to whole multiples, lies within width_factor of the width, or
# the narrowest where none does
proc crubs::size::fingers {width widths multiple} {
    variable width_factor
    foreach finger [lsort -real -decreasing $widths] {
        set count [expr {max(1, round($width / $finger))}]
        set count [expr {$multiple * int(ceil(double($count) / $multiple - 1e-9))}]
        set ratio [expr {$count * $finger / $width}]
        if {$ratio <= $width_factor && $ratio >= 1.0 / $width_factor} {
            return [list $finger $count]
        }
    }
    return [list $finger $count]
}

# One corner's context for the op-amp model
proc crubs::size::context {state corner} {
    set kit [dict get $state kit]
    set values [crubs::kit::corner $kit $corner]
    set scale [crubs::opamp::bias_scale [dict get $values process] [dict get $state spec reference_tolerance]]
    set branches [dict map {key value} [dict get $state branches] { expr {$value * $scale} }]
    set tables [dict create]
    foreach polarity {n p} {
        foreach width [dict get $kit defaults finger_widths] {
            dict set tables $polarity $width [table $state $polarity $width $corner]
        }
    }
    return [dict create corner $corner vdd [dict get $values vdd] \
        temperature [dict get $values temperature] process [dict get $values process] \
        scale $scale branches $branches currents [crubs::opamp::device_currents $branches] \
        devices [dict get $state geometry] tables $tables]
}

proc crubs::size::corners {state} {
    return [dict keys [dict get $state kit corners]]
}

# Both ends of the benches' input common-mode range
proc crubs::size::common_modes {state context} {
    set middle [expr {[dict get $context vdd] / 2.0}]
    return [list $middle [expr {$middle + [dict get $state spec common_mode_span]}]]
}

# Lengths of the input pair and the PMOS mirror: the least gate area whose
# offset estimate, at the roles' gm/ID, meets the budget (DR11)
proc crubs::size::size_offset {state} {
    set kit [dict get $state kit]
    set spec [dict get $state spec]
    set i1 [dict get $state branches i1]
    set avt {}
    set choices {}
    foreach role {input_pair mirror} {
        set device [dict get $state roles $role device]
        set values [crubs::kit::device $kit $device]
        if {![dict exists $values avt]} {
            crubs::bad_input "kit [dict get $kit name]: device $device has no avt, so the offset can't be budgeted"
        }
        lappend avt [dict get $values avt]
        set lengths {}
        foreach length [dict get $values lengths] {
            if {$length >= [dict get $state roles $role length] - 1e-9} { lappend lengths $length }
        }
        lappend choices $lengths
    }
    set best ""
    foreach pair_length [lindex $choices 0] {
        foreach mirror_length [lindex $choices 1] {
            set trial $state
            dict set trial roles input_pair length $pair_length
            dict set trial roles mirror length $mirror_length
            set geometry [geometry $trial]
            set area [list apply {{geometry name} {
                expr {[dict get $geometry $name finger_width] * [dict get $geometry $name fingers]
                    * [dict get $geometry $name length]}
            }} $geometry]
            set width [list apply {{geometry name} {
                expr {[dict get $geometry $name finger_width] * [dict get $geometry $name fingers]}
            }} $geometry]
            set offset [crubs::opamp::offset {*}$avt [{*}$width M1] $pair_length [{*}$width M5] $mirror_length \
                [expr {[dict get $state roles input_pair gmid] * $i1}] [expr {[dict get $state roles mirror gmid] * $i1}]]
            set gate [expr {[{*}$area M1] + [{*}$area M5]}]
            set total [dict get $offset total]
            if {$total <= [dict get $spec offset_max]} {
                if {$best eq "" || [lindex $best 3] > [dict get $spec offset_max] || $gate < [lindex $best 2]} {
                    set best [list $pair_length $mirror_length $gate $total]
                }
            } elseif {$best eq "" || ([lindex $best 3] > [dict get $spec offset_max] && $total < [lindex $best 3])} {
                set best [list $pair_length $mirror_length $gate $total]
            }
        }
    }
    lassign $best pair_length mirror_length gate total
    if {$total > [dict get $spec offset_max]} {
        dict lappend state unmet "offset budget: the longest pair and mirror of the tables give [format %.3f [expr {$total * 1e3}]] mV, over [format %.2f [expr {[dict get $spec offset_max] * 1e3}]] mV"
    }
    dict set state roles input_pair length $pair_length
    dict set state roles mirror length $mirror_length
    dict set state geometry [geometry $state]
    return $state
}

# Context, operating point and device figures of every corner at the
# common mode of VDD/2
proc crubs::size::corner_figures {state} {
    set entries [dict create]
    foreach corner [corners $state] {
        set context [context $state $corner]
        set point [crubs::opamp::operating_point $context [lindex [common_modes $state $context] 0]]
        dict set entries $corner [dict create context $context point $point \
            figures [crubs::opamp::device_figures $context $point]]
    }
    return $entries
}

# First-stage figures at every corner, then the second stage: M10's length
# and M9's current for the phase-margin target at the worst corner (DR17),
# and M9's current for the linear slew of the step (DR21)
proc crubs::size::size_second_stage {state {final 1}} {
    variable pi
    set spec [dict get $state spec]
    set branches [dict get $state branches]
    set unit [dict get $branches is]
    set base [corner_figures $state]

    # current budget left for M9 at the highest reference
    set scale_high [expr {1.0 + [dict get $spec reference_tolerance]}]
    set allowed [expr {(1.0 - [dict get $spec current_margin]) * [dict get $spec supply_current_max] / $scale_high}]
    set rest [crubs::opamp::supply_current [dict replace $branches i9 0.0]]
    set i9_max [expr {$unit * floor(($allowed - $rest) / $unit + 1e-9)}]

    set fixed [dict exists $spec second_stage_current]
    if {$fixed} {
        set candidates_i9 [list [round_up [dict get $spec second_stage_current] $unit]]
    } else {
        set candidates_i9 {}
        for {set i9 [expr {5 * $unit}]} {$i9 <= $i9_max + 1e-12} {set i9 [expr {$i9 + 5 * $unit}]} {
            lappend candidates_i9 $i9
        }
        if {[llength $candidates_i9] == 0} {
            crubs::unmeetable "size: the first stage alone takes [format %.1f [expr {$rest * 1e6}]] uA, leaving no current for M9 within [format %.0f [expr {(1.0 - [dict get $spec current_margin]) * 100}]] % of supply_current_max" BUDGET
        }
    }
    set lengths [second_stage_lengths $state]

    # per length, the least current that reaches the target, by bisection
    # over whole steps of five units (margin grows with M9's current)
    set target [dict get $spec phase_margin_target]
    set best ""
    foreach length $lengths {
        set low 0
        set high [expr {[llength $candidates_i9] - 1}]
        set margin_at [dict create]
        dict set margin_at $high [second_stage_margin $state $base [lindex $candidates_i9 $high] $length]
        if {[lindex [dict get $margin_at $high] 0] >= $target} {
            while {$high > $low} {
                set middle [expr {($low + $high) / 2}]
                set found [second_stage_margin $state $base [lindex $candidates_i9 $middle] $length]
                dict set margin_at $middle $found
                if {[lindex $found 0] >= $target} { set high $middle } else { set low [expr {$middle + 1}] }
            }
            if {![dict exists $margin_at $high]} {
                dict set margin_at $high [second_stage_margin $state $base [lindex $candidates_i9 $high] $length]
            }
        }
        set candidate [list [lindex $candidates_i9 $high] $length {*}[dict get $margin_at $high]]
        set reaches [expr {[lindex $candidate 2] >= $target}]
        if {$best eq ""} {
            set best $candidate
        } elseif {$reaches && ([lindex $best 2] < $target || [lindex $candidate 0] < [lindex $best 0] - 1e-12)} {
            set best $candidate
        } elseif {!$reaches && [lindex $best 2] < $target && [lindex $candidate 2] > [lindex $best 2]} {
            set best $candidate
        }
    }
    lassign $best i9 length least least_ugf
    if {$final && $least < [dict get $spec phase_margin_min]} {
        crubs::unmeetable "size: no second stage within the current budget gives the phase margin of [dict get $spec phase_margin_min] deg at every corner; the best, M9 at [format %.0f [expr {$i9 * 1e6}]] uA with M10 at L = $length um, gives [format %.1f $least] deg"
    }

    # slew of the falling edge (DR21): the current that the linear step
    # needs at each corner's own unity-gain frequency, found again with M9 at
    # that current until it settles
    set slew_i9 0.0
    set trial_i9 $i9
    for {set pass 0} {$pass < 4} {incr pass} {
        set frequencies [lindex [second_stage_margin $state $base $trial_i9 $length] 2]
        set need 0.0
        dict for {corner entry} $base {
            set scale [dict get $entry context scale]
            set need [expr {max($need, [crubs::opamp::slew_current [dict get $spec load_capacitance] \
                [dict get [capacitors_at $state $corner] cc] [dict get $spec step] [dict get $frequencies $corner]] / $scale)}]
        }
        set slew_i9 [round_up $need $unit]
        if {abs($slew_i9 - $trial_i9) < 1e-12 || $slew_i9 <= $i9} break
        set trial_i9 [expr {min($slew_i9, $i9_max)}]
    }
    set sized_by margin
    if {$fixed} {
        set sized_by specification
    } elseif {$slew_i9 > $i9} {
        set sized_by slew
        set i9 [expr {min($slew_i9, $i9_max)}]
    }
    dict set state slew [dict create need $slew_i9 budget $i9_max sized_by $sized_by]
    dict set state roles second_stage length $length
    dict set state branches i9 $i9
    dict set state geometry [geometry $state]
    return $state
}

# The least phase margin and unity-gain frequency over the corners with M9
# at a current and M10 at a length, the first stage as in base, and each
# corner's unity-gain frequency: {least_pm least_ugf {corner ugf ...}}
proc crubs::size::second_stage_margin {state base i9 length} {
    set trial [dict replace $state branches [dict replace [dict get $state branches] i9 $i9]]
    set geometry [geometry $trial [dict create second_stage [dict replace \
        [dict get $state roles second_stage] length $length]]]
    set least ""
    set least_ugf ""
    set frequencies {}
    dict for {corner entry} $base {
        set context [dict get $entry context]
        set scale [dict get $context scale]
        dict set context devices M10 [dict get $geometry M10]
        dict set context devices M9 [dict get $geometry M9]
        dict set context currents M10 [expr {$i9 * $scale}]
        dict set context currents M9 [expr {$i9 * $scale}]
        set figures [dict get $entry figures]
        set vout [dict get $entry point common_mode]
        foreach {name vds} [list M10 [expr {[dict get $context vdd] - $vout}] M9 $vout] {
            set values [crubs::opamp::look $context $name $vds 0.0]
            foreach quantity {gm gmb gds cgg cgd cdd cm} {
                dict set figures $name $quantity [expr {[dict get $values $quantity]
                    * [dict get $geometry $name fingers]}]
            }
        }
        set loop [loop $state $corner $figures]
        if {[dict get $loop pm_deg] eq ""} { return [list -180.0 0.0 {}] }
        if {$least eq "" || [dict get $loop pm_deg] < $least} { set least [dict get $loop pm_deg] }
        if {$least_ugf eq "" || [dict get $loop ugf_hz] < $least_ugf} { set least_ugf [dict get $loop ugf_hz] }
        dict set frequencies $corner [dict get $loop ugf_hz]
    }
    return [list $least $least_ugf $frequencies]
}

proc crubs::size::second_stage_lengths {state} {
    set kit [dict get $state kit]
    set device [dict get $state roles second_stage device]
    set role_length [dict get $state second_stage_length]
    set lengths [list $role_length]
    foreach length [dict get [crubs::kit::device $kit $device] lengths] {
        if {$length > $role_length && $length <= 2 * $role_length + 1e-9} { lappend lengths $length }
    }
    return [lsort -real -unique $lengths]
}

# The model's open loop of a corner's device figures
proc crubs::size::loop {state corner figures {overrides {}}} {
    set capacitors [capacitors_at $state $corner]
    set model [crubs::opamp::signal_model $figures [dict get $capacitors cc] \
        [dict get $state spec load_capacitance] [dict get $capacitors cgb_n] [dict get $capacitors cgb_p] \
        [dict get $state kit wiring] $overrides]
    return [crubs::opamp::loop_figures $model]
}

# Cc and both Cgb at a corner's capacitance: the sizes are drawn for their
# nominal values, and the MIM density moves with the corner
proc crubs::size::capacitors_at {state corner} {
    set kit [dict get $state kit]
    return [dict create \
        cc [crubs::kit::capacitance_at $kit $corner [dict get $state cc] [dict get $state units]] \
        cgb_n [crubs::kit::capacitance_at $kit $corner [dict get $state cgb_n] 1] \
        cgb_p [crubs::kit::capacitance_at $kit $corner [dict get $state cgb_p] 1]]
}

# The margin that the specification asks of a device at a corner
proc crubs::size::required_margin {state corner} {
    if {$corner eq "tt"} { return [dict get $state spec headroom_typical] }
    return [dict get $state spec headroom_corner]
}

# Shifter diodes: the number of fingers of each kind of diode that leaves the
# most margin over the knee to the worst device of its stack, at every corner
# and both ends of the common-mode range (DR6, DR18, DR23). A wider diode
# sits deeper in weak inversion and protects more VDS.
proc crubs::size::size_shifters {state} {
    variable stack_n
    variable stack_p
    variable shifter_fingers
    foreach {diodes stack} [list {MLS1 MLS2} $stack_n {MLS3 MLS4} $stack_p] {
        set slacks [dict create]
        set role [dict get [crubs::opamp::device_rows] [lindex $diodes 0] role]
        set multiple [dict get $state roles $role multiple]
        for {set count $multiple} {$count <= $shifter_fingers} {incr count $multiple} {
            set trial $state
            foreach diode $diodes { dict set trial finger_overrides $diode $count }
            try {
                dict set trial geometry [geometry $trial]
                dict set slacks $count [stack_slack $trial $stack]
            } trap {CRUBS UNMET} {message} {
                continue
            }
        }
        if {[dict size $slacks] == 0} {
            crubs::unmeetable "size: no [join $diodes { and }] of $multiple to $shifter_fingers fingers keeps every device of its stack out of triode at every corner"
        }

        # the least diode within 2 mV of the best
        set best [tcl::mathfunc::max {*}[dict values $slacks]]
        set chosen ""
        dict for {count slack} $slacks {
            if {$slack >= $best - 0.002} { set chosen $count; break }
        }
        foreach diode $diodes { dict set state finger_overrides $diode $chosen }
        dict set state geometry [geometry $state]
    }
    return $state
}

# Least margin over the required one, over the devices, corners and common modes
proc crubs::size::stack_slack {state devices} {
    set least ""
    foreach corner [corners $state] {
        set context [context $state $corner]
        set required [required_margin $state $corner]
        foreach common_mode [common_modes $state $context] {
            set point [crubs::opamp::operating_point $context $common_mode]
            foreach name $devices {
                set device [dict get $context devices $name]
                set path [dict get $context tables [dict get $device polarity] [dict get $device finger_width]]
                set finger_current [expr {[dict get $context currents $name] / [dict get $device fingers]}]
                set knee [crubs::opamp::knee $context $path $finger_current [dict get $device length] \
                    [dict get $point vsb $name] $name]
                set slack [expr {[dict get $point vds $name] - $knee - $required}]
                if {$least eq "" || $slack < $least} { set least $slack }
            }
        }
    }
    return $least
}

# Cgb: the least capacitance, in steps, that gives every booster loop the
# specification's margin at every corner (DR3, DR17)
proc crubs::size::size_booster_capacitors {state} {
    variable cgb_step
    set spec [dict get $state spec]
    set figures_of [dict map {corner entry} [corner_figures $state] { dict get $entry figures }]
    foreach {key cascodes} {cgb_n {M3 M4} cgb_p {M7 M8}} {
        set chosen ""
        for {set step 1} {$step <= 60} {incr step} {
            set cgb [expr {$step * $cgb_step}]
            set least ""
            dict for {corner figures} $figures_of {
                foreach cascode $cascodes {
                    set at [capacitors_at [dict replace $state $key $cgb] $corner]
                    set loop [crubs::opamp::booster_loop $figures $cascode [dict get $at $key] [dict get $at cc] \
                        [dict get $state kit wiring]]
                    set margin [dict get $loop pm_deg]
                    if {$margin eq ""} { set margin 180.0 }
                    if {$least eq "" || $margin < $least} { set least $margin }
                }
            }
            if {$least >= [dict get $spec booster_loop_margin]} { set chosen $cgb; break }
        }
        if {$chosen eq ""} {
            set chosen [expr {60 * $cgb_step}]
            dict lappend state unmet "booster loops: no Cgb up to [format %.2f [expr {$chosen * 1e12}]] pF gives [dict get $spec booster_loop_margin] deg on the loops of [join $cascodes { and }] at every corner"
        }
        dict set state $key $chosen
    }

    # more Cgb moves the booster doublets under the unity-gain frequency, so
    # both are raised together where the op-amp's margin falls short
    set target [dict get $spec phase_margin_target]
    set least_at [list apply {{state figures_of} {
        set least 180.0
        dict for {corner figures} $figures_of {
            set margin [dict get [crubs::size::loop $state $corner $figures] pm_deg]
            if {$margin eq ""} { return -180.0 }
            set least [expr {min($least, $margin)}]
        }
        return $least
    }}]
    set scales {}
    for {set k 0} {$k <= 12} {incr k} { lappend scales [expr {1.0 + 0.25 * $k}] }
    set base_n [dict get $state cgb_n]
    set base_p [dict get $state cgb_p]
    set scaled [list apply {{state base_n base_p scale step} {
        dict set state cgb_n [expr {$step * ceil($base_n * $scale / $step - 1e-9)}]
        dict set state cgb_p [expr {$step * ceil($base_p * $scale / $step - 1e-9)}]
        return $state
    }}]
    if {[{*}$least_at $state $figures_of] < $target} {
        set low 1
        set high [expr {[llength $scales] - 1}]
        set top [{*}$scaled $state $base_n $base_p [lindex $scales $high] $cgb_step]
        if {[{*}$least_at $top $figures_of] < $target} {
            dict lappend state notes "Cgb at [format %.0f [lindex $scales end]] times the booster loops' need still leaves the op-amp under [format %g $target] deg at some corner"
            return $top
        }
        while {$high > $low} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$least_at [{*}$scaled $state $base_n $base_p [lindex $scales $middle] $cgb_step] $figures_of] >= $target} {
                set high $middle
            } else {
                set low [expr {$middle + 1}]
            }
        }
        set state [{*}$scaled $state $base_n $base_p [lindex $scales $high] $cgb_step]
    }
    return $state
}

# Every figure at every corner with the final sizes
proc crubs::size::evaluate {state} {
    variable pi
    set spec [dict get $state spec]
    set cl [dict get $spec load_capacitance]
    set results [dict create]
    foreach corner [corners $state] {
        set context [context $state $corner]
        set at [capacitors_at $state $corner]
        set cc [dict get $at cc]
        set result [dict create context $context points {} headroom {}]
        set index 0
        foreach common_mode [common_modes $state $context] {
            set point [crubs::opamp::operating_point $context $common_mode]
            set figures [crubs::opamp::device_figures $context $point]
            dict set result points $index [dict create point $point figures $figures]
            if {$index == 0} { dict set result figures $figures; dict set result nodes [dict get $point nodes] }
            incr index
        }
        set figures [dict get $result figures]

        # booster loops, with and without Cgb
        foreach cascode {M3 M4 M7 M8} {
            set cgb [dict get $at [expr {$cascode in {M3 M4} ? "cgb_n" : "cgb_p"}]]
            set wiring [dict get $state kit wiring]
            dict set result boosters $cascode [crubs::opamp::booster_loop $figures $cascode $cgb $cc $wiring]
            dict set result boosters_bare $cascode [crubs::opamp::booster_loop $figures $cascode 0.0 $cc $wiring]
        }

        # open loop, clean and with the faults of the specification
        set model [crubs::opamp::model_values $figures $cl $cc [dict get $state kit wiring]]
        dict set result model $model
        dict set result loop [loop $state $corner $figures]
        set poles [crubs::opamp::model_poles [crubs::opamp::signal_model $figures $cc $cl \
            [dict get $at cgb_n] [dict get $at cgb_p] [dict get $state kit wiring]]]
        dict set result capacitors $at
        dict set result model_poles $poles
        dict set result loop_cc_halved [loop $state $corner $figures {cc_scale 0.5}]
        dict set result loop_tied [loop $state $corner $figures {tied 1}]

        # poles of the equations, printed and corrected
        dict with model {
            dict set result pair [crubs::equations::cascode_pair $gm10 $gmc $cc $c2 $cl]
            dict set result p2_printed_hz [crubs::equations::freq_from_omega [crubs::equations::omega_p2_printed $gm10 $cc $c2 $cl]]
            dict set result p2_corrected_hz [crubs::equations::freq_from_omega [crubs::equations::omega_p2_corrected $gm10 $cc $c2 $cl]]
            dict set result gbw_hz [crubs::equations::freq_gbw $gm1 $cc]
            dict set result cc_equation_16 [crubs::equations::cc_equation_16 $gm1 $gm10 $c2 $cl]
            dict set result cc_miller [crubs::equations::cc_miller $gm1 $gm10 $cl]
            dict set result mirror_pole_hz [expr {$gm5 / $c4 / (2 * $pi)}]
        }
        set pair [nearest_pair $poles [dict get $result pair freq]]
        if {[llength $pair] == 0} { error "the model of $corner has no complex pole pair" }
        dict set result model_pair [dict create freq [lindex $pair 0] q [lindex $pair 1]]
        dict set result impedance_x [crubs::equations::impedance_x [dict get $figures M4 gm] \
            [dict get $figures MGB2 gm] [expr {1.0 / [dict get $figures M2 gds]}] \
            [expr {1.0 / [dict get $figures M4 gds]}] \
            [expr {1.0 / ([dict get $figures MGB2 gds] + [dict get $figures MLN2 gds])}]]

        # slew of the falling edge, beside M9's current (DR21)
        set ugf [dict get $result loop ugf_hz]
        dict set result slew_need [crubs::opamp::slew_current $cl $cc [dict get $spec step] \
            [expr {$ugf eq "" ? 0.0 : $ugf}]]
        dict set result i9 [dict get $context currents M9]
        dict set result supply_current [crubs::opamp::supply_current [dict get $context branches]]
        dict set results $corner $result
    }
    dict set state results $results
    dict set state offset [offset_of $state]
    dict set state area [area_of $state]
    return [check $state]
}

proc crubs::size::offset_of {state} {
    set kit [dict get $state kit]
    set geometry [dict get $state geometry]
    set figures [dict get $state results tt figures]
    set avt {}
    foreach {role name} {input_pair M1 mirror M5} {
        set device [dict get $state roles $role device]
        set values [crubs::kit::device $kit $device]
        if {![dict exists $values avt]} {
            crubs::bad_input "kit [dict get $kit name]: device $device has no avt, so the offset can't be budgeted"
        }
        lappend avt [dict get $values avt]
    }
    set width [list apply {{geometry name} {
        expr {[dict get $geometry $name finger_width] * [dict get $geometry $name fingers]}
    }} $geometry]
    crubs::opamp::offset {*}$avt [{*}$width M1] [dict get $geometry M1 length] \
        [{*}$width M5] [dict get $geometry M5 length] [dict get $figures M1 gm] [dict get $figures M5 gm]
}

# Area estimate: each finger with its contacts and spacing, half again for
# rings and wiring, and the capacitors with their spacing
proc crubs::size::area_of {state} {
    set devices 0.0
    dict for {name device} [dict get $state geometry] {
        set devices [expr {$devices + [dict get $device fingers]
            * ([dict get $device finger_width] + 1.2) * ([dict get $device length] + 1.0)}]
    }
    set capacitor [dict get $state kit capacitor]
    set cc_units [expr {2 * [dict get $state units]}]
    set unit_area [expr {([dict get $capacitor unit_side] + 3.0) ** 2}]
    set cgb_area 0.0
    foreach key {cgb_n cgb_n cgb_p cgb_p} {
        set cgb_area [expr {$cgb_area + ([cgb_side $state [dict get $state $key]] + 3.0) ** 2}]
    }
    set total [expr {1.5 * $devices + $cc_units * $unit_area + $cgb_area}]
    return [dict create devices [expr {1.5 * $devices}] capacitors [expr {$cc_units * $unit_area + $cgb_area}] total $total]
}

# Side of a square MIM capacitor of a capacitance
proc crubs::size::cgb_side {state capacitance} {
    set capacitor [dict get $state kit capacitor]
    expr {sqrt($capacitance / [dict get $capacitor density]) - [dict get $capacitor side_extension]}
}

# What the specification asks and the prediction does not give
proc crubs::size::check {state} {
    set spec [dict get $state spec]

    # what the sizing steps left, kept apart so that a second evaluation
    # judges the final sizes afresh
    foreach key {unmet notes} {
        if {![dict exists $state sizing_$key]} { dict set state sizing_$key [dict get $state $key] }
        dict set state $key [dict get $state sizing_$key]
    }
    set unmet [concat [dict get $state unmet] [headroom_problems [dict get $state results] \
        [dict get $spec headroom_typical] [dict get $spec headroom_corner]]]
    dict for {corner result} [dict get $state results] {
        set loop [dict get $result loop]
        if {[dict get $loop ugf_hz] eq "" || [dict get $loop ugf_hz] < [dict get $spec unity_gain_frequency_min]} {
            lappend unmet "unity-gain frequency at $corner: [figure [dict get $loop ugf_hz] 1e-6 %.2f] MHz, under [format %.1f [expr {[dict get $spec unity_gain_frequency_min] * 1e-6}]] MHz"
        }
        if {[dict get $loop pm_deg] ne "" && [dict get $loop pm_deg] < [dict get $spec phase_margin_target]
            && [dict get $loop pm_deg] >= [dict get $spec phase_margin_min]} {
            dict lappend state notes "the predicted phase margin at $corner, [format %.1f [dict get $loop pm_deg]] deg, is under the target of [format %g [dict get $spec phase_margin_target]] deg"
        }
        if {[dict get $loop pm_deg] ne "" && [dict get $loop pm_deg] < [dict get $spec phase_margin_min]} {
            lappend unmet "phase margin at $corner: [format %.1f [dict get $loop pm_deg]] deg, under [dict get $spec phase_margin_min] deg"
        }
        if {[dict get $loop gain_db] < [dict get $spec dc_gain_min]} {
            lappend unmet "DC gain at $corner: [format %.1f [dict get $loop gain_db]] dB, under [dict get $spec dc_gain_min] dB"
        }
        if {[dict get $result supply_current] > [dict get $spec supply_current_max]} {
            lappend unmet "supply current at $corner: [format %.0f [expr {[dict get $result supply_current] * 1e6}]] uA, over [format %.0f [expr {[dict get $spec supply_current_max] * 1e6}]] uA"
        }
    }
    set slew [dict get $state slew]
    if {[dict get $slew need] > [dict get $slew budget] + 1e-12} {
        lappend unmet "slew: M9 would need [format %.0f [expr {[dict get $slew need] * 1e6}]] uA for a linear step, and the current budget leaves [format %.0f [expr {[dict get $slew budget] * 1e6}]] uA; M9 must become the class-AB sink of DR21, which is not built"
    }

    # the linear step of every evaluated corner, after any raise of M9, in
    # the whole units that slew_raise gives M9
    set unit [dict get $state branches is]
    dict for {corner result} [dict get $state results] {
        set scale [dict get $result context scale]
        set need [expr {[round_up [expr {[dict get $result slew_need] / $scale}] $unit] * $scale}]
        if {$need > [dict get $result i9] * (1.0 + 1e-6) && [dict get $slew sized_by] ne "specification"} {
            lappend unmet "slew at $corner: the linear step needs [format %.0f [expr {[dict get $result slew_need] * 1e6}]] uA and M9 carries [format %.0f [expr {[dict get $result i9] * 1e6}]] uA; M9 must become the class-AB sink of DR21, which is not built"
        }
    }
    if {[dict get $state offset total] > [dict get $spec offset_max]} {
        lappend unmet "offset budget: [format %.3f [expr {[dict get $state offset total] * 1e3}]] mV, over [dict get $spec offset_max] V"
    }
    if {[dict get $state area total] > [dict get $spec area_max]} {
        lappend unmet "area estimate: [format %.0f [dict get $state area total]] um2, over [dict get $spec area_max] um2"
    }
    dict set state unmet $unmet
    return $state
}

# Every device under its margin over the knee: the typical one at tt, the
# corner one elsewhere. Diodes are saturated by construction.
proc crubs::size::headroom_problems {results typical corner_margin} {
    set problems {}
    dict for {corner result} $results {
        set required [expr {$corner eq "tt" ? $typical : $corner_margin}]
        dict for {index entry} [dict get $result points] {
            set common_mode [dict get $entry point common_mode]
            dict for {name figure} [dict get $entry figures] {
                if {$name in $crubs::opamp::diodes} continue
                if {[dict get $figure margin] < $required} {
                    lappend problems "headroom: $name at $corner, input common mode [format %.2f $common_mode] V: [format %.0f [expr {[dict get $figure margin] * 1e3}]] mV over its knee, under [format %.0f [expr {$required * 1e3}]] mV"
                }
            }
        }
    }
    return $problems
}

# A figure scaled and formatted, or "none" where there is no number
proc crubs::size::figure {value scale format} {
    if {$value eq ""} { return none }
    return [format $format [expr {$value * $scale}]]
}

# The second simulation: the device-level small-signal netlist from the same
# tables, solved by ngspice at every corner, clean and with each fault
proc crubs::size::simulate {state} {
    set spec [dict get $state spec]
    set out [dict get $state out]
    file mkdir $out
    # the topology table's devices with the rails and bias lines at AC
    # ground, each capacitor of the topology, the load and the wiring
    set elements {}
    set included {}
    foreach {name drain gate source bulk} [crubs::opamp::signal_devices] {
        set element [dict create kind mos name $name drain $drain gate $gate source $source bulk $bulk]
        if {$name eq "MGB2"} { dict set element tied_gate s1 }
        if {$name eq "MLS2"} { dict set element lifted 1 }
        lappend elements $element
        lappend included $name
    }
    set wiring [dict get $state kit wiring]
    set kinds [dict create]
    foreach {name plus minus kind} [crubs::opamp::signal_capacitors] {
        set scale [expr {$kind eq "cc" ? "cc_scale" : "cgb_scale"}]
        lappend elements [dict create kind cap name $name plus $plus minus $minus scale $scale]
        dict set kinds $name $kind
    }
    lappend elements [dict create kind cap name CL plus out minus 0 scale ""]
    dict for {node capacitance} $wiring {
        lappend elements [dict create kind cap name CW_$node plus $node minus 0 scale ""]
    }
    set values [dict create]
    dict for {corner result} [dict get $state results] {
        set at [capacitors_at $state $corner]
        dict for {name kind} $kinds { dict set values $corner $name [dict create value [dict get $at $kind]] }
        dict set values $corner CL [dict create value [dict get $spec load_capacitance]]
        dict for {node capacitance} $wiring { dict set values $corner CW_$node [dict create value $capacitance] }
        foreach name $included {
            dict set values $corner $name [dict filter [dict get $result figures $name] key gm gmb gds cgg cgd cdd cm]
        }
    }
    set model [file join $out small_signal.sp]
    crubs::small_signal::write $model [list \
        "small-signal model of boosted_opamp on [dict get $state kit name], one .lib section per corner" \
        "every transistor at its operating point at input common mode VDD/2, supplies and bias lines at AC ground" \
        "CW_<node> is the kit's wiring allowance on each wired node" \
        "written by: [dict get $state command]"] $elements $values

    set step [dict get $spec step]
    set band [dict get $spec settling_band]
    set simulated [dict create]
    foreach corner [corners $state] {
        set runs [file join $out runs $corner]
        set entry [dict create]
        dict set entry ac [crubs::small_signal::ac $model $corner [file join $runs ac] {}]
        dict set entry ac_cc_halved [crubs::small_signal::ac $model $corner [file join $runs ac_cc_halved] {cc_scale 0.5}]
        dict set entry ac_tied [crubs::small_signal::ac $model $corner [file join $runs ac_tied] {tied 1}]
        dict set entry poles_open [crubs::poles::poles $model $corner {} 0]
        dict set entry poles_follower [crubs::poles::poles $model $corner {} 1]
        dict set entry poles_no_cgb [crubs::poles::poles $model $corner {cgb_scale 0} 1]
        dict set entry step [crubs::small_signal::step $model $corner [file join $runs step] {} $step $band]
        dict set entry step_no_cgb [crubs::small_signal::step $model $corner [file join $runs step_no_cgb] {cgb_scale 0} $step $band]
        dict set simulated $corner $entry
    }
    dict set state simulated $simulated

    # the simulated figures against the specification
    set unmet [dict get $state unmet]
    dict for {corner entry} $simulated {
        set right [right_half_plane [dict get $entry poles_follower]]
        if {[llength $right] > 0} {
            lappend unmet "stability at $corner: the follower's small-signal model has [llength $right] right-half-plane poles"
        }
        set settle [dict get $entry step settle_s]
        if {$settle eq "" || $settle > [dict get $spec settling_max]} {
            lappend unmet "linear settling at $corner: [figure $settle 1e9 %.1f] ns, over [format %.0f [expr {[dict get $spec settling_max] * 1e9}]] ns"
        }
    }
    dict set state unmet $unmet
    return $state
}

# Poles with a positive real part
proc crubs::size::right_half_plane {poles} {
    set right {}
    foreach pole $poles {
        if {[lindex $pole 0] > 0} { lappend right $pole }
    }
    return $right
}

# The pole pair nearest a frequency: {freq_hz q}
proc crubs::size::nearest_pair {poles freq} {
    variable pi
    set best ""
    foreach pole $poles {
        lassign $pole real imaginary
        if {$imaginary <= 0} continue
        set magnitude [expr {hypot($real, $imaginary) / (2 * $pi)}]
        set distance [expr {abs(log($magnitude / $freq))}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $magnitude [expr {hypot($real, $imaginary) / (-2 * $real)}] $distance]
        }
    }
    if {$best eq ""} { return {} }
    return [lrange $best 0 1]
}

# Outputs

proc crubs::size::first_line {state} {
    return "generated by [dict get $state command] (sizer/size.tcl); rerun it, never edit"
}

proc crubs::size::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc crubs::size::write_outputs {state} {
    set out [dict get $state out]
    set name [dict get $state kit name]
    write_file [file join $out boosted_opamp.sizes] [sizes_text $state]
    write_file [file join $out sizing_$name.md] [report_text $state]
    write_file [file join $out figures.txt] [figures_text $state]
    write_file [file join $out boosted_opamp.window] [window_text $state]
}

# The stopped count that came furthest through the steps, the first of those
# that stopped in the same step
proc crubs::size::furthest_trial {tried} {
    variable steps
    set furthest ""
    foreach trial $tried {
        set reached [lsearch -exact $steps [dict get $trial failure_step]]
        if {$reached < 0} { error "count [dict get $trial units] stopped in no known step: '[dict get $trial failure_step]'" }
        if {$furthest eq "" || $reached > [lindex $furthest 0]} { set furthest [list $reached $trial] }
    }
    return [lindex $furthest 1]
}

# Where no count can be sized to the end, the report so far: what was asked,
# each count with the step it stopped in, and the count that came furthest,
# whose figure is the best reached. The outputs of an earlier sizing in the
# same folder no longer hold and are removed. Returns the report's path.
proc crubs::size::write_stopped {tried candidates out command} {
    variable steps
    set first [lindex $tried 0]
    set name [dict get $first kit name]
    foreach stale {boosted_opamp.sizes boosted_opamp.window figures.txt small_signal.sp} {
        file delete [file join $out $stale]
    }
    set best [furthest_trial $tried]

    set text "# Sizing of boosted_opamp on $name, stopped\n\n"
    append text "This report was written by `$command`, which stopped before any count of capacitor units per Cc was sized to the end, so it gives no sizes, no window and no small-signal netlist. "
    append text "Each count runs the steps [join [lmap step $steps {string cat "*" $step "*"}] {, }] in that order. "
    append text "The count that came furthest is [dict get $best units] units, which stopped in the [dict get $best failure_step] step: [regsub {^in the [^:]*: } [dict get $best failure] {}]. That is the best figure reached.\n\n"
    append text "| Units per Cc | Cc (pF) | Stopped in | Reason |\n|---|---|---|---|\n"
    foreach trial $tried candidate $candidates {
        append text [format "| %d | %.3f | %s | %s |\n" [dict get $trial units] [expr {[dict get $trial cc] * 1e12}] \
            [dict get $trial failure_step] [regsub {^in the [^:]*: } [dict get $candidate reason] {}]]
    }
    append text "\nThe roles as sized, from the kit file and the specification:\n\n| Role | Device | gm/ID (S/A) | Length (um) |\n|---|---|---|---|\n"
    dict for {role values} [dict get $first roles] {
        append text "| $role | [dict get $values device] | [dict get $values gmid] | [dict get $values length] |\n"
    }
    set path [file join $out sizing_$name.md]
    write_file $path $text
    return $path
}

# The start-up window: each protected node and protected VDS at VDD/2, give
# or take the specification's startup_window, at every corner
proc crubs::size::window_text {state} {
    set width [dict get $state spec startup_window]
    set lines [list "# [first_line $state]" \
        "# window CORNER QUANTITY LOW HIGH, in V: v_NODE is the node to vss, vds_mN the protected VDS (VSD of M5 and M6)"]
    dict for {corner result} [dict get $state results] {
        foreach {quantity value} [window_centres $result] {
            lappend lines [format "window %s %s %.4f %.4f" $corner $quantity \
                [expr {$value - $width}] [expr {$value + $width}]]
        }
    }
    return "[join $lines \n]\n"
}

proc crubs::size::window_centres {result} {
    set point [dict get $result points 0 point]
    set centres {}
    foreach node {tail n1a n1 n2 n3a n3 g3 g4 g7 g8} {
        lappend centres v_$node [dict get $point nodes $node]
    }
    foreach {quantity device} {vds_m1 M1 vds_m2 M2 vds_m5 M5 vds_m6 M6} {
        lappend centres $quantity [dict get $point vds $device]
    }
    return $centres
}

proc crubs::size::sizes_text {state} {
    set kit [dict get $state kit]
    set lines [list "# [first_line $state]" "kit [dict get $kit name]" \
        "reference_current [format %.6g [expr {[dict get $state branches iref] * 1e6}]] uA" \
        "# device NAME role ROLE model MODEL finger_width UM fingers N length UM current_ua UA"]
    set currents [crubs::opamp::device_currents [dict get $state branches]]
    dict for {name device} [dict get $state geometry] {
        lappend lines [format "device %-4s role %-12s model %s finger_width %g fingers %d length %g current_ua %.6g" \
            $name [dict get $device role] [model $state [dict get $device polarity]] \
            [dict get $device finger_width] [dict get $device fingers] [dict get $device length] \
            [expr {[dict get $currents $name] * 1e6}]]
    }
    foreach {name device} [crubs::opamp::startup_rows [dict get $state kit]] {
        lappend lines [format "device %-4s role %-12s model %s finger_width %g fingers %d length %g current_ua 0" \
            $name [dict get $device role] [model $state [dict get $device polarity]] \
            [dict get $device finger_width] [dict get $device fingers] [dict get $device length]]
    }
    set capacitor [dict get $kit capacitor]
    lappend lines "# capacitor NAME role ROLE model MODEL units N side UM value_pf PF, the value at nominal density"
    set roles [dict map {name row} [dict get [crubs::topology::table] capacitors] { dict get $row role }]
    foreach {name plus minus kind} [crubs::opamp::signal_capacitors] {
        if {$kind eq "cc"} {
            set units [dict get $state units]
            set side [dict get $capacitor unit_side]
            set value [dict get $state cc]
        } else {
            set units 1
            set side [format %.2f [cgb_side $state [dict get $state $kind]]]
            set value [dict get $state $kind]
        }
        lappend lines [format "capacitor %-4s role %-20s model %s units %d side %g value_pf %.4f" \
            $name [dict get $roles $name] [dict get $capacitor model] $units $side [expr {$value * 1e12}]]
    }
    return "[join $lines \n]\n"
}

# name = value lines of the main figures per corner, for the tests
proc crubs::size::figures_text {state} {
    set lines [list "# [first_line $state]"]
    dict for {corner result} [dict get $state results] {
        set simulated [dict get $state simulated $corner]
        foreach {key value} [list \
            ugf_hz [dict get $result loop ugf_hz] pm_deg [dict get $result loop pm_deg] \
            gain_db [dict get $result loop gain_db] \
            pair_hz [dict get $result model_pair freq] pair_q [dict get $result model_pair q] \
            closed_pair_hz [dict get $result pair freq] closed_pair_q [dict get $result pair q] \
            pm_cc_halved_deg [dict get $result loop_cc_halved pm_deg] \
            gain_tied_db [dict get $result loop_tied gain_db] \
            simulated_ugf_hz [dict get $simulated ac ugf_hz] simulated_pm_deg [dict get $simulated ac pm_deg] \
            simulated_gain_db [dict get $simulated ac gain_db] \
            simulated_settle_s [dict get $simulated step settle_s] \
            simulated_pm_cc_halved_deg [dict get $simulated ac_cc_halved pm_deg] \
            simulated_gain_tied_db [dict get $simulated ac_tied gain_db] \
            simulated_pm_tied_deg [dict get $simulated ac_tied pm_deg] \
            simulated_settle_no_cgb_s [dict get $simulated step_no_cgb settle_s] \
            slew_need_a [dict get $result slew_need] i9_a [dict get $result i9] \
            supply_current_a [dict get $result supply_current]] {
            lappend lines "$corner.$key = [expr {$value eq "" ? "none" : [format %.6g $value]}]"
        }
        dict for {index entry} [dict get $result points] {
            dict for {name figure} [dict get $entry figures] {
                foreach quantity {vds vsb vgs knee margin} {
                    lappend lines "$corner.cm$index.$name.$quantity = [format %.6g [dict get $figure $quantity]]"
                }
            }
        }
    }
    return "[join $lines \n]\n"
}

# The least margin of the four booster loops of a corner's result, with
# Cgb (boosters) or without it (boosters_bare); "" where no loop crosses over
proc crubs::size::least_booster_margin {result key} {
    set least ""
    foreach cascode {M3 M4 M7 M8} {
        set margin [dict get $result $key $cascode pm_deg]
        if {$margin ne "" && ($least eq "" || $margin < $least)} { set least $margin }
    }
    return $least
}

proc crubs::size::summary {state} {
    set results [dict get $state results]
    set simulated [dict get $state simulated]
    set lines [list "size: [dict get $state kit name], [dict size $results] corners, outputs in [dict get $state out]"]
    lappend lines "counts of units per Cc tried:"
    foreach candidate [dict get $state counts] {
        lappend lines [format "  %2d units, %.3f pF: worst PM %s, %s" [dict get $candidate units] \
            [expr {[dict get $candidate cc] * 1e12}] [figure [dict get $candidate pm] 1 %.1f] \
            [expr {[dict get $candidate units] == [dict get $state units] ? "taken"
                : ([dict get $candidate accepted] ? "accepted, passed over" : "passed over: [dict get $candidate reason]")}]]
    }
    lappend lines [format "Cc %.3f pF each, Cgb %.2f pF (NMOS boosters) and %.2f pF (PMOS boosters), M9 %.0f uA and M10 L = %g um at tt" \
        [expr {[dict get $state cc] * 1e12}] [expr {[dict get $state cgb_n] * 1e12}] \
        [expr {[dict get $state cgb_p] * 1e12}] [expr {[dict get $state branches i9] * 1e6}] \
        [dict get $state geometry M10 length]]
    lappend lines "" [format "%-13s %8s %7s %7s %7s %11s %12s %9s %9s" corner ugf_MHz pm_deg pm_sim gain_dB booster_deg knee_mV slew_uA M9_uA]
    foreach corner [dict keys $results] {
        set result [dict get $results $corner]
        set least [least_booster_margin $result boosters]
        set knee ""
        dict for {index entry} [dict get $result points] {
            dict for {name figure} [dict get $entry figures] {
                if {$name in $crubs::opamp::diodes} continue
                if {$knee eq "" || [dict get $figure margin] < [lindex $knee 1]} {
                    set knee [list $name [dict get $figure margin]]
                }
            }
        }
        lappend lines [format "%-13s %8s %7s %7s %7s %11s %12s %9s %9s" $corner \
            [figure [dict get $result loop ugf_hz] 1e-6 %.2f] [figure [dict get $result loop pm_deg] 1 %.1f] \
            [figure [dict get $simulated $corner ac pm_deg] 1 %.1f] [figure [dict get $result loop gain_db] 1 %.1f] \
            [figure $least 1 %.1f] "[format %.0f [expr {[lindex $knee 1] * 1e3}]] [lindex $knee 0]" \
            [figure [dict get $result slew_need] 1e6 %.0f] [figure [dict get $result i9] 1e6 %.0f]]
    }
    lappend lines "" "faults, simulated on the small-signal netlist:" \
        [format "%-13s %13s %13s %13s %14s" corner cc_half_pm tied_gain_dB tied_pm_deg no_cgb_settle]
    foreach corner [dict keys $results] {
        set entry [dict get $simulated $corner]
        lappend lines [format "%-13s %13s %13s %13s %14s" $corner \
            [figure [dict get $entry ac_cc_halved pm_deg] 1 %.1f] [figure [dict get $entry ac_tied gain_db] 1 %.1f] \
            [figure [dict get $entry ac_tied pm_deg] 1 %.1f] [figure [dict get $entry step_no_cgb settle_s] 1e9 %.1f]]
    }
    foreach note [dict get $state notes] { lappend lines "note: $note" }
    foreach problem [dict get $state unmet] { lappend lines "unmet: $problem" }
    lappend lines "report: [file join [dict get $state out] sizing_[dict get $state kit name].md]"
    return [join $lines \n]
}

# The sizing report, in Markdown
proc crubs::size::report_text {state} {
    variable pi
    set spec [dict get $state spec]
    set kit [dict get $state kit]
    set name [dict get $kit name]
    set results [dict get $state results]
    set simulated [dict get $state simulated]
    set corners [corners $state]
    set cc [dict get $state cc]
    set text "<!-- [first_line $state] -->\n"
    append text "# Sizing of boosted_opamp on $name\n\n"
    append text "This report was written by `[dict get $state command]` from the gm/ID tables of the kit at its [llength $corners] corners. "
    append text "Each figure is the tool's prediction unless it is marked as simulated. "
    append text "The tool predicts with the node equations of the whole signal path, every device at its operating point from the tables, with only the tail held where the pair splits the signal current in half. "
    append text "The simulated figures come from ngspice on the device-level small-signal netlist that the same run wrote from the same tables (small_signal.sp), tail node included, which is the second simulation of every prediction here. "
    append text "Poles are the eigenvalues of that netlist's own matrices, because ngspice's pz does not converge on it (it hands back its search seeds as roots). "
    append text "Every wired node carries the kit's wiring allowance ([join [lmap {node value} [dict get $kit wiring] { string cat "$node [format %.0f [expr {$value * 1e15}]] fF" }] {, }]), which the extracted netlist must stay within. Every corner takes the reference current of the locked limits (slow corners -[format %.0f [expr {[dict get $spec reference_tolerance] * 100}]] %, fast corners +[format %.0f [expr {[dict get $spec reference_tolerance] * 100}]] %), and the MIM capacitors the density of the corner's capacitance model (the slow corners high, the fast ones low), each drawn for its nominal value. Each device's transcapacitance, the charge its drain takes from its gate beyond their shared capacitance, is in both the model and the netlist, because it lags the drain current of the long input pair and mirror by about 0.9 ns.\n\n"

    # outcome
    append text "## Outcome\n\n"
    set unmet [dict get $state unmet]
    if {[llength $unmet] == 0} {
        append text "Every row of the specification is met by the prediction at every corner.\n\n"
    } else {
        append text "The prediction misses these rows:\n\n"
        foreach problem $unmet { append text "- $problem\n" }
        append text "\n"
    }
    foreach note [dict get $state notes] { append text "Note: $note.\n\n" }

    # per corner
    append text "## Open loop per corner\n\n"
    append text "The open-loop figures are those of v(out)/(v(inp) - v(inn)) with the drive on inn, as the ac bench takes them. "
    append text "The gain is the low-frequency plateau. The second pole is a pair because the cascodes' gm is finite (DR15): the DR15 form is the closed quadratic with the cascodes' gm from the tables, the pair is the tool's model's pole pair nearest to it, and the simulated pair the netlist's.\n\n"
    append text "| Corner | VDD (V) | T (C) | Cc (pF) | Gain (dB) | Gain sim. (dB) | UGF (MHz) | UGF sim. (MHz) | PM (deg) | PM sim. (deg) | Pair, DR15 form (MHz, Q) | Pair (MHz, Q) | Pair sim. (MHz, Q) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set result [dict get $results $corner]
        set context [dict get $result context]
        set entry [dict get $simulated $corner]
        set pair [dict get $result pair]
        set pair_simulated [nearest_pair [dict get $entry poles_open] [dict get $pair freq]]
        set model_pair [dict get $result model_pair]
        append text "| $corner | [dict get $context vdd] | [dict get $context temperature] | [format %.3f [expr {[dict get $result capacitors cc] * 1e12}]] | [figure [dict get $result loop gain_db] 1 %.1f] | [figure [dict get $entry ac gain_db] 1 %.1f] | [figure [dict get $result loop ugf_hz] 1e-6 %.2f] | [figure [dict get $entry ac ugf_hz] 1e-6 %.2f] | [figure [dict get $result loop pm_deg] 1 %.1f] | [figure [dict get $entry ac pm_deg] 1 %.1f] | [figure [dict get $pair freq] 1e-6 %.1f], [figure [dict get $pair q] 1 %.2f] | [figure [dict get $model_pair freq] 1e-6 %.1f], [figure [dict get $model_pair q] 1 %.2f] | [figure [lindex $pair_simulated 0] 1e-6 %.1f], [figure [lindex $pair_simulated 1] 1 %.2f] |\n"
    }
    append text "\n"

    # compensation
    set tt [dict get $results tt]
    set model [dict get $tt model]
    append text [counts_text $state]
    append text "## Compensation at tt\n\n"
    append text "Each Cc is [dict get $state units] units of [dict get $kit capacitor model], [format %.3f [expr {$cc * 1e12}]] pF. "
    append text "The Miller design of equation 17 would need [figure [dict get $tt cc_miller] 1e12 %.2f] pF per capacitor for the same gm1, gm10 and load, [format %.1f [expr {[dict get $tt cc_miller] / $cc}]] times the chosen Cc. "
    append text "The pair's gm1 is [format %.1f [expr {[dict get $model gm1] * 1e6}]] uS, so equation 14 with its 2 pi gives fGBW = [figure [dict get $tt gbw_hz] 1e-6 %.2f] MHz. "
    append text "M10's gm is [format %.1f [expr {[dict get $model gm10] * 1e6}]] uS, C2 is [format %.3f [expr {[dict get $model c2] * 1e12}]] pF and the cascodes' gm (harmonic mean of M4 and M8 with their body effect) is [format %.1f [expr {[dict get $model gmc] * 1e6}]] uS.\n\n"
    append text "| Figure | Value | Use |\n|---|---|---|\n"
    append text "| Second pole, equation 12 as printed | [figure [dict get $tt p2_printed_hz] 1e-6 %.1f] MHz | reported only |\n"
    append text "| Second pole, two-pole model with both Cc currents (DR2) | [figure [dict get $tt p2_corrected_hz] 1e-6 %.1f] MHz | limit of ideal cascodes |\n"
    append text "| Cascode pair, DR15 form | [figure [dict get $tt pair freq] 1e-6 %.1f] MHz, Q [format %.2f [dict get $tt pair q]] | reported beside the model's pair, [figure [dict get $tt model_pair freq] 1e-6 %.1f] MHz with Q [format %.2f [dict get $tt model_pair q]], which also holds the cascodes' source capacitance and the boosters |\n"
    append text "| Mirror pole, gm5 over the capacitance at M5's and M6's gates (DR11) | [figure [dict get $tt mirror_pole_hz] 1e-6 %.1f] MHz | reported; the model holds the mirror's nodes |\n"
    append text "| Cc of equation 16 | [figure [dict get $tt cc_equation_16] 1e12 %.3f] pF | reported only (it assumes CL much larger than 2 Cc, DR1) |\n"
    append text "| Miller Cc of equation 17 | [figure [dict get $tt cc_miller] 1e12 %.2f] pF | comparison |\n"
    append text "| Zx of equation 2 at node 1 | [figure [dict get $tt impedance_x] 1 %.1f] ohm | reported only |\n\n"

    # booster loops
    append text "## Booster loops\n\n"
    append text "Cgb is [format %.2f [expr {[dict get $state cgb_n] * 1e12}]] pF on each NMOS booster output and [format %.2f [expr {[dict get $state cgb_p] * 1e12}]] pF on each PMOS booster output. The tool takes the least that gives every booster loop [dict get $spec booster_loop_margin] deg at every corner, and raises both together, in quarter steps of that value, until the op-amp's own predicted margin reaches [format %g [dict get $spec phase_margin_target]] deg at every corner, because more Cgb moves the boosters' pole-zero doublets under the unity-gain frequency. "
    append text "Each loop is modelled through its shifter diode, the booster's output with Cgb and the cascode's source node with its Cc, and crosses over where the product of the three falls to unity.\n\n"
    append text "| Corner | M3 loop (MHz, deg) | M4 loop (MHz, deg) | M7 loop (MHz, deg) | M8 loop (MHz, deg) | Op-amp UGF (MHz) |\n|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set result [dict get $results $corner]
        set row "| $corner "
        foreach cascode {M3 M4 M7 M8} {
            set loop [dict get $result boosters $cascode]
            append row "| [figure [dict get $loop crossover_hz] 1e-6 %.1f], [figure [dict get $loop pm_deg] 1 %.1f] "
        }
        append text "$row| [figure [dict get $result loop ugf_hz] 1e-6 %.2f] |\n"
    }
    append text "\n"
    append text "The shifter diode's 1/gm with the booster's gate and its own gate capacitance sets a pole in each loop, and the diode's gate-source capacitance a zero above it:\n\n"
    append text "| Corner | NMOS shifter pole, zero (MHz) | PMOS shifter pole, zero (MHz) |\n|---|---|---|\n"
    set short {}
    foreach corner $corners {
        set result [dict get $results $corner]
        set row "| $corner "
        foreach cascode {M4 M8} {
            set loop [dict get $result boosters $cascode]
            append row "| [figure [dict get $loop shifter_pole_hz] 1e-6 %.1f], [figure [dict get $loop shifter_zero_hz] 1e-6 %.1f] "
        }
        append text "$row|\n"
        foreach cascode {M3 M4 M7 M8} {
            set margin [dict get $result boosters $cascode pm_deg]
            if {$margin ne "" && $margin < [dict get $spec booster_loop_margin]} { lappend short "$cascode at $corner" }
        }
    }
    if {[llength $short] == 0} {
        append text "\nEvery loop keeps its margin with that pole in it, so no bypass capacitor across the diodes is needed.\n\n"
    } else {
        append text "\nThe loops of [join $short {, }] fall short of their margin with that pole in it, so a bypass capacitor across their diodes would be needed; none is built.\n\n"
    }

    # slew
    append text "## Slew of the falling edge\n\n"
    append text "On the falling edge M9 alone sinks CL and both Cc. A linear [format %.0f [expr {[dict get $spec step] * 1e3}]] mV follower step needs (CL + 2 Cc) x step x 2 pi x fu (DR21), with CL the whole output node (load, junctions and wiring allowance). "
    append text "The PMOS bias branch (MRP and MPR) carries a single unit of the shifter current, so that the rest of the current budget goes to M9. "
    set slew [dict get $state slew]
    switch -- [dict get $slew sized_by] {
        slew { append text "M9 is sized to that current at the worst corner, [format %.0f [expr {[dict get $slew need] * 1e6}]] uA at the nominal reference, which the current budget allows up to [format %.0f [expr {[dict get $slew budget] * 1e6}]] uA ([format %.0f [expr {[dict get $spec current_margin] * 100}]] % margin to the supply-current row at the highest reference).\n\n" }
        margin { append text "M9's current is set by the phase margin and is above what the linear step needs at every corner ([format %.0f [expr {[dict get $slew need] * 1e6}]] uA at the nominal reference).\n\n" }
        default { append text "M9's current is fixed by the specification.\n\n" }
    }
    append text "| Corner | fu (MHz) | Needed (uA) | M9 (uA) | Supply current (uA) |\n|---|---|---|---|---|\n"
    foreach corner $corners {
        set result [dict get $results $corner]
        append text "| $corner | [figure [dict get $result loop ugf_hz] 1e-6 %.2f] | [figure [dict get $result slew_need] 1e6 %.0f] | [figure [dict get $result i9] 1e6 %.0f] | [figure [dict get $result supply_current] 1e6 %.0f] |\n"
    }
    append text "\n"

    # headroom
    append text "## Headroom\n\n"
    append text "A device's margin is its VDS minus its knee, the VDS at which gm has fallen 10 % below its value at 1 V at the same VGS, from the tables of the corner (DR18). "
    append text "The table gives the lesser margin of the two ends of the input common-mode range (VDD/2 and VDD/2 + [format %.0f [expr {[dict get $spec common_mode_span] * 1e3}]] mV) in mV, with VDS - VDSAT in parentheses. "
    append text "The specification asks [format %.0f [expr {[dict get $spec headroom_typical] * 1e3}]] mV at tt and [format %.0f [expr {[dict get $spec headroom_corner] * 1e3}]] mV at every other corner. Diodes are saturated by construction and are left out. "
    append text "Node 2 sits at VDD - VSG10 at M9's current (DR23).\n\n"
    append text "| Device | [join $corners { | }] | Worst |\n|---[string repeat {|---} [llength $corners]]|---|\n"
    foreach name [crubs::opamp::names] {
        if {$name in $crubs::opamp::diodes} continue
        set row "| $name "
        foreach corner $corners {
            set least ""
            dict for {index entry} [dict get $results $corner points] {
                set figure [dict get $entry figures $name]
                if {$least eq "" || [dict get $figure margin] < [dict get $least margin]} { set least $figure }
            }
            append row "| [format %.0f [expr {[dict get $least margin] * 1e3}]] ([format %.0f [expr {[dict get $least margin_vdsat] * 1e3}]]) "
        }
        append text "$row| [lindex [headroom_worst $results $name] 0] |\n"
    }
    append text "\n"
    append text "The protected drain-source voltages that the level shifters set, in mV at VDD/2:\n\n"
    append text "| Corner | VDS of M1 and M2 | VSD of M5 and M6 | Tail (V) | Node 2 (V) |\n|---|---|---|---|---|\n"
    foreach corner $corners {
        set point [dict get $results $corner points 0 point]
        append text "| $corner | [format %.0f [expr {[dict get $point protected_n] * 1e3}]] | [format %.0f [expr {[dict get $point protected_p] * 1e3}]] | [format %.3f [dict get $point nodes tail]] | [format %.3f [dict get $point nodes n2]] |\n"
    }
    append text "\n"
    append text "The drain-source voltages that the op bench prints, in mV at VDD/2 (source to drain for M5, M6 and M8):\n\n"
    append text "| Corner | M1 | M2 | M4 | M5 | M6 | M8 |\n|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set point [dict get $results $corner points 0 point]
        set row "| $corner "
        foreach device {M1 M2 M4 M5 M6 M8} {
            append row "| [format %.0f [expr {[dict get $point vds $device] * 1e3}]] "
        }
        append text "$row|\n"
    }
    append text "\n"

    # start-up window
    set width [dict get $state spec startup_window]
    append text "## Start-up window\n\n"
    append text "The startup bench holds the op-amp's state 5 us after each VDD ramp to this window (DR7, DR23): every protected node and every protected drain-source voltage within [format %.0f [expr {$width * 1e3}]] mV of its value at VDD/2 below, in V. The same figures are in boosted_opamp.window, which the bench's post script reads.\n\n"
    append text "| Corner | Tail | n1a | n1 | n2 | n3a | n3 | g3 | g4 | g7 | g8 | VDS M1 | VDS M2 | VSD M5 | VSD M6 |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set row "| $corner "
        foreach {quantity value} [window_centres [dict get $results $corner]] {
            append row "| [format %.3f $value] "
        }
        append text "$row|\n"
    }
    append text "\n"

    # faults
    append text "## Fault predictions\n\n"
    append text "The three planted faults, predicted at every corner before any schematic exists. The design is not made weaker to catch any of them. "
    append text "The booster-tied figures assume that the operating point holds, which the schematic runs must show corner by corner (DR16).\n\n"
    append text "| Corner | PM, Cc halved (deg) | PM sim., Cc halved (deg) | Gain, MGB2 tied (dB) | Gain sim., tied (dB) | PM sim., tied (deg) | Booster loops without Cgb, least PM (deg) | RHP poles without Cgb | Settling without Cgb (ns) |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set result [dict get $results $corner]
        set entry [dict get $simulated $corner]
        set least [least_booster_margin $result boosters_bare]
        append text "| $corner | [figure [dict get $result loop_cc_halved pm_deg] 1 %.1f] | [figure [dict get $entry ac_cc_halved pm_deg] 1 %.1f] | [figure [dict get $result loop_tied gain_db] 1 %.1f] | [figure [dict get $entry ac_tied gain_db] 1 %.1f] | [figure [dict get $entry ac_tied pm_deg] 1 %.1f] | [figure $least 1 %.1f] | [llength [right_half_plane [dict get $entry poles_no_cgb]]] | [figure [dict get $entry step_no_cgb settle_s] 1e9 %.1f] |\n"
    }
    append text "\n"
    append text [fault_verdicts $state]

    # settling
    append text "## Linear settling\n\n"
    append text "The follower's small-signal model, stepped by [format %.0f [expr {[dict get $spec step] * 1e3}]] mV, settles into the [format %g [expr {[dict get $spec settling_band] * 100}]] % band in the time below. It is linear, so it leaves out the slew of the falling edge.\n\n"
    append text "| Corner | Settling (ns) | Overshoot (%) | RHP poles of the follower |\n|---|---|---|---|\n"
    foreach corner $corners {
        set entry [dict get $simulated $corner]
        append text "| $corner | [figure [dict get $entry step settle_s] 1e9 %.1f] | [figure [dict get $entry step overshoot_pct] 1 %.1f] | [llength [right_half_plane [dict get $entry poles_follower]]] |\n"
    }
    append text "\n"

    # offset, current, area
    set offset [dict get $state offset]
    append text "## Offset, current and area\n\n"
    append text "The offset budget takes the pair and the PMOS mirror referred to the input through gm5/gm1 (DR11): [format %.3f [expr {[dict get $offset pair] * 1e3}]] mV from the pair and [format %.3f [expr {[dict get $offset mirror] * 1e3}]] mV from the mirror give [format %.3f [expr {[dict get $offset total] * 1e3}]] mV, against [format %.2f [expr {[dict get $spec offset_max] * 1e3}]] mV. "
    set area [dict get $state area]
    append text "The area estimate is [format %.0f [dict get $area total]] um2 ([format %.0f [dict get $area devices]] um2 of transistors with half again for rings and wiring, [format %.0f [dict get $area capacitors]] um2 of capacitors), against [format %.0f [dict get $spec area_max]] um2. "
    set worst [crubs::opamp::worst [dict map {corner result} $results { expr {-[dict get $result supply_current]} }]]
    append text "The supply current is [format %.0f [expr {[dict get $results $worst supply_current] * 1e6}]] uA at $worst, the highest of the corners.\n\n"

    # devices
    append text "## Devices\n\n"
    append text "| Device | Purpose | Role | Finger width (um) | Fingers | L (um) | Current at tt (uA) | gm/ID at tt (S/A) |\n|---|---|---|---|---|---|---|---|\n"
    set currents [dict get $tt context currents]
    dict for {device values} [dict get $state geometry] {
        append text "| $device | [crubs::opamp::purpose $device] | [dict get $values role] | [dict get $values finger_width] | [dict get $values fingers] | [dict get $values length] | [format %.1f [expr {[dict get $currents $device] * 1e6}]] | [format %.2f [dict get $tt figures $device gm_id]] |\n"
    }
    foreach {device values} [crubs::opamp::startup_rows [dict get $state kit]] {
        append text "| $device | [crubs::opamp::purpose $device] | [dict get $values role] | [dict get $values finger_width] | [dict get $values fingers] | [dict get $values length] | off | - |\n"
    }
    append text "\nMD7 is off at every operating point (its VSG is M7's VSD, in the headroom table), so it is in neither the operating point nor the signal model. It keeps the mirror fed while MGB3's output is railed at power-up.\n"
    return $text
}

# The report's table of the counts of units per Cc that the sizing tried
proc crubs::size::counts_text {state} {
    set spec [dict get $state spec]
    set kit [dict get $state kit]
    set error [dict get $kit phase_margin_error]
    set unit [dict get $state unit_capacitance]
    set text "## Compensation capacitor\n\n"
    if {[dict get $state override]} {
        append text "The specification fixes the count of units per Cc at [dict get $state units] (compensation_units), so no other count was tried. "
    } else {
        append text "The tool sized the op-amp for every even count of [dict get $kit capacitor model] units per Cc from two up, until M9's current budget no longer covered the linear step or nothing was left for M9. "
    }
    append text "Each unit is [format %.3f [expr {$unit * 1e12}]] pF at nominal density ([dict get $kit capacitor unit_side] um square), and CL is [format %g [expr {[dict get $spec load_capacitance] * 1e12}]] pF. "
    append text "A count is judged on its final sizes, after the rounding of every device to its role's finger multiple and the headroom check, with the wiring allowance of the kit on nodes 1, 2 and 3, n4 and out. "
    append text "It is accepted where every row is predicted met and the worst-corner phase margin clears the [format %g [dict get $spec phase_margin_min]] deg row by the kit's measured error of [format %.1f [dict get $error degrees]] deg ([dict get $error run]). "
    append text "Of the accepted counts the tool takes the one nearest the design targets ([format %g [dict get $spec phase_margin_target]] deg at the worst corner and [format %g [expr {[dict get $spec unity_gain_frequency_target] * 1e-6}]] MHz at tt), and the least supply current among counts equally near.\n\n"
    append text "| Units per Cc | Cc (pF) | Worst PM (deg) | Least UGF (MHz) | Highest supply current (uA) | Outcome |\n|---|---|---|---|---|---|\n"
    foreach candidate [dict get $state counts] {
        set units [dict get $candidate units]
        if {$units == [dict get $state units]} {
            set outcome [expr {[dict get $candidate accepted] ? "taken" : "taken as the nearest, not accepted: [dict get $candidate reason]"}]
        } elseif {[dict get $candidate accepted]} {
            set outcome "accepted, passed over as farther from the targets or drawing more current"
        } else {
            set outcome "passed over: [dict get $candidate reason]"
        }
        set pm [expr {[dict get $candidate pm] eq "" ? "none" : "[format %.1f [dict get $candidate pm]] at [dict get $candidate pm_corner]"}]
        set ugf [expr {[dict get $candidate ugf] eq "" ? "none" : "[format %.2f [expr {[dict get $candidate ugf] * 1e-6}]] at [dict get $candidate ugf_corner]"}]
        append text "| $units | [format %.3f [expr {[dict get $candidate cc] * 1e12}]] | $pm | $ugf | [figure [dict get $candidate current] 1e6 %.0f] | $outcome |\n"
    }
    append text "\n"
    return $text
}

# Whether each fault is predicted to fail its row, corner by corner
proc crubs::size::fault_verdicts {state} {
    set spec [dict get $state spec]
    set text ""
    set caught_halved {}
    set missed_halved {}
    set tied_above {}
    set no_cgb_caught {}
    dict for {corner entry} [dict get $state simulated] {
        set margin [dict get $entry ac_cc_halved pm_deg]
        if {$margin eq "" || $margin < [dict get $spec phase_margin_min]} { lappend caught_halved $corner } else { lappend missed_halved $corner }
        set gain [dict get $entry ac_tied gain_db]
        if {$gain ne "" && $gain >= [dict get $spec dc_gain_min]} { lappend tied_above $corner }
        set settle [dict get $entry step_no_cgb settle_s]
        if {$settle eq "" || $settle > [dict get $spec settling_max]} { lappend no_cgb_caught $corner }
    }
    if {[llength $missed_halved] == 0} {
        append text "With Cc halved the simulated phase margin falls under [dict get $spec phase_margin_min] deg at every corner, so the phase-margin row catches that fault. "
    } elseif {[llength $caught_halved] == 0} {
        append text "With Cc halved the simulated phase margin stays above [dict get $spec phase_margin_min] deg at every corner, so the phase-margin row does not catch that fault (DR4). "
    } else {
        append text "With Cc halved the simulated phase margin falls under [dict get $spec phase_margin_min] deg at [join $caught_halved {, }] and stays above it at [join $missed_halved {, }]. "
    }
    if {[llength $tied_above] > 0} {
        append text "With MGB2 tied the simulated gain stays at or above [dict get $spec dc_gain_min] dB at [count_text $tied_above [dict keys [dict get $state simulated]]], so where the operating point holds the gain row does not catch that fault there (DR16). "
        set tied_margin {}
        dict for {corner entry} [dict get $state simulated] {
            set margin [dict get $entry ac_tied pm_deg]
            if {$margin eq "" || $margin < [dict get $spec phase_margin_min]} { lappend tied_margin $corner }
        }
        append text "Its simulated phase margin falls under [dict get $spec phase_margin_min] deg at [count_text $tied_margin [dict keys [dict get $state simulated]]]. "
    } else {
        append text "With MGB2 tied the simulated gain falls under [dict get $spec dc_gain_min] dB at every corner. "
    }
    append text "Without Cgb the linear model does not settle within [format %.0f [expr {[dict get $spec settling_max] * 1e9}]] ns at [count_text $no_cgb_caught [dict keys [dict get $state simulated]]].\n\n"
    return $text
}

proc crubs::size::count_text {corners all} {
    if {[llength $corners] == 0} { return "no corner" }
    if {[llength $corners] == [llength $all]} { return "every corner" }
    return [join $corners {, }]
}

# The corner with the least margin of a device over its knee, over both ends
# of the common-mode range: {corner margin}
proc crubs::size::headroom_worst {results name} {
    set least [dict create]
    dict for {corner result} $results {
        dict for {index entry} [dict get $result points] {
            set margin [dict get $entry figures $name margin]
            if {![dict exists $least $corner] || $margin < [dict get $least $corner]} {
                dict set least $corner $margin
            }
        }
    }
    set corner [crubs::opamp::worst $least]
    return [list $corner [dict get $least $corner]]
}

# The corner with the least predicted phase margin: {corner margin}
proc crubs::size::phase_margin_worst {results} {
    set margins [dict create]
    dict for {corner result} $results {
        set margin [dict get $result loop pm_deg]
        dict set margins $corner [expr {$margin eq "" ? -180.0 : $margin}]
    }
    set corner [crubs::opamp::worst $margins]
    return [list $corner [dict get $margins $corner]]
}
