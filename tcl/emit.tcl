# Schematic, symbol, testbench and datasheet writer

namespace eval fujis::emit {
    variable version {v {xschem version=3.4.5 file_version=1.2}}

    # Kit symbols and the pin order of each: position of every pin against the origin
    variable pins {
        nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        capacitor {c0 {0 -30} c1 {0 30}}
        resistor {P {0 -30} M {0 30} B {-20 0}}
        two {p {0 -30} m {0 30}}
        amplifier {inp {-80 -30} inn {-80 30} out {80 0} vdd {0 -80} vss {0 80}}
    }

    # Testbench circuits: element, symbol, value, nets, and the control script
    variable benches {
        ac {
            title "open-loop gain with the output held at 0.9 V by a DC-only loop"
            parts {
                {V vdd vsource.sym 1.8 {vdd 0}}
                {V inp vsource.sym "dc 0.4 ac 1" {inp 0}}
                {C load capa.sym 5p {out 0}}
                {V shift vsource.sym 0.5 {out fb}}
                {L fb ind.sym 1e9 {fb inn}}
                {C fb capa.sym 1 {inn 0}}
            }
            control {
                "ac dec 40 1 10g"
                "let gain = db(v(out))"
                "let phase = 180 / pi * cph(v(out))"
                "meas ac gain_db find gain at=1"
                "meas ac ugf when gain=0 fall=last"
                "meas ac phase_ugf find phase at=ugf"
                "let pm_deg = 180 + phase_ugf"
                {echo "phase margin $&pm_deg deg"}
            }
        }
        dc {
            title "supply current of a unity follower"
            parts {
                {V vdd vsource.sym 1.8 {vdd 0}}
                {V inp vsource.sym 0.4 {inp 0}}
            }
            follower 1
            control {
                "op"
                "let idd_ua = -i(vvdd) * 1e6"
                {echo "supply current $&idd_ua uA"}
            }
        }
        tran {
            title "0.5 V output step at a gain of -1 around 0.55 V"
            parts {
                {V vdd vsource.sym 1.8 {vdd 0}}
                {V inp vsource.sym 0.55 {inp 0}}
                {V step vsource.sym "pulse(0.3 0.8 1u 1n 1n 2u 4u)" {in 0}}
                {C in capa.sym 1p {in inn}}
                {C fb capa.sym 1p {inn out}}
                {R in res.sym 1g {in inn}}
                {R fb res.sym 1g {inn out}}
                {C load capa.sym 5p {out 0}}
            }
            control {
                "tran 0.2n 5u"
                "meas tran out_final find v(out) at=2.95u"
            }
        }
    }

    # Groups of opamp_ifc and the place of each device, left to right in each group
    variable groups {
        opamp_ifc {
            "Input pair and tail" {mtail {320 -420} m1 {200 -240} m2 {440 -240}}
            "Split mirror, injection node inj between the series devices" {m3t {200 20} m3b {200 200} m4t {440 20} m4b {440 200}}
            "Compensation from out into inj" {cc {660 110}}
            "Second stage" {m7 {880 -240} m6 {880 20}}
            "Reference with regulated drain" {mpa {1240 -420} mpb {1480 -420} mpt {1720 -420} mra {1600 -240}
                mrb {1840 -240} cm {2080 -240} mna {1240 20} mnb {1480 20} mrm {1720 20} mro {1960 20} rref {1480 200}}
            "Start-up" {msp {2320 -420} msn {2320 20} mss {2560 20}}
        }
    }
}

# Format a number the way the netlist writer does
proc fujis::emit::number {value} {
    return [format %.6g $value]
}

# Check the sizing against the topology before anything is written
proc fujis::emit::check {topology sizing} {
    set block [dict get $topology name]
    foreach group {devices capacitors resistors} key {mosfets capacitors resistors} {
        if {![dict exists $sizing $group]} {
            error "fujis::emit: the sizing of $block has no $group section"
        }
        dict for {name entry} [dict get $sizing $group] {
            if {![dict exists $topology $key $name]} {
                error "fujis::emit: the sizing names $name, which $block does not hold"
            }
        }
        dict for {name pins} [dict get $topology $key] {
            if {![dict exists $sizing $group $name]} {
                error "fujis::emit: the sizing of $block has no $name"
            }
            set needed [dict get {devices {model w l nf units} capacitors {model w l} resistors {model l units}} $group]
            foreach field $needed {
                if {![dict exists $sizing $group $name $field]} {
                    error "fujis::emit: the sizing gives $name no $field"
                }
            }
        }
    }
}

