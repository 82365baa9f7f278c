# Equations of "High Gain Amplifier with Enhanced Cascoded Compensation", Section 4, in SI units

namespace eval crubs::equations {
    variable pi [expr {acos(-1.0)}]
}

proc crubs::equations::freq_from_omega {omega} {
    variable pi
    expr {$omega / (2.0 * $pi)}
}

# Equation 2
proc crubs::equations::impedance_x {gm2 gm3 rds1 rds2 rds3} {
    expr {1.0 / (($gm3 * $rds3 + 1.0) * $gm2 + 1.0 / $rds1 + 1.0 / $rds2)}
}

proc crubs::equations::impedance_x_approximate {gm2 gm3 rds3} {
    expr {1.0 / ($gm2 * $gm3 * $rds3)}
}

# Equation 5
proc crubs::equations::dc_gain {gm gm10 ro} {
    expr {0.5 * $gm10 * $gm**3 * $ro**4}
}

proc crubs::equations::decibels {ratio} {
    expr {20.0 * log10($ratio)}
}

# Equation 11
proc crubs::equations::omega_p1 {gm gm10 ro cc} {
    expr {1.0 / ($gm10 * $gm**2 * $ro**4 * $cc)}
}

# Equation 12 and its correction
proc crubs::equations::omega_p2_printed {gm10 cc c2 cl} {
    expr {$gm10 * $cc / ($c2 * ($cl + 2.0 * $cc))}
}

# Both Cc currents reach node 2 through M4 and M8, so the two-pole model gives
# twice equation 12. This is the limit for ideal cascodes.
proc crubs::equations::omega_p2_corrected {gm10 cc c2 cl} {
    expr {2.0 * $gm10 * $cc / ($c2 * ($cl + 2.0 * $cc))}
}

# Second pole with finite cascode gm
# Denominator 1 + s a1 + s^2 a2 with a1 = C2 (CL + 2 Cc) / (2 gm10 Cc) and
# a2 = C2 CL / (2 gm10 gmc). Returns a dict with omega, freq and q.
proc crubs::equations::cascode_pair {gm10 gmc cc c2 cl} {
    set first [expr {$c2 * ($cl + 2.0 * $cc) / (2.0 * $gm10 * $cc)}]
    set second [expr {$c2 * $cl / (2.0 * $gm10 * $gmc)}]
    set omega [expr {1.0 / sqrt($second)}]
    return [dict create omega $omega freq [freq_from_omega $omega] \
        q [expr {sqrt($second) / $first}]]
}

# Equation 13
# The printed left side over the right side. It carries a unit of ohm,
# because one transconductance is missing from the printed form.
proc crubs::equations::pole_split_printed {gm gm10 ro cc c2 cl} {
    expr {$gm10 * $gm**2 * $ro**4 * $cc**2 / ($c2 * ($cl + 2.0 * $cc))}
}

# The condition as meant, omega_p2 / omega_p1 from equations 11 and 12
proc crubs::equations::pole_split {gm gm10 ro cc c2 cl} {
    expr {[omega_p2_printed $gm10 $cc $c2 $cl] / [omega_p1 $gm $gm10 $ro $cc]}
}

# Equation 14
# As printed it gives omega, so the frequency needs its 2 pi.
proc crubs::equations::omega_gbw {gm cc} {
    expr {$gm / (2.0 * $cc)}
}

proc crubs::equations::freq_gbw {gm cc} {
    variable pi
    expr {$gm / (4.0 * $pi * $cc)}
}

proc crubs::equations::cc_for_freq_gbw {gm freq} {
    variable pi
    expr {$gm / (4.0 * $pi * $freq)}
}

# Equation 15, both arguments in rad/s
proc crubs::equations::phase_margin {omega_gbw omega_p2} {
    variable pi
    expr {90.0 - atan($omega_gbw / $omega_p2) * 180.0 / $pi}
}

# Equation 15 with the cascode pair in place of the single second pole
proc crubs::equations::phase_margin_pair {omega_gbw omega_pair q} {
    variable pi
    set ratio [expr {$omega_gbw / $omega_pair}]
    set phase [expr {atan2($ratio / $q, 1.0 - $ratio**2)}]
    expr {90.0 - $phase * 180.0 / $pi}
}

# Equation 16 and its inverse
# Valid only for CL >> 2 Cc.
proc crubs::equations::cc_equation_16 {gm gm10 c2 cl} {
    expr {0.92 * sqrt($gm * $c2 * $cl / $gm10)}
}

