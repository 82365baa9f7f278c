# The gain-boosted two-stage op-amp: devices, operating point per corner and
# the analytic figures that the size command sizes with

namespace eval crubs::opamp {
    variable pi [expr {acos(-1.0)}]

    # Current of every transistor of the topology table that carries one, as
    # an expression of i1 (one side of the pair), igb_n, igb_p (booster
    # loads), is (shifter current), i9, ibp (PMOS bias branch) and iref
    variable currents {
        M1   {$i1}
        M2   {$i1}
        MB   {2 * $i1 + 2 * $igb_n}
        M3   {$i1 - $is}
        M4   {$i1 - $is}
        M5   {$i1}
        M6   {$i1}
        M7   {$i1 - $is}
        M8   {$i1 - $is}
        MGB1 {$igb_n}
        MGB2 {$igb_n}
        MLS1 {$is}
        MLS2 {$is}
        MLN1 {$igb_n}
        MLN2 {$igb_n}
        MSN1 {$is}
        MSN2 {$is}
        MGB3 {$igb_p}
        MGB4 {$igb_p}
        MLS3 {$is}
        MLS4 {$is}
        MLP3 {$igb_p}
        MLP4 {$igb_p}
        MSP3 {$is}
        MSP4 {$is}
        M10  {$i9}
        M9   {$i9}
        MR   {$iref}
        MRP  {$ibp}
        MPR  {$ibp}
    }

    # nets at AC ground in the signal model
    variable ac_ground {vss vdd ibias vbp}

    # diode-connected devices are saturated by construction
    variable diodes {MLS1 MLS2 MLS3 MLS4 MR MPR}

    # Start-up devices are off at every operating point and so left out of
    # the operating point and the signal model. MD7 is a PMOS diode across M7
    # from n3a to n4. When MGB3 rails its output high at power-up and turns
    # M7 off, the mirror loses its diode node and the op-amp can stay in a
    # limit cycle (the schematic's startup runs at ss_cold_low and
    # fs_cold_low); MD7 keeps M5 and M6 fed until MGB3 recovers. In normal
    # operation its VSG is M7's VSD, under its threshold. Its size is fixed,
    # as finger width, fingers and length, unless the kit file gives its own
    # (startup_size).
    variable startup_sizes {
        MD7 {2 2 1}
    }

    # the booster loops: cascode, booster, shifter diode, load, shifter
    # source, the device below the cascode, and the Cc on the node
    variable loops {
        M3 {booster MGB1 diode MLS1 load MLN1 source MSN1 below M1 node n1a cc 0}
        M4 {booster MGB2 diode MLS2 load MLN2 source MSN2 below M2 node n1 cc 1}
        M7 {booster MGB3 diode MLS3 load MLP3 source MSP3 below M5 node n3a cc 0}
        M8 {booster MGB4 diode MLS4 load MLP4 source MSP4 below M6 node n3 cc 1}
    }
}

proc crubs::opamp::names {} {
    set names {}
    foreach {name -} [device_rows] { lappend names $name }
    return $names
}

# What a device of the topology table is for, for the report
proc crubs::opamp::purpose {name} {
    set table [crubs::topology::table]
    foreach group {transistors capacitors} {
        if {[dict exists $table $group $name]} { return [dict get $table $group $name purpose] }
    }
    error "the topology table has no $name"
}

# Transistors of the topology table, the start-up devices or the others, as
# name -> dict of role polarity drain gate source bulk merged with the
# device's entry in values; a device without one is bad input naming what
# it lacks
proc crubs::opamp::table_rows {startup values lacking} {
    set table [crubs::topology::table]
    set rows {}
    dict for {name row} [dict get $table transistors] {
        if {([dict get $row role] eq "startup_bypass") != $startup} continue
        if {![dict exists $values $name]} {
            crubs::bad_input "[dict get $table file]:[dict get $row line]: $name has no $lacking"
        }
        lappend rows $name [dict merge [dict remove $row purpose line] [dict get $values $name]]
    }
    return $rows
}