# One instance with a wire and a label on each pin
proc fujis::emit::instance {kind symbol x y attributes nets labelName} {
    variable pins
    upvar 1 $labelName count
    set lines [list [format "C {%s} %s %s 0 0 {%s}" $symbol $x $y $attributes]]
    foreach {pin offset} [dict get $pins $kind] net $nets {
        lassign $offset dx dy
        set px [expr {$x + $dx}]
        set py [expr {$y + $dy}]
        # Lead each pin out by 20 away from the body
        if {$dx < 0} {
            set ex [expr {$px - 20}]; set ey $py; set flip 0
        } elseif {$dx > 0 && $dy == 0} {
            set ex [expr {$px + 20}]; set ey $py; set flip 1
        } elseif {$dy < 0} {
            set ex $px; set ey [expr {$py - 20}]; set flip 0
        } else {
            set ex $px; set ey [expr {$py + 20}]; set flip 0
        }
        lappend lines [format "N %s %s %s %s {lab=%s}" $px $py $ex $ey $net] \
            [format "C {lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}" $ex $ey $flip [incr count] $net]
    }
    return $lines
}

# Schematic of one block from its topology and sizing
proc fujis::emit::schematic {topology sizing origin} {
    variable version
    variable groups
    set block [dict get $topology name]
    check $topology $sizing
    if {![dict exists $groups $block]} {
        error "fujis::emit: no placement of $block"
    }
    set placed {}
    dict for {title members} [dict get $groups $block] {
        dict for {name place} $members {
            dict set placed $name $place
        }
    }
    foreach key {mosfets capacitors resistors} {
        foreach name [dict keys [dict get $topology $key]] {
            if {![dict exists $placed $name]} {
                error "fujis::emit: $name of $block has no place in the schematic"
            }
        }
    }

    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines [format "T {%s, %s. Generated by %s; do not edit.} -440 -640 0 0 0.5 0.5 {}" \
        $block [dict get $topology title] $origin]
    set count 0

    # Group titles
    dict for {title members} [dict get $groups $block] {
        set left 1e9
        set top 1e9
        dict for {name place} $members {
            lassign $place x y
            set left [expr {min($left, $x - 80)}]
            set top [expr {min($top, $y - 110)}]
        }
        lappend lines [format "T {%s} %s %s 0 0 0.4 0.4 {}" $title [number $left] [number $top]]
    }

    # Ports in the subcircuit's order
    set y -420
    foreach port [dict get $topology ports] {
        set symbol [expr {$port in {inp inn} ? "ipin.sym" : ($port eq "out" ? "opin.sym" : "iopin.sym")}]
        lappend lines [format "C {%s} -300 %d 0 0 {name=p%d lab=%s}" $symbol $y [incr count] $port]
        incr y 40
    }

    # Transistors, one symbol each with its units as mult
    dict for {name nets} [dict get $topology mosfets] {
        set entry [dict get $sizing devices $name]
        set model [dict get $entry model]
        set kind [expr {[string match pfet* $model] ? "pmos" : "nmos"}]
        set width [dict get $entry w]
        set fingers [dict get $entry nf]
        set finger [expr {double($width) / $fingers}]
        set attributes [format "name=%s W=%s L=%s nf=%d mult=%d ad=%s as=%s pd=%s ps=%s nrd=%s nrs=%s sa=0 sb=0 sd=0 model=%s spiceprefix=X" \
            $name [number $width] [number [dict get $entry l]] $fingers [dict get $entry units] \
            [number [expr {(($fingers + 1) / 2) * $finger * 0.29}]] [number [expr {($fingers / 2 + 1) * $finger * 0.29}]] \
            [number [expr {2 * (($fingers + 1) / 2) * ($finger + 0.29)}]] [number [expr {2 * ($fingers / 2 + 1) * ($finger + 0.29)}]] \
            [number [expr {0.14 / $width}]] [number [expr {0.14 / $width}]] $model]
        lassign [dict get $placed $name] x y
        lappend lines {*}[instance $kind sky130_fd_pr/$model.sym $x $y $attributes $nets count]
    }

    # Capacitors, top plate first
    dict for {name nets} [dict get $topology capacitors] {
        set entry [dict get $sizing capacitors $name]
        set attributes [format "name=%s W=%s L=%s MF=1 model=%s spiceprefix=X" $name \
            [number [dict get $entry w]] [number [dict get $entry l]] [dict get $entry model]]
        lassign [dict get $placed $name] x y
        lappend lines {*}[instance capacitor sky130_fd_pr/[dict get $entry model].sym $x $y $attributes $nets count]
    }

    # Resistors, with their units as mult
    dict for {name nets} [dict get $topology resistors] {
        set entry [dict get $sizing resistors $name]
        set attributes [format "name=%s L=%s model=%s spiceprefix=X mult=%d" $name \
            [number [dict get $entry l]] [dict get $entry model] [dict get $entry units]]
        lassign [dict get $placed $name] x y
        lassign $nets first second body
        lappend lines {*}[instance resistor sky130_fd_pr/[dict get $entry model].sym $x $y $attributes [list $first $second $body] count]
    }
    return [join $lines \n]\n
}