proc crubs::equations::gm10_equation_16 {gm cc c2 cl} {
    expr {0.92**2 * $gm * $c2 * $cl / $cc**2}
}

# Equation 17
proc crubs::equations::cc_miller {gm gm10 cl} {
    expr {1.7 * $gm / $gm10 * $cl}
}

# Equation 19, the magnitude of the zero pair at +- omega
proc crubs::equations::omega_zero {gm gm10 ro c2 cc} {
    expr {$gm * sqrt($gm10 * $ro / ($c2 * $cc))}
}

# Command line
proc crubs::equations::command {arguments} {
    set spec {
        {gm.arg   "" "transconductance of M1 to M9, S"}
        {gm10.arg "" "transconductance of M10, S"}
        {c2.arg   "" "capacitance at node 2, F"}
        {cl.arg   "" "load capacitance, F"}
        {cc.arg   "" "each compensation capacitor, F (default from equation 16)"}
        {ro.arg   "" "drain-source resistance of every transistor, ohm"}
        {gmc.arg  "" "transconductance of the cascodes M4 and M8, S"}
        {fgbw.arg "" "gain-bandwidth, Hz (sets Cc by equation 14 and gm10 by equation 16)"}
    }
    set options [crubs::read_options equations $arguments $spec]

    # required options and modes
    foreach name {gm c2 cl} {
        if {[dict get $options $name] eq ""} {
            crubs::bad_input "equations: --$name is required"
        }
    }
    if {[dict get $options fgbw] ne ""} {
        foreach name {gm10 cc} {
            if {[dict get $options $name] ne ""} {
                crubs::bad_input "equations: --fgbw can't be given with --$name, because it sets Cc and gm10"
            }
        }
    } elseif {[dict get $options gm10] eq ""} {
        crubs::bad_input "equations: --gm10 is required unless --fgbw is given"
    }

    # values and ranges
    set ranges {
        gm   {1e-9 1 S}
        gm10 {1e-9 1 S}
        gmc  {1e-9 1 S}
        c2   {1e-18 1e-6 F}
        cl   {1e-18 1e-6 F}
        cc   {1e-18 1e-6 F}
        ro   {1 1e15 ohm}
        fgbw {1 1e12 Hz}
    }
    set given {}
    dict for {name range} $ranges {
        set text [dict get $options $name]
        if {$text ne ""} {
            dict set given $name [crubs::positive_number equations $name $text {*}$range]
        }
    }
    report $given
}