# start-up device name -> dict of role polarity drain gate source bulk
# finger_width fingers length
proc crubs::opamp::startup_rows {{kit {}}} {
    variable startup_sizes
    set values [dict map {name size} $startup_sizes {
        lassign $size finger_width fingers length
        dict create finger_width $finger_width fingers $fingers length $length
    }]
    if {$kit ne "" && [dict exists $kit startup_sizes]} {
        dict for {name size} [dict get $kit startup_sizes] {
            if {![dict exists $values $name]} {
                crubs::bad_input "[dict get $kit file]: startup_size $name: not a start-up device ([join [dict keys $values] {, }])"
            }
            dict set values $name $size
        }
    }
    return [table_rows 1 $values "fixed size in the sizer, as a start-up device"]
}

# name -> dict of role polarity drain gate source bulk current, for every
# transistor of the topology table but the start-up devices
proc crubs::opamp::device_rows {} {
    variable currents
    set rows [table_rows 0 [dict map {name current} $currents { dict create current $current }] \
        "current in the sizer's model"]
    set table [crubs::topology::table]
    foreach name [dict keys $currents] {
        if {![dict exists $table transistors $name]} {
            crubs::bad_input "[dict get $table file]: the sizer's model has a current for $name, which the table does not list"
        }
    }
    return $rows
}

# Device currents from the branch currents (dict i1 igb_n igb_p is i9 ibp iref)
proc crubs::opamp::device_currents {branches} {
    set currents {}
    dict with branches {}
    foreach {name row} [device_rows] {
        dict set currents $name [expr [dict get $row current]]
    }
    return $currents
}

# Reference current at a corner: slow corners -tolerance, fast +tolerance,
# as the locked limits give the benches' ibias
proc crubs::opamp::bias_scale {process tolerance} {
    switch -- $process {
        ss { return [expr {1.0 - $tolerance}] }
        ff { return [expr {1.0 + $tolerance}] }
        default { return 1.0 }
    }
}

# The corner with the least value of a dict corner -> value
proc crubs::opamp::worst {values} {
    set worst ""
    dict for {corner value} $values {
        if {$worst eq "" || $value < [dict get $values $worst]} { set worst $corner }
    }
    if {$worst eq ""} { error "worst of no values" }
    return $worst
}

# Supply current of the whole op-amp, reference included
proc crubs::opamp::supply_current {branches} {
    dict with branches {}
    return [expr {2 * $i1 + 2 * $igb_n + 2 * $is + 2 * $igb_p + $i9 + $ibp + $iref}]
}

# The current that a linear follower step of STEP volts needs on the falling
# edge, where M9 alone sinks CL and both Cc
proc crubs::opamp::slew_current {cl cc step freq} {
    variable pi
    expr {($cl + 2.0 * $cc) * $step * 2.0 * $pi * $freq}
}

# Pelgrom offset of the pair and of the mirror referred to the input (V).
# avt is the figure of one device, so a pair's difference takes sqrt(2).
proc crubs::opamp::offset {avt_n avt_p w1 l1 w5 l5 gm1 gm5} {
    set pair [expr {sqrt(2.0) * $avt_n * 1e-3 / sqrt($w1 * $l1)}]
    set mirror [expr {sqrt(2.0) * $avt_p * 1e-3 / sqrt($w5 * $l5) * $gm5 / $gm1}]
    return [dict create pair $pair mirror $mirror total [expr {hypot($pair, $mirror)}]]
}

# Operating point

# One device looked up at its finger current, with its own VDS and VSB
proc crubs::opamp::look {context name vds vsb} {
    set device [dict get $context devices $name]
    set path [dict get $context tables [dict get $device polarity] [dict get $device finger_width]]
    set finger_current [expr {[dict get $context currents $name] / [dict get $device fingers]}]
    set where "$name at [dict get $context corner]"
    if {$vds < 0.025} {
        crubs::unmeetable "$where: VDS = [format %.3f $vds] V, the device has no headroom left"
    }
    set vds [expr {min($vds, 3.6)}]
    if {$vsb < 0} { set vsb 0.0 }
    try {
        set point [crubs::lookup::point $path id $finger_current [dict get $device length] $vds $vsb]
    } trap {CRUBS INPUT} {message} {
        crubs::unmeetable "$where: $message"
    }
    return $point
}