# Symbol of one block: inputs on the left, out on the right, supplies top and bottom
proc fujis::emit::symbol {topology origin} {
    variable version
    set block [dict get $topology name]
    if {[dict get $topology ports] ne {inp inn out vdd vss}} {
        error "fujis::emit: the symbol is drawn for the ports inp inn out vdd vss, and $block has [dict get $topology ports]"
    }
    set lines [list $version "G {}" \
        [format "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"] "V {}" "S {}" "E {}" \
        "L 4 -60 -60 -60 60 {}" "L 4 -60 -60 60 0 {}" "L 4 -60 60 60 0 {}" \
        "L 4 -80 -30 -60 -30 {}" "L 4 -80 30 -60 30 {}" "L 4 60 0 80 0 {}" \
        "L 4 0 -80 0 -30 {}" "L 4 0 30 0 80 {}" \
        "B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}" \
        "B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}" \
        "B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}" \
        "B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}" \
        "B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}" \
        "T {+} -55 -40 0 0 0.3 0.3 {}" "T {-} -55 20 0 0 0.3 0.3 {}" \
        "T {inp} -75 -45 0 0 0.15 0.15 {}" "T {inn} -75 15 0 0 0.15 0.15 {}" \
        "T {out} 65 -15 0 0 0.15 0.15 {}" "T {vdd} 5 -75 0 0 0.15 0.15 {}" "T {vss} 5 65 0 0 0.15 0.15 {}" \
        "T {@symname} -40 -10 0 0 0.2 0.2 {}" "T {@name} -40 65 0 0 0.2 0.2 {}" \
        [format "T {Generated by %s; do not edit.} -80 100 0 0 0.1 0.1 {}" $origin]]
    return [join $lines \n]\n
}

# Testbench schematic of one kind around the block's symbol
proc fujis::emit::testbench {block kind origin} {
    variable version
    variable benches
    set bench [dict get $benches $kind]
    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines [format "T {%s testbench: %s. Generated by %s; do not edit.} -400 -400 0 0 0.4 0.4 {}" \
        $block [dict get $bench title] $origin]
    set count 0

    # The block, as a follower when the bench asks for one
    set inn [expr {[dict exists $bench follower] ? "out" : "inn"}]
    lappend lines {*}[instance amplifier $block.sym 0 0 "name=x1" [list inp $inn out vdd 0] count]

    # Sources and passives in a row under the block
    set x -400
    foreach part [dict get $bench parts] {
        lassign $part letter name symbol value nets
        lappend lines {*}[instance two $symbol $x 240 [format "name=%s%s value=\"%s\"" $letter $name $value] $nets count]
        incr x 120
    }

    # Models from the kit's set-up, in a block of their own since tcleval would also read the control's $&
    lappend lines {C {code_shown.sym} 300 -360 0 0 {name=models only_toplevel=false value="tcleval(.lib $::SKYWATER_MODELS/sky130.lib.spice tt)"}}

    # Analysis, with quotes written as backslash, backslash, quote
    set control [concat [list ".control"] [dict get $bench control] [list ".endc"]]
    set value [string map [list \" {\\"}] [join $control \n]]
    lappend lines [format "C {code_shown.sym} 300 -300 0 0 {name=analysis only_toplevel=false value=\"%s\"}" $value]
    return [join $lines \n]\n
}