# Every figure is computed before anything is printed, so an internal error
# never leaves part of a report on stdout.
proc crubs::equations::report {given} {
    dict with given {}
    set lines {}

    # Cc and gm10
    lappend lines [figure gm $gm mS given]
    if {[info exists fgbw]} {
        set cc [cc_for_freq_gbw $gm $fgbw]
        set gm10 [gm10_equation_16 $gm $cc $c2 $cl]
        set cc_source "equation 14 for --fgbw [format %.2f [expr {$fgbw / 1e6}]] MHz"
        lappend lines [figure gm10 $gm10 mS "equation 16 solved for gm10 at that Cc"]
    } else {
        lappend lines [figure gm10 $gm10 mS given]
        if {[info exists cc]} {
            set cc_source given
        } else {
            set cc [cc_equation_16 $gm $gm10 $c2 $cl]
            set cc_source "equation 16"
        }
    }
    lappend lines [figure c2 $c2 pF given]
    lappend lines [figure cl $cl pF given]
    lappend lines [figure cc $cc pF $cc_source]
    if {$cc_source eq "given"} {
        lappend lines [figure cc_equation_16 [cc_equation_16 $gm $gm10 $c2 $cl] pF \
            "equation 16 at the given gm10"]
        lappend lines [figure gm10_equation_16 [gm10_equation_16 $gm $cc $c2 $cl] mS \
            "gm10 that equation 16 needs for the given Cc"]
    }
    lappend lines [figure two_cc_over_cl [expr {2.0 * $cc / $cl}] ratio \
        "equation 16 assumes CL >> 2 Cc"]
    lappend lines [figure cc_miller [cc_miller $gm $gm10 $cl] pF \
        "equation 17, Miller compensation"]

    # bandwidth, second pole and margin
    set omega_gbw [omega_gbw $gm $cc]
    set omega_printed [omega_p2_printed $gm10 $cc $c2 $cl]
    set omega_corrected [omega_p2_corrected $gm10 $cc $c2 $cl]
    lappend lines [figure freq_gbw [freq_gbw $gm $cc] MHz \
        "equation 14 with its 2 pi restored, gm / (4 pi Cc)"]
    lappend lines [figure freq_p2_printed [freq_from_omega $omega_printed] MHz \
        "equation 12 as printed"]
    lappend lines [figure freq_p2_corrected [freq_from_omega $omega_corrected] MHz \
        "2 gm10 Cc / (C2 (CL + 2 Cc)), both Cc currents reach node 2"]
    lappend lines [figure pm_printed [phase_margin $omega_gbw $omega_printed] deg \
        "equation 15 with equation 12 as printed"]
    lappend lines [figure pm_corrected [phase_margin $omega_gbw $omega_corrected] deg \
        "equation 15 with the corrected second pole"]

    # cascode pair
    if {[info exists gmc]} {
        set pair [cascode_pair $gm10 $gmc $cc $c2 $cl]
        lappend lines [figure gmc $gmc mS given]
        lappend lines [figure freq_pair [dict get $pair freq] MHz \
            "second pole pair with finite cascode gm"]
        lappend lines [figure q_pair [dict get $pair q] ratio "quality factor of that pair"]
        lappend lines [figure pm_pair \
            [phase_margin_pair $omega_gbw [dict get $pair omega] [dict get $pair q]] deg \
            "equation 15 with that pair in place of the second pole"]
    } else {
        lappend lines "not evaluated: the second pole pair with finite cascode gm, because --gmc was not given"
    }

    # figures that need ro
    if {[info exists ro]} {
        set gain [dc_gain $gm $gm10 $ro]
        lappend lines [figure ro $ro ohm given]
        lappend lines [figure zx [impedance_x $gm $gm $ro $ro $ro] ohm \
            "equation 2, with gm2 = gm3 = gm and rds1 = rds2 = rds3 = ro"]
        lappend lines [figure zx_approximate [impedance_x_approximate $gm $gm $ro] ohm \
            "equation 2, 1 / (gm2 gm3 rds3)"]
        lappend lines [figure a0 $gain V/V "equation 5"]
        lappend lines [figure a0_db [decibels $gain] dB "equation 5"]
        lappend lines [figure freq_p1 [freq_from_omega [omega_p1 $gm $gm10 $ro $cc]] Hz \
            "equation 11"]
        lappend lines [figure pole_split [pole_split $gm $gm10 $ro $cc $c2 $cl] large_ratio \
            "omega_p2 / omega_p1 of equations 11 and 12, must be >> 1"]
        lappend lines [figure pole_split_printed \
            [pole_split_printed $gm $gm10 $ro $cc $c2 $cl] ohm \
            "equation 13 as printed, left over right side, in ohm as it lacks one gm10"]
        lappend lines [figure freq_zero [freq_from_omega [omega_zero $gm $gm10 $ro $c2 $cc]] MHz \
            "equation 19, one zero in each half-plane at +- this frequency"]
    } else {
        lappend lines "not evaluated: equations 2, 5, 11, 13 and 19, because --ro was not given"
    }

    puts [join $lines \n]
}

# One "name = value unit  (note)" line. Tcl gives Inf for a floating-point
# division by zero instead of an error, so a figure that is not finite is
# raised here as an internal error rather than printed as a result.
proc crubs::equations::figure {name value unit note} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
        || [string match -nocase *nan* $value]} {
        error "equations: $name is not finite ($value)"
    }
    switch -- $unit {
        mS    { set text "[significant [expr {$value * 1e3}]] mS" }
        pF    { set text "[significant [expr {$value * 1e12}]] pF" }
        MHz   { set text "[fixed [expr {$value / 1e6}] 2 1 1e5] MHz" }
        Hz    { set text "[format %.4g $value] Hz" }
        deg   { set text "[format %.1f $value] deg" }
        dB    { set text "[format %.1f $value] dB" }
        ohm   { set text "[format %.4g $value] ohm" }
        V/V   { set text "[format %.4g $value] V/V" }
        ratio { set text [fixed $value 2 0.1 1e3] }
        large_ratio { set text [format %.4g $value] }
        default { error "equations: no format for unit '$unit'" }
    }
    format "%-18s = %-14s (%s)" $name $text $note
}

# fixed decimals inside [low, high), 4 significant digits outside
proc crubs::equations::fixed {value decimals low high} {
    if {abs($value) >= $low && abs($value) < $high} {
        return [format %.${decimals}f $value]
    }
    return [format %.4g $value]
}

# 4 significant digits with trailing zeros kept (2.800 pF)
proc crubs::equations::significant {value} {
    string trimright [format %#.4g $value] .
}