proc crubs::opamp::vgs {context name vds vsb} {
    return [dict get [look $context $name $vds $vsb] vgs]
}

# Node voltages and every device's VDS and VSB at one corner and input common
# mode, iterated because each VGS depends on the VDS that it sets.
# Voltages of PMOS devices are magnitudes.
proc crubs::opamp::operating_point {context common_mode} {
    set vdd [dict get $context vdd]
    set vout $common_mode
    set vds [dict create]
    foreach name [names] { dict set vds $name 0.5 }
    set vtail 0.4
    set protected_n 0.3
    set protected_p 0.3

    set converged 0
    for {set pass 0} {$pass < 30 && !$converged} {incr pass} {
        set before $vds
        # second stage and node 2
        dict set vds M10 [expr {$vdd - $vout}]
        dict set vds M9 $vout
        set vsg10 [vgs $context M10 [dict get $vds M10] 0]
        set v2 [expr {$vdd - $vsg10}]

        # PMOS shifters set VSD5 and VSD6
        set vsg_gb3 [vgs $context MGB3 [dict get $vds MGB3] 0]
        set vsg_ls3 [vgs $context MLS3 [dict get $vds MLS3] 0]
        set protected_p [expr {$vsg_gb3 - $vsg_ls3}]
        dict set vds MLS3 $vsg_ls3
        dict set vds MLS4 $vsg_ls3
        dict set vds M5 $protected_p
        dict set vds M6 $protected_p
        set vsg5 [vgs $context M5 $protected_p 0]
        set n4 [expr {$vdd - $vsg5}]
        set n3 [expr {$vdd - $protected_p}]
        dict set vds M7 [expr {$n3 - $n4}]
        dict set vds M8 [expr {$n3 - $v2}]
        set vsg7 [vgs $context M7 [dict get $vds M7] $protected_p]
        set vsg8 [vgs $context M8 [dict get $vds M8] $protected_p]
        set g7 [expr {$n3 - $vsg7}]
        set g8 [expr {$n3 - $vsg8}]
        dict set vds MGB3 [expr {$vdd - $g7}]
        dict set vds MGB4 [expr {$vdd - $g8}]
        dict set vds MLP3 $g7
        dict set vds MLP4 $g8
        set s3 [expr {$n3 - $vsg_ls3}]
        dict set vds MSP3 $s3
        dict set vds MSP4 $s3

        # tail, and the NMOS shifters that set VDS1 and VDS2
        set vgs1 [vgs $context M1 [dict get $vds M1] $vtail]
        set vtail [expr {$common_mode - $vgs1}]
        dict set vds MB $vtail
        set vgs_gb1 [vgs $context MGB1 [dict get $vds MGB1] $vtail]
        set vgs_ls1 [vgs $context MLS1 [dict get $vds MLS1] [expr {$vtail + $protected_n}]]
        set protected_n [expr {$vgs_gb1 - $vgs_ls1}]
        dict set vds MLS1 $vgs_ls1
        dict set vds MLS2 $vgs_ls1
        dict set vds M1 $protected_n
        dict set vds M2 $protected_n
        set n1 [expr {$vtail + $protected_n}]
        dict set vds M3 [expr {$n4 - $n1}]
        dict set vds M4 [expr {$v2 - $n1}]
        set g3 [expr {$n1 + [vgs $context M3 [dict get $vds M3] $n1]}]
        set g4 [expr {$n1 + [vgs $context M4 [dict get $vds M4] $n1]}]
        dict set vds MGB1 [expr {$g3 - $vtail}]
        dict set vds MGB2 [expr {$g4 - $vtail}]
        dict set vds MLN1 [expr {$vdd - $g3}]
        dict set vds MLN2 [expr {$vdd - $g4}]
        set s1 [expr {$n1 + $vgs_ls1}]
        dict set vds MSN1 [expr {$vdd - $s1}]
        dict set vds MSN2 [expr {$vdd - $s1}]

        # bias diodes and the PMOS bias branch
        set vgs_r [vgs $context MR [dict get $vds MR] 0]
        dict set vds MR $vgs_r
        set vsg_pr [vgs $context MPR [dict get $vds MPR] 0]
        dict set vds MPR $vsg_pr
        dict set vds MRP [expr {$vdd - $vsg_pr}]

        # until no VDS moves by 10 uV
        set converged 1
        dict for {name value} $vds {
            if {abs($value - [dict get $before $name]) > 1e-5} { set converged 0; break }
        }
    }
    if {!$converged} {
        error "operating point at [dict get $context corner], input common mode $common_mode V, does not settle in 30 passes"
    }

    # source-bulk voltages
    set vsb [dict create]
    foreach name [names] { dict set vsb $name 0.0 }
    foreach name {M1 M2 MGB1 MGB2} { dict set vsb $name $vtail }
    foreach name {M3 M4 MLS1 MLS2} { dict set vsb $name $n1 }
    foreach name {M7 M8} { dict set vsb $name $protected_p }

    set nodes [dict create vdd $vdd out $vout tail $vtail n1 $n1 n1a $n1 n2 $v2 \
        n3 $n3 n3a $n3 n4 $n4 g3 $g3 g4 $g4 g7 $g7 g8 $g8 s1 $s1 s2 $s1 s3 $s3 s4 $s3 \
        vbn $vgs_r vbp [expr {$vdd - $vsg_pr}] inp $common_mode inn $common_mode]
    return [dict create nodes $nodes vds $vds vsb $vsb common_mode $common_mode \
        protected_n $protected_n protected_p $protected_p]
}