# Rows of the datasheet: parameter, bench, the vectors it leaves, and each result with its unit and limits.
# Vectors are named by the plot that the bench made them in, and every result is written in SI units.
variable fujis::emit::parameters {
    open_loop {
        display "Open-loop gain" bench ac conditions {vcm cload}
        results {
            gain_db {display "DC gain" unit dB vector ac1.gain_db minimum 65}
            ugf {display "Unity-gain frequency" unit MHz vector ac1.ugf minimum 10}
            pm_deg {display "Phase margin" unit deg vector ac1.pm_deg minimum 55}
        }
    }
    supply_current {
        display "Supply current, reference included" bench dc conditions {vcm}
        results {idd {display "Supply current" unit uA vector "op1.idd * 1e-6" maximum 200}}
    }
    compensation {
        display "Compensation capacitance from out to inj" bench cc conditions {}
        results {cc {display "Cc" unit pF vector "ac1.cc_pf * 1e-12" maximum 1}}
    }
    startup {
        display "Reference start-up after a supply ramp from 0 V" bench startup conditions {}
        results {ref_ratio {display "Reference after start-up over its operating point" unit "" vector tran1.ref_ratio minimum 0.95 maximum 1.05}}
    }
    sigma_vos {
        display "Input offset spread over 40 mismatch samples at tt" bench sigma conditions {vcm} corner tt_mm
        results {sigma_vos {display "Sigma of the input offset" unit mV vector "op1.sigma_vos_mv * 1e-3" maximum 2}}
    }
    settling {
        display "0.1% settling of a 0.5 V step (stretch)" bench settle conditions {cload}
        results {settle {display "Settling time" unit ns vector "tran1.settle_ns * 1e-9" maximum 200 stretch 1}}
    }
    psrr {
        display "PSRR of a follower at 1 MHz (stretch)" bench psrr conditions {cload}
        results {psrr_db {display "PSRR at 1 MHz" unit dB vector ac1.psrr_db minimum 40 stretch 1}}
    }
}

# Samples of the mismatch bench, all in one netlist
variable fujis::emit::samples 40

# The CACE datasheet of a block
proc fujis::emit::datasheet {topology origin} {
    variable parameters
    set block [dict get $topology name]
    set lines [list "# $block datasheet for CACE" "# Generated by $origin; do not edit." "" \
        "name: $block" "description: [dict get $topology title]" "PDK: sky130A" "cace_format: 5.2" "" \
        "paths:" "  root: .." "  schematic: xschem" "  netlist: ../../build/cace/netlist" "  layout: ../../build/gds" "  runs: ../../build/cace/runs" "" \
        "pins:"]
    foreach port [dict get $topology ports] {
        set direction [dict get {inp input inn input out output vdd inout vss inout} $port]
        set type [dict get {inp signal inn signal out signal vdd power vss ground} $port]
        lappend lines "  $port:" "    dir: $direction" "    type: $type"
    }

    # Conditions that every row is held at, and the corners of the specification
    lappend lines "" "default_conditions:" \
        "  corner:" "    display: Corner (tt 27 C; ss -40 C, res and cap high; ff 125 C, res and cap low)" "    enumerate: \[tt, ss_cold, ff_hot\]" \
        "  vdd:" "    display: Supply" "    unit: V" "    typical: 1.8" \
        "  cload:" "    display: Load" "    unit: F" "    typical: 5p"

    # Rows with a bench
    lappend lines "" "parameters:"
    dict for {name parameter} $parameters {
        lappend lines "  $name:" "    display: [dict get $parameter display]" "    spec:"
        set variables {}
        dict for {result entry} [dict get $parameter results] {
            lappend variables $result
            lappend lines "      $result:" "        display: [dict get $entry display]"
            if {[dict get $entry unit] ne ""} {
                lappend lines "        unit: [dict get $entry unit]"
            }
            foreach bound {minimum maximum} {
                if {[dict exists $entry $bound]} {
                    lappend lines "        $bound:" "          value: [dict get $entry $bound]"
                    if {[dict exists $entry stretch]} {
                        lappend lines "          fail: false"
                    }
                }
            }
        }
        lappend lines "    tool:" "      ngspice:" "        template: $name.sch" \
            "        spiceinit_path: ../../build/cace/spiceinit" "        variables: \[[join $variables {, }]\]"
        set conditions {}
        if {[dict exists $parameter corner]} {
            lappend conditions "      corner:" "        display: Corner" "        enumerate: \[tt\]"
        }
        if {"vcm" in [dict get $parameter conditions]} {
            lappend conditions "      vcm:" "        display: Input level" "        unit: V" "        enumerate: \[0.4, 0.7\]"
        }
        if {[llength $conditions]} {
            lappend lines "    conditions:" {*}$conditions
        }
    }

    # Area from the layout, which CACE skips on the schematic
    lappend lines "  area:" "    display: Area (stretch)" "    spec:" "      area:" "        display: Area" "        unit: um^2" \
        "        maximum:" "          value: 20000" "          fail: false" "    tool:" "      magic_area"
    return [join $lines \n]\n
}

