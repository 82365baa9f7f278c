# Shifter leakage deck at ss and ff, 125 C: MLS1 (NMOS) and MSN1 (PMOS) drain-junction currents against a hand calculation from the junction cards, within 3 %, with the deck's fingers held to the committed sizes

source tests/helpers.tcl

# Saturation current of one finger's drain junction at 125 C. The card
# values are those of nhv_model and phv_model in continuous/models_fet.spice
# (tnom 30 C); BSIM4 scales area and sidewall alike and, with perMod = 1,
# takes the gate edge off the perimeter.
proc junction_at_125 {jss jsws njs xtis width} {
    set boltzmann 8.617087e-5
    set nominal [expr {30 + 273.15}]
    set hot [expr {125 + 273.15}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108.0)}]
    set gap_hot [expr {1.16 - 7.02e-4 * $hot ** 2 / ($hot + 1108.0)}]
    set exponent [expr {$gap_nominal / ($boltzmann * $nominal) - $gap_hot / ($boltzmann * $hot)
        + $xtis * log($hot / $nominal)}]
    set scale [expr {exp($exponent / $njs)}]

    # strip of 0.29 um as in the deck, in m2 and m
    set area [expr {0.29 * $width * 1e-12}]
    set sidewall [expr {(2 * ($width + 0.29) - $width) * 1e-6}]
    return [expr {($jss * $area + $jsws * $sidewall) * $scale}]
}

test shifter_leakage_matches_junction_cards {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set library $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
    if {![file readable $library]} { error "$library: not found" }

    set deck [read_text sizer/model/shifter_leakage.sp]

    # the deck's fingers against the committed sizes
    set sizes design/sky130/boosted_opamp.sizes
    foreach line [split [read_text $sizes] \n] {
        if {[lindex $line 0] eq "device"} { set sized([lindex $line 1]) [lrange $line 2 end] }
    }
    foreach name {MLS1 MSN1 MLS3 MSP3} {
        set instances [regexp -all -line -inline "^X${name}_\\d+ .* w=(\\S+) l=(\\S+) nf=1 " $deck]
        set fingers [expr {[llength $instances] / 3}]
        set shapes [lsort -unique [lmap {- width length} $instances { list $width $length }]]
        if {![info exists sized($name)]} { error "$sizes: no device $name" }
        set shape [list [dict get $sized($name) finger_width] [dict get $sized($name) length]]
        if {$fingers != [dict get $sized($name) fingers] || $shapes ne [list $shape]} {
            error "sizer/model/shifter_leakage.sp holds $fingers fingers of w l [join $shapes {, }] for $name, $sizes has [dict get $sized($name) fingers] of $shape"
        }
        set deck_fingers($name) $fingers
        set deck_width($name) [lindex $shapes 0 0]
    }

    set library_line {(\.lib \S+/combined/sky130\.lib\.spice) ss\n}
    set corner_line {\.param hot_high = 0\n}
    foreach pattern [list $library_line $corner_line] {
        if {![regexp $pattern $deck]} { error "sizer/model/shifter_leakage.sp: no line matching '$pattern'" }
    }

    # the deck as written is ss_hot_low; ff_hot_high swaps the section and the node voltages
    set figures [dict create]
    foreach {corner section hot_high vdd} {ss_hot_low ss 0 2.7 ff_hot_high ff 1 3.6} {
        set text [regsub $library_line $deck "\\1 $section\n"]
        set text [regsub $corner_line $text ".param hot_high = $hot_high\n"]
        set run build/tests/shifter_leakage_$corner.sp
        write_text $run $text
        set log build/tests/shifter_leakage_$corner.log
        if {[catch {exec env OMP_NUM_THREADS=1 ngspice -b $run > $log 2>@1} message]} {
            error "ngspice failed on $run ($message), see $log"
        }
        set printed [printed_figures [read_text $log]]
        foreach name {vdd mls1_leak msn1_leak s1_leak mls3_leak msp3_leak s3_leak bare_finger_leak} {
            if {![dict exists $printed $name] || ![string is double -strict [lindex [dict get $printed $name] 0]]} {
                error "$log: no $name printed"
            }
            dict set figures $corner $name [lindex [dict get $printed $name] 0]
        }
        set printed_vdd [dict get $figures $corner vdd]
        assert {abs($printed_vdd - $vdd) < 1e-6} "$log: VDD is $printed_vdd V, not the $vdd V of $corner"
    }

    set mls1 [expr {$deck_fingers(MLS1) * [junction_at_125 3.75e-4 5.84e-11 1.0773 0.76 $deck_width(MLS1)]}]
    set msn1 [expr {$deck_fingers(MSN1) * [junction_at_125 2.1483e-5 4.02e-12 1.3632 10 $deck_width(MSN1)]}]
    foreach corner {ss_hot_low ff_hot_high} {
        foreach {name expected} [list mls1_leak $mls1 msn1_leak $msn1] {
            set got [dict get $figures $corner $name]
            assert {abs($got / $expected - 1) < 0.03} \
                "$corner $name is [format %.4g $got] A, the junction cards give [format %.4g $expected] A"
        }

        # the kit's default ad = pd = 0 leaves a finger with no junction to speak of
        set bare [dict get $figures $corner bare_finger_leak]
        assert {abs($bare) < 0.01 * $mls1 / $deck_fingers(MLS1)} \
            "$corner: a finger without ad and pd leaks [format %.3g $bare] A, not under 1 % of a drawn finger"
    }
}