# Small-signal values, knees and margins of every device at an operating point
proc crubs::opamp::device_figures {context point} {
    set figures [dict create]
    foreach name [names] {
        set vds [dict get $point vds $name]
        set vsb [dict get $point vsb $name]
        set values [look $context $name $vds $vsb]
        set fingers [dict get $context devices $name fingers]
        set device [dict get $context devices $name]
        set path [dict get $context tables [dict get $device polarity] [dict get $device finger_width]]
        set finger_current [expr {[dict get $context currents $name] / $fingers}]
        set knee [knee $context $path $finger_current [dict get $device length] $vsb $name]
        set entry [dict create vds $vds vsb $vsb vgs [dict get $values vgs] \
            vdsat [dict get $values vdsat] knee $knee margin [expr {$vds - $knee}] \
            margin_vdsat [expr {$vds - [dict get $values vdsat]}] gm_id [dict get $values gm_id]]
        foreach quantity {gm gmb gds cgg cgd cdd cm} {
            dict set entry $quantity [expr {[dict get $values $quantity] * $fingers}]
        }
        dict set figures $name $entry
    }
    return $figures
}

# The knee at a finger current, cached per table, current, length and VSB
proc crubs::opamp::knee {context path finger_current length vsb name} {
    variable knee_cache
    set key [list $path [format %.4g $finger_current] $length [format %.3f $vsb]]
    if {![info exists knee_cache($key)]} {
        try {
            set knee_cache($key) [dict get [crubs::lookup::knee_at_current $path \
                $finger_current $length [format %.3f $vsb]] knee]
        } trap {CRUBS INPUT} {message} {
            crubs::unmeetable "$name at [dict get $context corner]: $message"
        }
    }
    return $knee_cache($key)
}

# Analytic figures