# Bench of the input offset spread: followers in one mismatch run, typed out by emit
proc fujis::emit::sigma_bench {block origin} {
    variable samples
    set lines [list "* $block input offset spread of $samples followers in one mismatch run" \
        "* Generated by $origin; do not edit." "vvdd vdd 0 {vdd}" "vinp inp 0 {vcm}"]
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines "xdut$index inp out$index out$index vdd 0 $block"
    }
    lappend lines "" ".control" "op" "let offsets = vector($samples)"
    for {set index 1} {$index <= $samples} {incr index} {
        lappend lines "let offsets\[[expr {$index - 1}]\] = (v(out$index) - v(inp)) * 1000"
    }
    lappend lines "let average = mean(offsets)" \
        "let sigma_vos_mv = sqrt(mean((offsets - average) * (offsets - average)) * $samples / [expr {$samples - 1}])" \
        {echo "sigma_vos_mv = $&sigma_vos_mv"} {echo "mean_vos_mv = $&average"} ".endc" ".end"
    return [join $lines \n]\n
}

# The CACE testbench of one row: the corner, the block and the project's own bench deck
proc fujis::emit::template {name origin} {
    variable version
    variable parameters
    set parameter [dict get $parameters $name]
    set results [dict get $parameter results]
    set names {}
    dict for {result entry} $results {
        lappend names [list $result [dict get $entry vector]]
    }
    set body [list "* $name, written by $origin" \
        [expr {[dict exists $parameter corner] ? ".include CACE\\{root\\}/../../build/cace/corners/[dict get $parameter corner].spice" \
            : ".include CACE\\{root\\}/../../build/cace/corners/CACE\\{corner\\}.spice"}] \
        ".include CACE\\{DUT_path\\}" \
        ".param vdd=CACE\\{vdd\\}"]
    foreach condition [dict get $parameter conditions] {
        lappend body ".param $condition=CACE\\{$condition\\}"
    }
    lappend body ".include CACE\\{root\\}/benches/[dict get $parameter bench].sp" ".control"
    set row {}
    foreach pair $names {
        lassign $pair result vector
        lappend body "let cace_$result = $vector"
        lappend row "\$&cace_$result"
    }
    lappend body "echo [join $row] > CACE\\{filename\\}_CACE\\{N\\}.data" ".endc"
    set lines [list $version "G {}" "K {}" "V {}" "S {}" "E {}" \
        [format "C {code.sym} 0 0 0 0 {name=CACE only_toplevel=false value=\"\n%s\n\"}" [join $body \n]]]
    return [join $lines \n]\n
}

# Write a set of files only after every one of them has been built
proc fujis::emit::write_all {files} {
    dict for {path text} $files {
        file mkdir [file dirname $path]
        fujis::write_text $path.part $text
    }
    dict for {path text} $files {
        file rename -force $path.part $path
    }
}

# Write the xschem views of a block, and its CACE datasheet when asked
proc fujis::emit {args} {
    set options [fujis::options $args {-xschem "" -cace "" -sizing "" -to ""} fujis::emit]
    set block [dict get $options -xschem]
    if {$block eq ""} {
        error "fujis::emit: -xschem names the block to write, and none was given"
    }
    set sizing_path [expr {[dict get $options -sizing] eq "" ? "designs/$block/sizing.tcl" : [dict get $options -sizing]}]
    set topology [netlist::topology $block]
    set sizing [netlist::read_sizing $sizing_path]
    set origin "fujis::emit -xschem $block[expr {[dict get $options -cace] eq "" ? "" : " -cace [dict get $options -cace]"}] from $sizing_path"

    # Build every view before writing any
    set root [expr {[dict get $options -to] eq "" ? "designs/$block" : [dict get $options -to]}]
    set folder $root/xschem
    set files [dict create \
        $folder/$block.sch [emit::schematic $topology $sizing $origin] \
        $folder/$block.sym [emit::symbol $topology $origin]]
    foreach kind {ac dc tran} {
        dict set files $folder/tb_$kind.sch [emit::testbench $block $kind $origin]
    }
    if {[dict get $options -cace] ne ""} {
        dict set files $root/cace/[dict get $options -cace] [emit::datasheet $topology $origin]
        foreach name [dict keys $emit::parameters] {
            dict set files $root/cace/templates/$name.sch [emit::template $name $origin]
        }
        dict set files $root/benches/sigma.sp [emit::sigma_bench $block $origin]
    }
    emit::write_all $files
    foreach path [dict keys $files] {
        puts "emit: wrote $path"
    }
    return [dict keys $files]
}
