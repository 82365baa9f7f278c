# Shifter leakage deck on SG13G2 at ss and ff, 125 C: MLS1 (NMOS) and MSN1 (PMOS) drain-junction currents against JUNCAP2's reverse-current equations evaluated in this test from the kit's model cards, within 2 %, with the deck's fingers held to the committed sizes

source tests/helpers.tcl

namespace eval shifter_leakage_sg13g2 {
    variable deck_path sizer/model/shifter_leakage_sg13g2.sp
    variable sizes_path design/sg13g2/boosted_opamp.sizes
    variable library_line {(\.lib \S+/cornerMOShv\.lib) mos_ss\n}
    variable corner_line {\.param hot_high = 0\n}
    variable tolerance 0.02
}

proc shifter_leakage_sg13g2::models_folder {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
}

# name -> {fingers width length} of MLS1, MSN1, MLS3 and MSP3, after holding
# the deck's fingers to the sizes file
proc shifter_leakage_sg13g2::fingers {deck sizes} {
    variable deck_path
    foreach line [split [read_text $sizes] \n] {
        if {[lindex $line 0] eq "device"} { set sized([lindex $line 1]) [lrange $line 2 end] }
    }
    set result [dict create]
    foreach name {MLS1 MSN1 MLS3 MSP3} {
        if {![info exists sized($name)]} { error "$sizes: no device $name" }
        set instances [regexp -all -line -inline "^X${name}_\\d+ \\S+ \\S+ \\S+ \\S+ (\\S+) w=(\\S+)u l=(\\S+)u ng=1$" $deck]
        set count [expr {[llength $instances] / 4}]
        set shapes [lsort -unique [lmap {- model width length} $instances { list $model $width $length }]]
        set shape [list [dict get $sized($name) model] [dict get $sized($name) finger_width] [dict get $sized($name) length]]
        if {$count != [dict get $sized($name) fingers] || $shapes ne [list $shape]} {
            error "$deck_path holds $count fingers of [join $shapes {, }] for $name, $sizes has [dict get $sized($name) fingers] of $shape"
        }
        dict set result $name [list $count [lindex $shape 1] [lindex $shape 2]]
    }
    return $result
}

# Runs the deck at one corner in its own folder with the kit's osdi lines in
# .spiceinit, and returns the printed figures, name -> value
proc shifter_leakage_sg13g2::run {deck corner section hot_high} {
    variable deck_path
    variable library_line
    variable corner_line
    foreach pattern [list $library_line $corner_line] {
        if {![regexp $pattern $deck]} { error "$deck_path: no line matching '$pattern'" }
    }
    regexp $library_line $deck -> library
    set library [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [lindex $library 1]]
    if {![file readable $library]} { error "$library: not found" }

    set kit [read_text sizer/kits/sg13g2.tcl]
    if {![regexp {\nspiceinit \{\n(.*?)\n\}} $kit -> block]} { error "sizer/kits/sg13g2.tcl: no spiceinit block" }
    set spiceinit {}
    foreach line [split $block \n] {
        set line [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [string trim $line]]
        if {![regexp {^osdi (\S+)$} $line -> path]} { error "sizer/kits/sg13g2.tcl: spiceinit line '$line' is not an osdi line" }
        if {![file readable $path]} { error "$path: not found" }
        lappend spiceinit $line
    }

    set text [regsub $library_line $deck "\\1 $section\n"]
    set text [regsub $corner_line $text ".param hot_high = $hot_high\n"]
    set folder build/tests/shifter_leakage_sg13g2_$corner
    write_text $folder/run.sp $text
    write_text $folder/.spiceinit "set num_threads=1\n[join $spiceinit \n]\n"
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log $folder/run.log
    if {$status} { error "ngspice failed on $folder/run.sp ($message), see $log" }

    set figures [dict create]
    set printed [printed_figures [read_text $log]]
    foreach name {vdd mls1_leak msn1_leak mls3_leak msp3_leak drawn_finger_leak mls1_junction msn1_junction} {
        if {![dict exists $printed $name] || ![string is double -strict [lindex [dict get $printed $name] 0]]} {
            error "$log: no $name printed"
        }
        dict set figures $name [lindex [dict get $printed $name] 0]
    }
    return $figures
}