# Complex arithmetic on {real imaginary}
proc crubs::opamp::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# The figures that the closed forms of the reference take from the devices:
# C2 at node 2, the load, the cascodes' gm with body effect (their harmonic
# mean, as the two Cc paths add), and the capacitance at the mirror's gates,
# each node with its wiring allowance
proc crubs::opamp::model_values {figures cl cc wiring} {
    set get [list apply {{figures name quantity} { dict get $figures $name $quantity }} $figures]
    set c2 [expr {[{*}$get M10 cgg] + [{*}$get M4 cdd] + [{*}$get M8 cdd] + [dict get $wiring n2]}]
    set cl_node [expr {$cl + [{*}$get M10 cdd] + [{*}$get M9 cdd] + [dict get $wiring out]}]
    set gmc4 [expr {[{*}$get M4 gm] + [{*}$get M4 gmb]}]
    set gmc8 [expr {[{*}$get M8 gm] + [{*}$get M8 gmb]}]
    set gmc [expr {2.0 / (1.0 / $gmc4 + 1.0 / $gmc8)}]
    set c4 [expr {[{*}$get M5 cgg] + [{*}$get M6 cgg] + [{*}$get M7 cdd] + [{*}$get M3 cdd] + [dict get $wiring n4]}]
    return [dict create gm1 [{*}$get M1 gm] gm5 [{*}$get M5 gm] gm10 [{*}$get M10 gm] \
        gmc $gmc c2 $c2 cl $cl_node cc $cc c4 $c4]
}

# The transistors of the signal path, from the topology table, as name
# drain gate source bulk with the rails and bias lines at AC ground (0). A
# device with every terminal there carries no signal and is left out.
proc crubs::opamp::signal_devices {} {
    variable ac_ground
    set devices {}
    foreach {name row} [device_rows] {
        set nodes [lmap terminal {drain gate source bulk} {
            set net [dict get $row $terminal]
            expr {$net in $ac_ground ? "0" : $net}
        }]
        if {$nodes eq {0 0 0 0}} continue
        lappend devices $name {*}$nodes
    }
    return $devices
}

# The capacitors of the topology table as name plus minus kind, with the
# rails at AC ground: cc for compensation, and cgb_n or cgb_p for a booster's
# compensation by the polarity of the booster whose output it loads
proc crubs::opamp::signal_capacitors {} {
    variable ac_ground
    set table [crubs::topology::table]
    set boosters {}
    dict for {name row} [dict get $table transistors] {
        if {[dict get $row role] in {booster_n booster_p}} {
            dict set boosters [dict get $row drain] [dict get $row polarity]
        }
    }
    set capacitors {}
    dict for {name row} [dict get $table capacitors] {
        set plus [dict get $row plus]
        set minus [dict get $row minus]
        if {[dict get $row role] eq "compensation"} {
            set kind cc
        } elseif {[dict exists $boosters $plus]} {
            set kind cgb_[dict get $boosters $plus]
        } else {
            crubs::bad_input "[dict get $table file]:[dict get $row line]: $name compensates no booster output (its plus side $plus is no booster's drain)"
        }
        lappend capacitors $name [expr {$plus in $ac_ground ? 0 : $plus}] \
            [expr {$minus in $ac_ground ? 0 : $minus}] $kind
    }
    return $capacitors
}

# The tool's model of the open loop: the node equations of the whole signal
# path, every device as its gm, gmb, gds and capacitances at the corner's
# operating point, the compensation and booster capacitors and the load. Only
# the tail is idealised: it sits where both halves of the pair carry half the
# signal current, and the NMOS boosters pass its movement to node 1 (DR14).
# Both Cc currents reach node 2 through the cascodes, whose finite gm and
# source capacitance make the second pole a pair (DR15). Each device's drain
# charge follows its gate by its transcapacitance cm, which lags the drain
# current of the long input pair and mirror by about 0.9 ns. Faults: cc_scale,
# cgb_scale, and tied (MGB2's gate on the tail's level, as MGB1's gate
# carries it, and its shifter diode lifted off node 1). wiring is the kit's
# allowance on each wired node, to ground.
proc crubs::opamp::signal_model {figures cc cl cgb_n cgb_p wiring {overrides {}}} {
    set parameters [dict merge {cc_scale 1.0 cgb_scale 1.0 tied 0} $overrides]
    set tied [dict get $parameters tied]
    set devices [signal_devices]
    set stamps {}
    foreach {name drain gate source bulk} $devices {
        if {$tied && $name eq "MGB2"} { set gate tail }
        if {$tied && $name eq "MLS2"} continue
        set figure [dict get $figures $name]
        dict with figure {}
        lappend stamps [list G [list $drain $source $gate $source] $gm] \
            [list G [list $drain $source $drain $source] $gds] \
            [list C [list $gate $drain] $cgd] [list C [list $gate $source] [expr {$cgg - $cgd}]] \
            [list C [list $drain $bulk] [expr {$cdd - $cgd}]]
        if {$gate ne "0" || $source ne "0"} {
            lappend stamps [list T [list $drain $source $gate $source] $cm]
        }
        if {$bulk ne $source} {
            lappend stamps [list G [list $drain $source $bulk $source] $gmb] \
                [list C [list $source $bulk] [expr {$cdd - $cgd}]]
        }
    }
    set values [dict create cc [expr {$cc * [dict get $parameters cc_scale]}] \
        cgb_n [expr {$cgb_n * [dict get $parameters cgb_scale]}] \
        cgb_p [expr {$cgb_p * [dict get $parameters cgb_scale]}]]
    foreach {name plus minus kind} [signal_capacitors] {
        lappend stamps [list C [list $plus $minus] [dict get $values $kind]]
    }
    lappend stamps [list C {out 0} $cl]
    dict for {node capacitance} $wiring {
        lappend stamps [list C [list $node 0] $capacitance]
    }

    set known {0 inp inn tail}
    set unknowns {}
    foreach stamp $stamps {
        foreach node [lindex $stamp 1] {
            if {$node ni $known && $node ni $unknowns} { lappend unknowns $node }
        }
    }
    set nodes [concat $unknowns [lrange $known 1 end]]
    lassign [crubs::poles::assemble $stamps $nodes] g c
    return [dict create unknowns [llength $unknowns] nodes $nodes g $g c $c \
        gm1 [dict get $figures M1 gm] gmb1 [dict get $figures M1 gmb]]
}

# Poles of the model (rad/s, {real imaginary}) with its inputs at AC ground
proc crubs::opamp::model_poles {model} {
    set size [dict get $model unknowns]
    set g [lmap row [lrange [dict get $model g] 0 $size-1] { lrange $row 0 $size-1 }]
    set c [lmap row [lrange [dict get $model c] 0 $size-1] { lrange $row 0 $size-1 }]
    set a [crubs::poles::solve $c $g [lrange [dict get $model nodes] 0 $size-1] model]
    set negative {}
    foreach row $a { lappend negative [lmap value $row { expr {-$value} }] }
    return [crubs::poles::eigenvalues $negative]
}

# Solves A x = b for complex A (rows of {re im}) by elimination with pivoting
proc crubs::opamp::complex_solve {a b} {
    set size [llength $b]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        set best -1.0
        for {set row $column} {$row < $size} {incr row} {
            lassign [lindex $a $row $column] re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > $best} { set best $magnitude; set pivot $row }
        }
        if {$best == 0.0} { error "signal model: singular at node $column" }
        if {$pivot != $column} {
            set swap [lindex $a $pivot]; lset a $pivot [lindex $a $column]; lset a $column $swap
            set swap [lindex $b $pivot]; lset b $pivot [lindex $b $column]; lset b $column $swap
        }
        set head [lindex $a $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [complex_divide [lindex $a $row $column] $head]
            lassign $factor fr fi
            if {$fr == 0.0 && $fi == 0.0} continue
            for {set k $column} {$k < $size} {incr k} {
                lassign [lindex $a $column $k] pr pi
                lassign [lindex $a $row $k] xr xi
                lset a $row $k [list [expr {$xr - ($fr * $pr - $fi * $pi)}] [expr {$xi - ($fr * $pi + $fi * $pr)}]]
            }
            lassign [lindex $b $column] pr pi
            lassign [lindex $b $row] xr xi
            lset b $row [list [expr {$xr - ($fr * $pr - $fi * $pi)}] [expr {$xi - ($fr * $pi + $fi * $pr)}]]
        }
    }
    set x [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        lassign [lindex $b $row] sr si
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            lassign [lindex $a $row $k] ar ai
            lassign [lindex $x $k] xr xi
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        lset x $row [complex_divide [list $sr $si] [lindex $a $row $row]]
    }
    return $x
}