# the deck's bias of one node at one corner, from its .param line
proc shifter_leakage_sg13g2::bias {deck name hot_high} {
    variable deck_path
    if {![regexp -line "^\\.param $name = \\{hot_high \\? (\\S+) : (\\S+)\\}$" $deck -> high low]} {
        error "$deck_path: no .param line for $name"
    }
    return [expr {$hot_high ? $high : $low}]
}

# A printed current against the hand calculation
proc shifter_leakage_sg13g2::compare {what got expected} {
    variable tolerance
    if {!(abs($got / $expected - 1) < $tolerance)} {
        error "$what is [format %.4g $got] A, JUNCAP2's equations give [format %.4g $expected] A"
    }
}

# parameters of one .model card, name -> text of its value, in lower case
proc shifter_leakage_sg13g2::model_card {library model} {
    set body {}
    set inside 0
    foreach line [split [read_text $library] \n] {
        if {[regexp -nocase "^\\.model\\s+$model\\s" $line]} {
            set inside 1
        } elseif {$inside && [string index $line 0] eq "+"} {
            append body [string range $line 1 end] " "
        } elseif {$inside} {
            break
        }
    }
    if {!$inside} { error "$library: no model $model" }
    set card [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*('[^']*'|\S+)} $body] {
        dict set card [string tolower $name] [string trim $value ']
    }
    return $card
}

# .param values of one section of the corner library, in lower case
proc shifter_leakage_sg13g2::corner_parameters {library section} {
    set parameters [dict create]
    set inside 0
    foreach line [split [read_text $library] \n] {
        if {[regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            return $parameters
        } elseif {$inside && [regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict set parameters [string tolower $name] $value
        }
    }
    error "$library: no section $section"
}

# A card value, with the corner's factors put in for their names (cjorbot
# is '0.00085856*sg13g2_hv_nmos_cjorbot', say)
proc shifter_leakage_sg13g2::card_value {card parameters name} {
    if {![dict exists $card $name]} { error "no parameter $name on the model card" }
    set value [dict get $card $name]
    if {[string is double -strict $value]} { return $value }
    foreach factor [regexp -all -inline {[A-Za-z_]\w*} [regsub -all {[0-9.]+[eE][-+]?[0-9]+} $value {}]] {
        if {![dict exists $parameters [string tolower $factor]]} { error "$name = '$value': no corner parameter $factor" }
        set value [regsub -all "\\m$factor\\M" $value [dict get $parameters [string tolower $factor]]]
    }
    return [expr $value]
}

proc shifter_leakage_sg13g2::hyperbolic {x x0 epsilon} {
    return [expr {0.5 * ($x + $x0 - sqrt(($x - $x0) ** 2 + 4.0 * $epsilon ** 2))}]
}

# Reverse current in A of one drain junction of ng = 1, by JUNCAP2's own
# closed-form equations (PSP 103.6, JUNCAP200_InitModel.include and the
# juncapcommon macro): diffusion, SRH and trap-assisted generation,
# band-to-band tunnelling and the avalanche factor, for the bottom, STI-edge
# and gate-edge components. The subcircuit gives the drain ad = W z1 and
# pd = 2 (W + z1), and swjuncap = 3 takes the gate edge WE off the perimeter.
# Width, length and z1 in m, reverse bias in V, temperature in C.
proc shifter_leakage_sg13g2::juncap_reverse {card parameters width length reverse temperature z1} {
    foreach name {trj swjuncap swjunexp swjunasym frev wot wvaro wvarl wvarw} {
        set $name [card_value $card $parameters $name]
    }
    if {$swjuncap != 3 || $swjunexp != 0 || $swjunasym != 0} {
        error "model card: swjuncap $swjuncap, swjunexp $swjunexp, swjunasym $swjunasym, not the 3, 0, 0 that the hand calculation follows"
    }
    set charge 1.6021918e-19
    set thermal [expr {1.3806505e-23 / $charge}]
    set epsilon_si [expr {8.8541878176e-12 * 11.8}]
    set electron_mass 9.1093826e-31
    set hbar 1.05457168e-34
    set sqrtpi 1.77245385090551603

    # junction geometry
    set width_effective [expr {$width + $wvaro * (1 + $wvarl * 1e-6 / $length) * (1 + $wvarw * 1e-6 / $width) - 2 * $wot}]
    set size [dict create bot [expr {$width * $z1}] sti [expr {2 * ($width + $z1) - $width_effective}] gat $width_effective]

    # temperature scaling
    set reference [expr {273.15 + $trj}]
    set device [expr {273.15 + $temperature}]
    set auxt [expr {$device / $reference}]
    set phitr [expr {$thermal * $reference}]
    set phitd [expr {$thermal * $device}]
    set gap_shift_reference [expr {-(7.02e-4 * $reference ** 2) / (1108.0 + $reference)}]
    set gap_shift_device [expr {-(7.02e-4 * $device ** 2) / (1108.0 + $device)}]
    set component [dict create]
    foreach part {bot sti gat} {
        foreach name {idsatr csrh ctat mefftat cbbt fbbtr stfbbt vbir p phig cjor vbr pbr} {
            set $name [card_value $card $parameters $name$part]
        }
        set depth [expr {$part eq "bot" ? 1.0 : [card_value $card $parameters xjun$part]}]
        set phigd [expr {$phig + $gap_shift_device}]
        set ftd [expr {$auxt ** 1.5 * exp(0.5 * (($phig + $gap_shift_reference) / $phitr - $phigd / $phitd))}]
        set ubi [expr {$vbir * $auxt - 2.0 * $phitd * log($ftd)}]
        set deltae [expr {max(0.5 * $phigd, $phitd)}]
        dict set component $part [dict create idsatr $idsatr csrh $csrh ctat $ctat cbbt $cbbt vbir $vbir p $p \
            vbr $vbr pbr $pbr ftd $ftd \
            idsat [expr {$idsatr * $ftd ** 2}] \
            vbi [expr {$ubi + $phitd * log(1 + exp((0.05 - $ubi) / $phitd))}] \
            wdepnulr [expr {$depth * $epsilon_si / $cjor}] \
            atat [expr {$deltae / $phitd}] \
            btatpart [expr {sqrt(32.0 * $mefftat * $electron_mass * $charge * $deltae ** 3) / (3.0 * $hbar)}] \
            fbbt [expr {max($fbbtr * (1.0 + $stfbbt * ($device - $reference)), 0.0)}]]
    }

    # bias terms shared by the three components
    set vbimin [expr {min([dict get $component bot vbi], [dict get $component sti vbi], [dict get $component gat vbi])}]
    set vbbtlim [expr {min([dict get $component bot vbir], [dict get $component sti vbir], [dict get $component gat vbir]) - 0.05}]
    set alphaav [expr {1.0 - 1.0 / $frev}]
    set voltage [expr {-$reverse}]
    set zinv [expr {exp(0.5 * $voltage / $phitd)}]
    set idmult [expr {$zinv ** 2 - 1.0}]
    set two_psistar [expr {-$voltage + 2.0 * $phitd * log(2.0 * $zinv + 1.0 + sqrt((1.0 + $zinv) * (1.0 + 3.0 * $zinv)))}]
    set vjsrh [hyperbolic $voltage [expr {$vbimin - $two_psistar}] $phitd]
    set vbbt [hyperbolic $voltage $vbbtlim $phitr]
    set vav [hyperbolic $voltage 0.0 1e-6]

    # erfc approximation of the TAT integral
    set aerfc 0.29214664
    set perfc [expr {$sqrtpi * $aerfc}]
    set berfc [expr {(-5.0 * $aerfc + 6.0 - $perfc ** -2.0) / 3.0}]
    set cerfc [expr {1.0 - $aerfc - $berfc}]

    set total 0.0
    foreach part {bot sti gat} {
        dict with component $part {}
        set diffusion [expr {$idsat * $idmult}]
        set srh 0.0
        set tat 0.0
        set bbt 0.0
        if {$csrh != 0 || $ctat != 0} {
            set vbi_minus_vjsrh [expr {$vbi - $vjsrh}]
            set wsrhstep [expr {1.0 - sqrt(1.0 - $two_psistar / $vbi_minus_vjsrh)}]
            set dwsrh [expr {$p == 0.5 ? 0.0 : ($wsrhstep ** 2 * log($wsrhstep) / (1.0 - $wsrhstep) + $wsrhstep) * (1.0 - 2.0 * $p)}]
            set wsrh [expr {$wsrhstep + $dwsrh}]
            set wdep [expr {$wdepnulr * ($vbi_minus_vjsrh / $vbir) ** $p}]
            set asrh [expr {$ftd * ($zinv - 1.0) * $wdep}]
            set srh [expr {$csrh * $asrh * $wsrh}]
        }
        if {$ctat != 0} {
            set btat [expr {$btatpart * $wdep * (1.0 - $p) / $vbi_minus_vjsrh}]
            set ratio [expr {(2.0 / 3.0) * $atat / $btat}]
            set umax [expr {sqrt($ratio ** 4 / ($ratio ** 4 + 1.0))}]
            set sqrtumax [expr {sqrt($umax)}]
            set wgamma [expr {(1.0 + $btat * $umax * $sqrtumax) ** (-$p / (1.0 - $p))}]
            set wtat [expr {$wsrh * $wgamma / ($wsrh + $wgamma)}]
            set ktat [expr {sqrt(0.375 * $btat / $sqrtumax)}]
            set ltat [expr {2.0 * $ratio * $sqrtumax - $umax}]
            set mtat [expr {$atat * $ratio * $sqrtumax - $atat * $umax + 0.5 * $btat * $umax * $sqrtumax}]
            set y [expr {($ltat - 1.0) * $ktat}]
            set terfc [expr {1.0 / (1.0 + $perfc * abs($y))}]
            set erfc [expr {($aerfc * $terfc + $berfc * $terfc ** 2 + $cerfc * $terfc ** 3) * exp($mtat - $y ** 2)}]
            if {$y <= 0} { set erfc [expr {2.0 * exp($mtat) - $erfc}] }
            set tat [expr {$ctat * $asrh * $sqrtpi * 0.5 * $atat * $erfc / $ktat * $wtat}]
        }
        if {$cbbt != 0} {
            set field [expr {($vbir - $vbbt) / $wdepnulr / (1.0 - $p) / (($vbir - $vbbt) / $vbir) ** $p}]
            set bbt [expr {$cbbt * $voltage * $field ** 2 * exp(-$fbbt / $field)}]
        }
        if {$vav <= -$alphaav * $vbr} { error "reverse bias $reverse V lies past the avalanche knee" }
        set avalanche [expr {1.0 / (1.0 - abs($vav / $vbr) ** $pbr)}]
        set total [expr {$total - ($diffusion + $srh + $tat + $bbt) * $avalanche * [dict get $size $part]}]
    }
    return $total
}

# the subcircuit's default strip, z1, in m
proc shifter_leakage_sg13g2::strip {models model} {
    set text [read_text $models/sg13g2_moshv_mod.lib]
    if {![regexp "\\.subckt $model d g s b\\s*\n\\+\[^\n\]* z1=(\\S+)" $text -> z1] || ![string is double -strict $z1]} {
        error "$models/sg13g2_moshv_mod.lib: no z1 default on $model"
    }
    return $z1
}

test shifter_leakage_sg13g2_matches_juncap {
    namespace eval shifter_leakage_sg13g2 {
        if {[auto_execok ngspice] eq ""} { error "ngspice is not on the path" }
        set models [models_folder]
        set deck [read_text $deck_path]
        set fingers [fingers $deck $sizes_path]

        set figures [dict create]
        foreach {corner section hot_high vdd} {ss_hot_low mos_ss 0 2.7 ff_hot_high mos_ff 1 3.6} {
            dict set figures $corner [run $deck $corner $section $hot_high]
            set printed_vdd [dict get $figures $corner vdd]
            assert {abs($printed_vdd - $vdd) < 1e-6} "$corner: VDD is $printed_vdd V, not $vdd V"
        }

        set card_n [model_card $models/sg13g2_moshv_parm.lib sg13g2_hv_nmos_psp]
        set card_p [model_card $models/sg13g2_moshv_parm.lib sg13g2_hv_pmos_psp]
        set strip_n [strip $models sg13_hv_nmos]
        set strip_p [strip $models sg13_hv_pmos]
        foreach {corner section hot_high} {ss_hot_low mos_ss 0 ff_hot_high mos_ff 1} {
            set parameters [corner_parameters $models/cornerMOShv.lib $section]
            set v_s1 [bias $deck v_s1 $hot_high]
            set vdd [bias $deck vdd $hot_high]
            lassign [dict get $fingers MLS1] count width length
            set finger [juncap_reverse $card_n $parameters [expr {$width * 1e-6}] [expr {$length * 1e-6}] $v_s1 125 $strip_n]
            compare "$corner MLS1" [dict get $figures $corner mls1_junction] [expr {$count * $finger}]

            # the strips written out as the subcircuit computes them leak as much
            set drawn [dict get $figures $corner drawn_finger_leak]
            set per_finger [expr {[dict get $figures $corner mls1_leak] / $count}]
            assert {abs($drawn / $per_finger - 1) < 1e-3} "$corner: the finger with ad and pd written out leaks $drawn A, one of MLS1 $per_finger A"

            lassign [dict get $fingers MSN1] count width length
            set finger [juncap_reverse $card_p $parameters [expr {$width * 1e-6}] [expr {$length * 1e-6}] [expr {$vdd - $v_s1}] 125 $strip_p]
            compare "$corner MSN1" [dict get $figures $corner msn1_junction] [expr {$count * $finger}]
        }
    }
}

test shifter_leakage_sg13g2_tolerance_edges {
    namespace eval shifter_leakage_sg13g2 {
        compare "inside above" 1.019e-12 1e-12
        compare "inside below" 0.981e-12 1e-12
        foreach got {1.021e-12 0.979e-12 2e-12 0.5e-12} {
            expect_error "*JUNCAP2's equations give 1e-12 A" { compare "outside" $got 1e-12 }
        }
    }
}

test shifter_leakage_sg13g2_refusals {
    namespace eval shifter_leakage_sg13g2 {
        set deck [read_text $deck_path]

        # one MLS1 finger short of the sizes, and one of the wrong width
        set short [regsub -line {^XMLS1_15 .*\n} $deck {}]
        expect_error "*holds 14 fingers of sg13_hv_nmos 5 1 for MLS1*has 15 of*" { fingers $short $sizes_path }
        set wide [regsub -line {^(XMSP3_1 .* w=)2u} $deck {\15u}]
        expect_error "*for MSP3*" { fingers $wide $sizes_path }
        expect_error "*nokit.sizes*" { fingers $deck build/tests/nokit.sizes }

        # a model library that is not there
        set missing [string map {/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib /nokit/libs.tech/ngspice/models/cornerMOShv.lib} $deck]
        expect_error "*/nokit/*cornerMOShv.lib: not found" { run $missing refusal mos_ss 0 }

        # a section the library lacks makes ngspice fail
        expect_error "ngspice failed*" { run $deck refusal mos_nokit 0 }

        # a deck that prints nothing
        set silent [regsub -line {^print vdd .*$} $deck {}]
        expect_error "*: no vdd printed" { run $silent refusal mos_ss 0 }
    }
}