# Open-loop response v(out) / (v(inp) - v(inn)) of the signal model at omega
# (rad/s) with the drive on inn, as {real imaginary}
proc crubs::opamp::response {model omega} {
    set unknowns [dict get $model unknowns]
    set nodes [dict get $model nodes]
    set size [llength $nodes]

    # known voltages: inp 0, inn 1, and the tail where both halves of the
    # pair carry half the signal current (the body effect takes it under half
    # the input)
    set tail [expr {0.5 * [dict get $model gm1] / ([dict get $model gm1] + [dict get $model gmb1])}]
    set known [dict create inp {0.0 0.0} inn {1.0 0.0} tail [list $tail 0.0]]

    set g [dict get $model g]
    set c [dict get $model c]
    set a {}
    set b {}
    for {set row 0} {$row < $unknowns} {incr row} {
        set line {}
        for {set column 0} {$column < $unknowns} {incr column} {
            lappend line [list [lindex $g $row $column] [expr {$omega * [lindex $c $row $column]}]]
        }
        lappend a $line
        set sr 0.0
        set si 0.0
        for {set column $unknowns} {$column < $size} {incr column} {
            lassign [dict get $known [lindex $nodes $column]] vr vi
            set yr [lindex $g $row $column]
            set yi [expr {$omega * [lindex $c $row $column]}]
            set sr [expr {$sr - ($yr * $vr - $yi * $vi)}]
            set si [expr {$si - ($yr * $vi + $yi * $vr)}]
        }
        lappend b [list $sr $si]
    }
    set x [complex_solve $a $b]
    lassign [lindex $x [lsearch -exact $nodes out]] real imaginary
    return [list [expr {-$real}] [expr {-$imaginary}]]
}

# Gain at low frequency, unity-gain frequency and phase margin of the model.
# The phase is followed up from 1 uHz in fifth-decade steps, so that no step
# turns it by half a circle, and the crossing is then found by bisection.
proc crubs::opamp::loop_figures {model} {
    variable pi
    set low_omega [expr {2 * $pi * 1e-6}]
    set previous [response $model $low_omega]
    set dc [expr {hypot([lindex $previous 0], [lindex $previous 1])}]
    if {$dc <= 1.0} {
        return [dict create gain_db [expr {20 * log10($dc)}] ugf_hz "" pm_deg ""]
    }
    set phase [expr {atan2([lindex $previous 1], [lindex $previous 0])}]
    set omega $low_omega
    set step [expr {pow(10.0, 0.2)}]
    while 1 {
        set next [expr {$omega * $step}]
        if {$next > 1e13} { error "signal model: no unity-gain crossing below 1e13 rad/s" }
        set here [response $model $next]
        if {hypot([lindex $here 0], [lindex $here 1]) <= 1.0} break
        lassign [complex_divide $here $previous] r i
        set phase [expr {$phase + atan2($i, $r)}]
        set previous $here
        set omega $next
    }
    set low $omega
    set high $next
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        lassign [response $model $middle] r i
        if {hypot($r, $i) > 1.0} { set low $middle } else { set high $middle }
    }
    set crossing [expr {sqrt($low * $high)}]
    lassign [complex_divide [response $model $crossing] $previous] r i
    set phase [expr {$phase + atan2($i, $r)}]
    return [dict create gain_db [expr {20 * log10($dc)}] ugf_hz [expr {$crossing / (2 * $pi)}] \
        pm_deg [expr {180.0 + $phase * 180.0 / $pi}]]
}

# One booster loop: crossover and phase margin, with its Cgb and the wiring
# allowance of the cascode's source node
proc crubs::opamp::booster_loop {figures cascode cgb cc wiring} {
    variable loops
    variable pi
    set loop [dict get $loops $cascode]
    set get [list apply {{figures name quantity} { dict get $figures $name $quantity }} $figures]
    set booster [dict get $loop booster]
    set diode [dict get $loop diode]
    set load [dict get $loop load]
    set source [dict get $loop source]
    set below [dict get $loop below]

    # shifter node, booster output and cascode source. The diode's own
    # gate-source capacitance bridges it, so the shifter has a zero at gm
    # over that capacitance and a pole at its conductance over it and the
    # node's capacitance.
    set g_diode [{*}$get $diode gm]
    set c_diode [expr {[{*}$get $diode cgg] - [{*}$get $diode cgd]}]
    set g_shift [expr {$g_diode + [{*}$get $diode gds] + [{*}$get $source gds]}]
    set c_shift [expr {$c_diode + [{*}$get $booster cgg] + [{*}$get $source cdd] + [{*}$get $diode cdd]}]
    set g_out [expr {[{*}$get $booster gds] + [{*}$get $load gds]}]
    set c_out [expr {$cgb + [{*}$get $cascode cgg] + [{*}$get $booster cdd] + [{*}$get $load cdd]}]
    set g_node [expr {[{*}$get $cascode gm] + [{*}$get $cascode gmb] + [{*}$get $cascode gds] + [{*}$get $below gds]}]
    set c_node [expr {[{*}$get $below cdd] + [{*}$get $cascode cgg] + [{*}$get $cascode cdd]
        - 2.0 * [{*}$get $cascode cgd] + [dict get $loop cc] * $cc
        + ([dict exists $wiring [dict get $loop node]] ? [dict get $wiring [dict get $loop node]] : 0.0)}]
    set dc [expr {$g_diode / $g_shift * [{*}$get $booster gm] / $g_out \
        * [{*}$get $cascode gm] / $g_node}]
    set gain [list apply {{dc g_diode c_diode g_shift c_shift g_out c_out g_node c_node omega} {
        expr {$dc * sqrt(1 + ($omega * $c_diode / $g_diode) ** 2)
            / sqrt((1 + ($omega * $c_shift / $g_shift) ** 2) * (1 + ($omega * $c_out / $g_out) ** 2)
            * (1 + ($omega * $c_node / $g_node) ** 2))}
    }} $dc $g_diode $c_diode $g_shift $c_shift $g_out $c_out $g_node $c_node]
    if {$dc <= 1.0} {
        return [dict create gain_db [expr {20 * log10($dc)}] crossover_hz "" pm_deg "" \
            node_pole_hz [expr {$g_node / $c_node / (2 * $pi)}] \
            shifter_pole_hz [expr {$g_shift / $c_shift / (2 * $pi)}] shifter_zero_hz [expr {$g_diode / $c_diode / (2 * $pi)}]]
    }
    set low 1e-3
    set high 1e13
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[{*}$gain $middle] > 1.0} { set low $middle } else { set high $middle }
        if {$high / $low < 1.0 + 1e-9} break
    }
    set omega [expr {sqrt($low * $high)}]
    set lag [expr {atan($omega * $c_shift / $g_shift) - atan($omega * $c_diode / $g_diode)
        + atan($omega * $c_out / $g_out) + atan($omega * $c_node / $g_node)}]
    return [dict create gain_db [expr {20 * log10($dc)}] crossover_hz [expr {$omega / (2 * $pi)}] \
        pm_deg [expr {180.0 - $lag * 180.0 / $pi}] node_pole_hz [expr {$g_node / $c_node / (2 * $pi)}] \
        shifter_pole_hz [expr {$g_shift / $c_shift / (2 * $pi)}] shifter_zero_hz [expr {$g_diode / $c_diode / (2 * $pi)}]]
}
