source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] page.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char liberty.tcl]

namespace eval kit_stage {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stage [file join $root bench kit_stage.sp]
    variable loads {ring cap}

    # sw_cstage ring-neighbour load, fF
    variable load_ff 5.5

    # timing figures of the pages: label, figure name, format
    variable timing_figures {
        "F to Y, Y falling (ps)" fall_ps %.1f
        "F to Y, Y rising (ps)" rise_ps %.1f
        "Energy, Y falling (fJ)" energy_fall_fj %.2f
        "Energy, Y rising (fJ)" energy_rise_fj %.2f
    }

    # Static states: F, R, RST, LD and the Y held. In the hold states LD is low,
    # as on the low load line. In the reset states F and R are the inverse of
    # LD, as for a stage between two neighbours loaded with the opposite value,
    # which is most of the stages in the loaded pattern.
    variable states {
        hold_f0r0_y0 {0 0 0 0 0}
        hold_f0r0_y1 {0 0 0 0 1}
        hold_f1r1_y0 {1 1 0 0 0}
        hold_f1r1_y1 {1 1 0 0 1}
        reset_ld0 {1 1 1 0 0}
        reset_ld1 {0 0 1 1 1}
    }

    # Truth-table steps: RST, LD, F, R and the Y expected at the end of the
    # step. One input of F and R moves at a time, and LD moves while RST is
    # low, where it must not show.
    variable steps {
        {1 0 0 0 0}
        {1 1 0 0 1}
        {0 1 0 0 1}
        {0 0 1 0 0}
        {0 0 1 1 0}
        {0 0 0 1 1}
        {0 0 1 1 1}
        {0 0 1 0 0}
        {0 0 0 0 0}
        {0 1 0 0 0}
        {1 1 0 0 1}
        {1 0 0 1 0}
        {1 1 1 0 1}
        {0 1 1 0 0}
    }
    variable step_s 2e-9

    # A settled Y lies within this share of the supply of its rail.
    variable level_share 0.1

    # bench leakage against the kit Liberty's state leakage, either way
    variable factor 1.25

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable page [file join doc reports kit_stage.rst]

    # sw_rstage runs beside the kit stage in decks of its own, so that the kit
    # stage's figures do not depend on it.
    variable stages {kit kit_stage rstage sw_rstage}
}

# netlist reading

# instances of the stage: {name nets cell} each, in the file's order
proc kit_stage::instances {{path ""}} {
    variable stage
    if {$path eq ""} {
        set path $stage
    }
    if {[catch {open $path} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq "kit_stage"}]
            }
            .ends {
                set inside 0
            }
            x* {
                if {$inside} {
                    lappend found [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    if {[llength $found] == 0} {
        error "$path holds no instance in a subcircuit kit_stage"
    }
    return $found
}

# kit cells of the stage, each once, in the netlist's order
proc kit_stage::cells {instances} {
    set found {}
    foreach instance $instances {
        if {[lindex $instance 2] ni $found} {
            lappend found [lindex $instance 2]
        }
    }
    return $found
}

# ports of each kit cell in the kit's netlist: {cell {port ...}}
proc kit_stage::ports {cells} {
    set path [file join [ngspice::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[catch {open $path} channel]} {
        error "cannot read the kit's cell netlist: $channel"
    }
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach cell $cells {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
            error "the kit's cell netlist has no $cell"
        }
        dict set found $cell [regexp -all -inline {\S+} $ports]
    }
    return $found
}

# area

# {width height} in um of a MACRO in a LEF's text; name is the LEF's in
# messages
proc kit_stage::size {text name cell} {
    if {![regexp "(?:^|\\n)MACRO $cell\\s*\\n(.*?)\\nEND $cell\\M" $text -> body]} {
        error "$name has no MACRO $cell"
    }
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> x y]
            || ![string is double -strict $x] || ![string is double -strict $y]} {
        error "$name gives $cell no readable SIZE"
    }
    list $x $y
}

# {width height area} in um and um2, from the SIZE of each instance's cell in
# the kit's LEF
proc kit_stage::area {instances {lef ""}} {
    if {$lef eq ""} {
        set lef [file join [ngspice::kit] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    }
    if {[catch {open $lef} channel]} {
        error "cannot read $lef: $channel"
    }
    set text [read $channel]
    close $channel

    set width 0.0
    set heights {}
    foreach instance $instances {
        lassign [size $text [file tail $lef] [lindex $instance 2]] x y
        set width [expr {$width + $x}]
        lappend heights $y
    }
    if {[llength [lsort -unique -real $heights]] != 1} {
        error "the cells of the stage have the heights [lsort -unique -real $heights]"
    }
    set height [lindex $heights 0]
    return [list $width $height [expr {$width * $height}]]
}

# LEF of sw_rstage: the committed one, else the one the build wrote
proc kit_stage::rstage_lef {{top ""}} {
    variable root
    if {$top eq ""} {
        set top $root
    }
    foreach path [list [file join lef sw_rstage.lef] [file join build lef sw_rstage.lef]] {
        if {[file exists [file join $top $path]]} {
            return $path
        }
    }
    error "no LEF of sw_rstage: neither lef/sw_rstage.lef nor build/lef/sw_rstage.lef exists"
}

# {width height area path} of sw_rstage from its LEF
proc kit_stage::rstage_area {{top ""}} {
    variable root
    if {$top eq ""} {
        set top $root
    }
    set path [rstage_lef $top]
    if {[catch {open [file join $top $path]} channel]} {
        error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    lassign [size $text $path sw_rstage] width height
    list $width $height [expr {$width * $height}] $path
}

# decks

# The kit stage is also the ring load of sw_rstage, so its file is always
# included.
proc kit_stage::includes {header netlist {rstage ""}} {
    variable stage
    set lines [list ".include \"$header\"" ".include \"$netlist\""]
    if {$rstage ne ""} {
        lappend lines ".include \"$rstage\""
    }
    lappend lines ".include \"$stage\""
}

# instance of a stage on nets F R Y RST LD and its supply; sw_rstage's K
# pins are left open on nets of their own
proc kit_stage::dut {kind name f r y reset load supply} {
    switch -- $kind {
        kit {return "$name $f $r $y $reset $load $supply 0 kit_stage"}
        rstage {return "$name $f $r $y ${name}_ks ${name}_kz $reset $load $supply 0 sw_rstage"}
    }
    error "no stage '$kind': kit or rstage"
}

proc kit_stage::rail {bit} {
    expr {$bit ? "{vdd}" : 0}
}

# F to Y at both loads and the energy of each edge
proc kit_stage::deck {corner header netlist {kind kit} {rstage ""}} {
    variable loads
    variable load_ff
    variable stages

    set lines [list "* [dict get $stages $kind] delays and energies at $corner" \
        {*}[includes $header $netlist $rstage] "" \
        ".param tr=20p" "vdd vdd 0 {vdd}" "" \
        "* R falls at 0.5 ns and F rises at 2 ns: Y falls. R rises at 5 ns and F" \
        "* falls at 7 ns: Y rises. The sources carry F and R inverted." \
        "vreverse reverse_source 0 pwl(0 0 0.5n 0 {0.5n+tr} {vdd} 5n {vdd} {5n+tr} 0)" \
        "vforward forward_source 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 7n 0 {7n+tr} {vdd})"]

    # stages under test
    foreach load $loads {
        lappend lines "" \
            "xforward_$load f_$load forward_source vdd 0 sg13g2_inv_1" \
            "xreverse_$load r_$load reverse_source vdd 0 sg13g2_inv_1" \
            "vstage_$load supply_$load 0 {vdd}" \
            [dut $kind xdut_$load f_$load r_$load y_$load 0 0 supply_$load]
    }
    lappend lines "" "* ring load: the F input of a next stage and the R input of a previous one" \
        "xnext y_ring 0 next_ring 0 0 vdd 0 kit_stage" \
        "xprevious 0 y_ring previous_ring 0 0 vdd 0 kit_stage" \
        "" "* fixed load, the ring-neighbour load of sw_cstage" \
        "cload y_cap 0 ${load_ff}f"

    # A 5 ps step moved the delays by at most 0.2 ps and the energies by 0.2 %
    # against 1 ps at tt, in a quarter of the time.
    lappend lines "" ".control" "tran 5p 10n" "let supply = v(vdd)\[0\]" "let half = supply / 2" \
        "" "* Each energy window runs from 300 ps before the F crossing that causes" \
        "* the Y edge to 1 ns after the Y crossing. The R edges must fall outside" \
        "* both, which the clear figures show." \
        "let lead = 3e-10" "let tail = 1e-9"
    foreach load $loads {
        lappend lines "" "* $load load" \
            "meas tran ${load}_fall trig v(f_$load) val=\$&half rise=1 targ v(y_$load) val=\$&half fall=1" \
            "meas tran ${load}_rise trig v(f_$load) val=\$&half fall=1 targ v(y_$load) val=\$&half rise=1" \
            "meas tran ${load}_f_rise_at when v(f_$load)=\$&half rise=1" \
            "meas tran ${load}_f_fall_at when v(f_$load)=\$&half fall=1" \
            "meas tran ${load}_r_fall_at when v(r_$load)=\$&half fall=1" \
            "meas tran ${load}_r_rise_at when v(r_$load)=\$&half rise=1" \
            "let ${load}_fall_from = ${load}_f_rise_at - lead" \
            "let ${load}_fall_to = ${load}_f_rise_at + ${load}_fall + tail" \
            "let ${load}_rise_from = ${load}_f_fall_at - lead" \
            "let ${load}_rise_to = ${load}_f_fall_at + ${load}_rise + tail" \
            "meas tran ${load}_charge_fall integ i(vstage_$load) from=\$&${load}_fall_from to=\$&${load}_fall_to" \
            "meas tran ${load}_charge_rise integ i(vstage_$load) from=\$&${load}_rise_from to=\$&${load}_rise_to" \
            "let ${load}_fall_ps = ${load}_fall * 1e12" \
            "let ${load}_rise_ps = ${load}_rise * 1e12" \
            "let ${load}_energy_fall_fj = -${load}_charge_fall * supply * 1e15" \
            "let ${load}_energy_rise_fj = -${load}_charge_rise * supply * 1e15" \
            "let ${load}_clear_before_ps = (${load}_fall_from - ${load}_r_fall_at) * 1e12" \
            "let ${load}_clear_between_ps = (${load}_r_rise_at - ${load}_fall_to) * 1e12" \
            "let ${load}_clear_after_ps = (${load}_rise_from - ${load}_r_rise_at) * 1e12"
        foreach name [load_names $load] {
            lappend lines "print $name"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Leakage of every static state, one operating point each on one instance:
# the stage's own supply, and the gate current that its inputs draw from the
# rails that hold them, which a neighbour's supply gives in a ring.
# With several instances in one circuit ngspice fell back to gmin stepping
# and lost the .nodeset, so that every hold state settled with Y high.
proc kit_stage::leak_deck {corner header netlist {kind kit} {rstage ""}} {
    variable states
    variable stages
    set nodeset "v(y)={held*vdd}"
    if {$kind eq "kit"} {
        append nodeset " v(xdut.yc)={held*vdd}"
    }
    set lines [list "* [dict get $stages $kind] leakage at $corner" {*}[includes $header $netlist $rstage] "" \
        ".param forward=0 reverse=0 reset=0 load=0 held=0" \
        "vleak supply 0 {vdd}" \
        "vforward f 0 {forward*vdd}" \
        "vreverse r 0 {reverse*vdd}" \
        "vreset rst 0 {reset*vdd}" \
        "vload ld 0 {load*vdd}" \
        [dut $kind xdut f r y rst ld supply] \
        ".nodeset $nodeset" "" ".control"]
    dict for {state setting} $states {
        lassign $setting f r reset load held
        lappend lines "alterparam forward=$f" "alterparam reverse=$r" "alterparam reset=$reset" \
            "alterparam load=$load" "alterparam held=$held" "reset" "op" \
            "let level_${state}_v = v(y)" \
            "let supply_${state}_pw = -i(vleak) * v(supply) * 1e12" \
            "let input_${state}_pw = -(i(vforward) * v(f) + i(vreverse) * v(r) + i(vreset) * v(rst) + i(vload) * v(ld)) * 1e12" \
            "print level_${state}_v" "print supply_${state}_pw" "print input_${state}_pw"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc kit_stage::load_names {load} {
    list ${load}_fall_ps ${load}_rise_ps ${load}_energy_fall_fj ${load}_energy_rise_fj \
        ${load}_clear_before_ps ${load}_clear_between_ps ${load}_clear_after_ps
}

# every figure the delay deck prints, in print order
proc kit_stage::names {} {
    variable loads
    set names {}
    foreach load $loads {
        lappend names {*}[load_names $load]
    }
    return $names
}

proc kit_stage::leak_names {} {
    variable states
    set names {}
    foreach state [dict keys $states] {
        lappend names level_${state}_v supply_${state}_pw input_${state}_pw
    }
    return $names
}

# truth-table transient, one step every step_s
proc kit_stage::truth_deck {title includes {kind kit}} {
    variable steps
    variable step_s
    variable stages

    set lines [list "* [dict get $stages $kind] truth table, $title" {*}$includes "" \
        ".param tr=20p" "vdd vdd 0 {vdd}"]
    foreach pin {rst ld f r} column {0 1 2 3} {
        set points [list 0 [rail [lindex $steps 0 $column]]]
        set index 0
        foreach step $steps {
            set value [lindex $step $column]
            set before [lindex $points end]
            if {[rail $value] ne $before} {
                set at [format %.6g [expr {$index * $step_s + 100e-12}]]
                lappend points $at $before "{$at+tr}" [rail $value]
            }
            incr index
        }
        lappend lines "v$pin $pin 0 pwl([join $points])"
    }
    lappend lines [dut $kind xdut f r y rst ld vdd] "" \
        ".control" "tran 10p [format %.6g [expr {[llength $steps] * $step_s}]]"
    for {set index 0} {$index < [llength $steps]} {incr index} {
        set at [format %.6g [expr {($index + 1) * $step_s - 50e-12}]]
        lappend lines "meas tran step_$index find v(y) at=$at" "let step_${index}_v = step_$index" \
            "print step_${index}_v"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc kit_stage::truth_names {} {
    variable steps
    set names {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lappend names step_${index}_v
    }
    return $names
}

# output reading

# Each name printed once as a finite number; an ngspice error voids the run.
proc kit_stage::values {output names} {
    variable number
    ngspice::check $output
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*)$} $line -> name text] || $name ni $names} {
            continue
        }
        set text [string trim $text]
        if {[dict exists $values $name]} {
            error "$name printed twice"
        }
        if {![regexp $number $text]} {
            error "$name printed as '$text'"
        }
        dict set values $name [scan $text %g]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "no [join $missing {, }] in the output"
    }
    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [dict get $values $name]
    }
    return $ordered
}

# steps whose Y is not at the expected rail
proc kit_stage::truth_check {values vdd} {
    variable steps
    variable level_share
    set wrong {}
    set index 0
    foreach step $steps {
        set expected [lindex $step 4]
        set level [dict get $values step_${index}_v]
        if {abs($level - $expected * $vdd) > $level_share * $vdd} {
            lassign $step reset load f r
            lappend wrong "step $index (RST $reset, LD $load, F $f, R $r): Y at\
                [format %.3f $level] V, expected [lindex {low high} $expected]"
        }
        incr index
    }
    return $wrong
}

# Figures of one corner: each state's Y must sit at its rail, and each R edge
# outside the energy windows.
proc kit_stage::figures {values vdd} {
    variable states
    variable loads
    variable level_share

    dict for {state setting} $states {
        set held [lindex $setting 4]
        set level [dict get $values level_${state}_v]
        if {abs($level - $held * $vdd) > $level_share * $vdd} {
            error "state $state: Y settled at [format %.3f $level] V, not [lindex {low high} $held]"
        }
    }
    foreach load $loads {
        foreach side {before between after} {
            set clear [dict get $values ${load}_clear_${side}_ps]
            if {$clear <= 0} {
                error "an R edge of the $load load lies [format %.1f [expr {-$clear}]] ps inside an energy window"
            }
        }
        foreach name [load_names $load] {
            if {[string match *_ps $name] && ![string match *clear* $name] && [dict get $values $name] <= 0} {
                error "$name is [dict get $values $name], not a delay"
            }
        }
    }

    set supply [dict create]
    set leakage [dict create]
    foreach state [dict keys $states] {
        set own [dict get $values supply_${state}_pw]
        if {$own <= 0} {
            error "state $state: the stage's supply delivers $own pW"
        }
        dict set supply $state $own
        dict set leakage $state [expr {$own + [dict get $values input_${state}_pw]}]
    }
    dict create values $values supply $supply leakage $leakage worst [ngspice::largest $leakage]
}

# Liberty cross-check

# A Liberty function or when condition: names, !, * or &, + or |, and
# parentheses. values gives each name 0 or 1.
proc kit_stage::logic {expression values} {
    set tcl ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!*&+|()]|\S} $expression] {
        switch -- $token {
            ! - ( - ) {append tcl $token}
            * - & {append tcl " && "}
            + - | {append tcl " || "}
            default {
                if {![regexp {^[A-Za-z_]} $token]} {
                    error "cannot read '$token' in '$expression'"
                }
                if {![dict exists $values $token]} {
                    error "'$expression' names $token, which has no value"
                }
                append tcl [dict get $values $token]
            }
        }
    }
    if {[catch {expr $tcl} result]} {
        error "cannot evaluate '$expression'"
    }
    return [expr {$result ? 1 : 0}]
}

# The logic value of every pin of every instance in one state: {instance
# {pin value}}. Each cell's output follows from its Liberty function once its
# inputs are known; an output that meets a net already known must agree with
# it, or the state is no state of the stage.
proc kit_stage::resolve {library instances ports setting} {
    lassign $setting f r reset load held
    set nets [dict create F $f R $r RST $reset LD $load Y $held VSS 0 VDD 1]
    foreach instance $instances {
        lassign $instance name connections cell
        if {[llength $connections] != [llength [dict get $ports $cell]]} {
            error "$name has [llength $connections] nets, and $cell has [llength [dict get $ports $cell]] ports"
        }
    }

    set pending $instances
    while {[llength $pending]} {
        set left {}
        foreach instance $pending {
            lassign $instance name connections cell
            set inputs [dict create]
            set output ""
            set ready 1
            foreach port [dict get $ports $cell] net $connections {
                if {$port in {VDD VSS}} continue
                set group [libread::pin $library $cell $port]
                if {[libread::attribute $group direction] eq "output"} {
                    set output [list $port $net [libread::attribute $group function]]
                } elseif {[dict exists $nets $net]} {
                    dict set inputs $port [dict get $nets $net]
                } else {
                    set ready 0
                }
            }
            if {!$ready} {
                lappend left $instance
                continue
            }
            lassign $output port net function
            set value [logic $function $inputs]
            if {[dict exists $nets $net] && [dict get $nets $net] != $value} {
                error "$name drives $net to $value against its held [dict get $nets $net]"
            }
            dict set nets $net $value
        }
        if {[llength $left] == [llength $pending]} {
            error "the instances [join [lmap instance $left {lindex $instance 0}] {, }] have inputs that no state gives"
        }
        set pending $left
    }

    set pins [dict create]
    foreach instance $instances {
        lassign $instance name connections cell
        foreach port [dict get $ports $cell] net $connections {
            if {$port ni {VDD VSS}} {
                dict set pins $name $port [dict get $nets $net]
            }
        }
    }
    return $pins
}

# the kit Liberty's leakage of one cell with its pins at these values, pW:
# the one leakage_power group whose when holds
proc kit_stage::cell_leakage {library cell pins} {
    set found {}
    foreach group [libread::groups [libread::cell $library $cell] leakage_power] {
        if {[logic [libread::attribute $group when] $pins]} {
            lappend found [libread::number [libread::attribute $group value] "leakage of $cell"]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] leakage_power groups of $cell hold for [dict get $pins]"
    }
    return [lindex $found 0]
}

# {state pW}: the sum over the instances of their state leakage, and the sum of
# their cell_leakage_power under the name cells
proc kit_stage::liberty_leakage {path instances} {
    variable states
    set cells [cells $instances]
    set library [libread::load $path $cells]
    libread::check_units $library
    set ports [ports $cells]

    set result [dict create]
    set total 0.0
    foreach instance $instances {
        set total [expr {$total + [libread::leakage $library [lindex $instance 2]]}]
    }
    dict set result cells $total
    dict for {state setting} $states {
        set pins [resolve $library $instances $ports $setting]
        set sum 0.0
        foreach instance $instances {
            lassign $instance name - cell
            set sum [expr {$sum + [cell_leakage $library $cell [dict get $pins $name]]}]
        }
        dict set result $state $sum
    }
    return $result
}

# Largest ratio of bench to Liberty, or the inverse, over the states; past the
# factor the bench or the reading is wrong.
proc kit_stage::leakage_check {bench liberty} {
    variable factor
    set largest 1.0
    set outside {}
    dict for {state ours} $bench {
        set theirs [dict get $liberty $state]
        if {$ours <= 0 || $theirs <= 0} {
            error "state $state: leakage $ours pW against $theirs pW from the Liberty"
        }
        set ratio [expr {max($ours / $theirs, $theirs / $ours)}]
        set largest [expr {max($largest, $ratio)}]
        if {$ratio > $factor} {
            lappend outside "$state [format %.4g $ours] pW against [format %.4g $theirs] pW"
        }
    }
    if {[llength $outside]} {
        error "leakage against the kit Liberty beyond a factor of $factor: [join $outside {; }]"
    }
    return $largest
}

# runs

proc kit_stage::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the extracted kit cells in one file
proc kit_stage::netlist {path} {
    variable root
    set text ""
    foreach cell [cells [instances]] {
        set source [file join $root build extracted $cell.spice]
        if {[catch {open $source} channel]} {
            error "cannot read [file join build extracted $cell.spice]: make kit_stage extracts the kit cells"
        }
        append text [read $channel] \n
        close $channel
    }
    write $path $text
}

# sw_rstage's extracted netlist
proc kit_stage::rstage_netlist {} {
    variable root
    set path [file join $root build extracted sw_rstage.spice]
    if {![file readable $path]} {
        error "cannot read [file join build extracted sw_rstage.spice]: make rstage extracts sw_rstage"
    }
    return $path
}

# Figures of one stage at one corner from its three runs, named by prefix:
# the truth table first, then delay, energy and leakage.
proc kit_stage::stage_figures {corner folder outputs prefix vdd} {
    if {[catch {truth_check [values [dict get $outputs ${prefix}truth] [truth_names]] $vdd} wrong]} {
        error "$corner truth table: $wrong, see [file join $folder ${prefix}truth ${prefix}truth.log]"
    }
    if {[llength $wrong]} {
        error "$corner truth table: [join $wrong {; }]"
    }

    set values [dict create]
    foreach name {measure leak} list {names leak_names} {
        if {[catch {values [dict get $outputs $prefix$name] [$list]} read]} {
            error "$corner: $read, see [file join $folder $prefix$name $prefix$name.log]"
        }
        set values [dict merge $values $read]
    }
    if {[catch {figures $values $vdd} figures]} {
        error "$corner: $figures, see [file join $folder]"
    }
    return $figures
}

# One run folder a corner with a folder for each deck, all side by side.
# Returns {corner figures}, with sw_rstage's under the key rstage.
proc kit_stage::measure {corners} {
    variable root
    set decks {truth measure leak}
    set rstage_decks [lmap name $decks {string cat rstage_ $name}]
    set rstage [rstage_netlist]
    set runs {}
    foreach corner $corners {
        set folder [file join $root build kit_stage $corner]
        file delete -force $folder
        foreach name [concat $decks $rstage_decks] {
            file mkdir [file join $folder $name]
        }
        set header [file join $folder header.spice]
        write $header [ngspice::header $corner]\n
        set netlist [file join $folder netlist.spice]
        netlist $netlist
        write [file join $folder truth truth.cir] [truth_deck "extracted cells at $corner" [includes $header $netlist]]
        write [file join $folder measure measure.cir] [deck $corner $header $netlist]
        write [file join $folder leak leak.cir] [leak_deck $corner $header $netlist]
        write [file join $folder rstage_truth rstage_truth.cir] \
            [truth_deck "extracted cells at $corner" [includes $header $netlist $rstage] rstage]
        write [file join $folder rstage_measure rstage_measure.cir] [deck $corner $header $netlist rstage $rstage]
        write [file join $folder rstage_leak rstage_leak.cir] [leak_deck $corner $header $netlist rstage $rstage]
        foreach name [concat $decks $rstage_decks] {
            lappend runs [list [file join $folder $name] $name.cir]
        }
    }
    set results [ngspice::pool $runs [expr {min([llength $runs], [ngspice::workers])}]]

    set instances [instances]
    set found [dict create]
    foreach corner $corners {
        set folder [file join $root build kit_stage $corner]
        set vdd [dict get [ngspice::corners] $corner supply]
        set outputs [dict create]
        set cpu [dict create kit 0.0 rstage 0.0]
        foreach name [concat $decks $rstage_decks] {
            lassign [dict get $results [file join $folder $name]] output seconds
            dict set outputs $name $output
            set kind [expr {$name in $rstage_decks ? "rstage" : "kit"}]
            dict set cpu $kind [expr {[dict get $cpu $kind] + $seconds}]
        }
        set figures [stage_figures $corner $folder $outputs "" $vdd]
        set rstage_figures [stage_figures "$corner sw_rstage" $folder $outputs rstage_ $vdd]

        # Liberty cross-check
        set setting [dict get [ngspice::corners] $corner]
        set library [liberty::kit_file [ngspice::kit] [dict get $setting supply] [dict get $setting temperature]]
        set liberty [liberty_leakage $library $instances]
        dict set figures liberty $liberty
        dict set figures library [file tail $library]
        dict set figures xcheck [leakage_check [dict get $figures leakage] [dict remove $liberty cells]]
        dict set figures cpu [dict get $cpu kit]
        dict set rstage_figures cpu [dict get $cpu rstage]
        dict set figures rstage $rstage_figures
        dict set found $corner $figures
    }
    return $found
}

# report

proc kit_stage::report {corner figures} {
    variable loads
    set lines {}
    foreach load $loads {
        foreach name [lrange [load_names $load] 0 3] {
            lappend lines [format "%s %s = %.4g" $corner $name [dict get $figures values $name]]
        }
    }
    dict for {state value} [dict get $figures leakage] {
        lappend lines [format "%s leak_%s_pw = %.4g (stage supply %.4g)" $corner $state $value \
            [dict get $figures supply $state]]
    }
    set worst [dict get $figures worst]
    lappend lines "$corner leak_worst = $worst" \
        [format "%s leak_worst_pw = %.4g" $corner [dict get $figures leakage $worst]] \
        [format "%s liberty_cells_pw = %.4g" $corner [dict get $figures liberty cells]] \
        [format "%s leak_xcheck_ratio = %.3f" $corner [dict get $figures xcheck]] \
        [format "%s cpu_s = %.1f" $corner [dict get $figures cpu]]

    # sw_rstage
    set rstage [dict get $figures rstage]
    foreach load $loads {
        foreach name [lrange [load_names $load] 0 3] {
            lappend lines [format "%s rstage_%s = %.4g" $corner $name [dict get $rstage values $name]]
        }
    }
    set worst [dict get $rstage worst]
    lappend lines "$corner rstage_leak_worst = $worst" \
        [format "%s rstage_leak_worst_pw = %.4g" $corner [dict get $rstage leakage $worst]] \
        [format "%s rstage_cpu_s = %.1f" $corner [dict get $rstage cpu]]
    return [join $lines \n]
}

# Rows of the comparison, {figure corner kit_stage sw_rstage ratio}: area,
# then each corner's delays, energies and worst leakage.
proc kit_stage::comparison {corners results area rstage_area} {
    variable load_ff
    variable timing_figures
    set rows {}
    foreach {label kit ours} [list "Area (um2)" [lindex $area 2] [lindex $rstage_area 2] \
            "Width (um)" [lindex $area 0] [lindex $rstage_area 0]] {
        lappend rows [list $label all [format %.2f $kit] [format %.2f $ours] [ratio $kit $ours $label]]
    }
    foreach corner $corners {
        set kit [dict get $results $corner]
        set rstage [dict get $kit rstage]
        foreach {label name format} $timing_figures {
            foreach load {ring cap} load_label [list "kit ring load" "$load_ff fF"] {
                set theirs [dict get $kit values ${load}_$name]
                set ours [dict get $rstage values ${load}_$name]
                lappend rows [list "$label, $load_label" $corner [format $format $theirs] [format $format $ours] \
                    [ratio $theirs $ours "$label at $corner"]]
            }
        }
        set theirs [dict get $kit leakage [dict get $kit worst]]
        set ours [dict get $rstage leakage [dict get $rstage worst]]
        lappend rows [list "Leakage, worst state (pW)" $corner [format %.1f $theirs] [format %.1f $ours] \
            [ratio $theirs $ours "leakage at $corner"]]
    }
    return $rows
}

# sw_rstage over the kit stage
proc kit_stage::ratio {kit ours what} {
    if {$kit <= 0} {
        error "$what of the kit stage is $kit, which nothing can be compared with"
    }
    format %.3f [expr {$ours / double($kit)}]
}

proc kit_stage::state_label {state} {
    variable states
    lassign [dict get $states $state] f r reset load held
    if {$reset} {
        return "RST 1, LD $load (F $f, R $r)"
    }
    return "hold, F $f, R $r, Y $held"
}

proc kit_stage::page_text {corners results area command revision rstage_area rstage_source} {
    variable states
    variable load_ff
    variable timing_figures
    variable factor
    lassign $area width height square

    set corner_rows {}
    foreach corner $corners {
        set setting [dict get [ngspice::corners] $corner]
        lappend corner_rows [list $corner mos_[dict get $setting process] [dict get $setting supply] \
            [dict get $setting temperature] [dict get $results $corner library]]
    }

    set timing_rows {}
    foreach {label name format} $timing_figures {
        foreach load {ring cap} load_label [list "kit ring load" "$load_ff fF"] {
            set row [list "$label, $load_label"]
            foreach corner $corners {
                lappend row [format $format [dict get $results $corner values ${load}_$name]]
            }
            lappend timing_rows $row
        }
    }

    set leak_rows {}
    foreach corner $corners {
        foreach state [dict keys $states] {
            set total [dict get $results $corner leakage $state]
            set own [dict get $results $corner supply $state]
            set theirs [dict get $results $corner liberty $state]
            lappend leak_rows [list $corner [state_label $state] [format %.1f $own] \
                [format %.1f [expr {$total - $own}]] [format %.1f $total] [format %.1f $theirs] \
                [format %.3f [expr {$total / $theirs}]]]
        }
    }
    set summary_rows {}
    foreach corner $corners {
        set worst [dict get $results $corner worst]
        lappend summary_rows [list $corner [state_label $worst] \
            [format %.1f [dict get $results $corner leakage $worst]] \
            [format %.1f [dict get $results $corner liberty cells]] \
            [format %.3f [dict get $results $corner xcheck]] \
            [format %.1f [dict get $results $corner cpu]]]
    }

    set title "Kit reference stage"
    set lines [list ".. Generated by $command; do not edit." "" \
        $title [string repeat = [string length $title]] "" \
        [page::wrap "The kit reference stage is the C-element ring stage with reset and\
            load built from five sg13g2_stdcell cells of the smallest drive, as the\
            plan fixes it for the kit ring of the leak bench: sg13g2_inv_1 makes Fb\
            from F, sg13g2_nand2_1 makes NAND(Fb, R), sg13g2_o21ai_1 makes\
            NOT((Fb + R) Y), a second sg13g2_nand2_1 combines the two into\
            Yc = Fb R + (Fb + R) Y, and sg13g2_mux2_1 gives Y = RST ? LD : Yc. It is\
            the area and speed reference for sw_rstage. bench/kit_stage.sp holds it\
            as the subcircuit kit_stage."] "" \
        [page::wrap "Written by $command at commit $revision. The bench runs on the kit\
            cells as signoff extract writes them, with three ngspice runs at each\
            corner, all side by side: the truth table, the transient for delay and\
            energy, and the operating points for leakage. sw_rstage has three runs\
            of its own beside them, so that its presence leaves the kit stage's\
            figures as they are. Before any figure is\
            taken, the truth table must pass: with RST low Y falls on F\
            high and R low, rises on F low and R high, and holds in the other two\
            input states with either Y; with RST high Y follows LD whatever F and R\
            do."] "" \
        "Corners" "-------" "" \
        [page::table {Corner Section {VDD (V)} {Temperature (C)} {Kit Liberty}} $corner_rows] "" \
        "Area" "----" "" \
        [page::wrap "The width is the sum of the SIZE widths of the five cells in the\
            kit's LEF, sg13g2_stdcell.lef: [format %.2f $width] um at a row height of\
            [format %.2f $height] um, [format %.2f $square] um2."] "" \
        "Delay and energy" "----------------" "" \
        [page::wrap "A kit inverter shapes each of F and R. R settles 1.5 ns before F\
            rises (Y falls) and 2 ns before F falls (Y rises), and delays run between\
            the VDD/2 crossings of F and Y. The kit ring load is the F input of a next\
            kit_stage and the R input of a previous one on Y; the fixed load is a\
            $load_ff fF capacitor, the ring-neighbour load of sw_cstage. The energy of\
            an edge is the charge that the stage's own supply delivers, times VDD,\
            from 300 ps before the F crossing to 1 ns after the Y crossing; no R edge\
            falls inside either window and nothing is subtracted."] "" \
        [page::table [list Figure {*}$corners] $timing_rows] "" \
        "Leakage" "-------" "" \
        [page::wrap "In each static state F, R, RST and LD sit at the rails and Y is set by\
            .nodeset, one operating point a state. In the hold states LD is low. In the\
            reset states F and R are the inverse of LD, as between two neighbours\
            loaded with the opposite value. The stage column is the power of the\
            stage's own supply; the inputs column is the gate current that F, R,\
            RST and LD draw from the rails that hold them, times VDD, which a\
            neighbour or a tie cell supplies in a ring. The leakage is their sum, and\
            the worst state is picked on it."] "" \
        [page::wrap "The Liberty column is the cross-check: the sum over the five cells of\
            the kit Liberty's leakage_power for the state that each cell's pins\
            take, found from the cells' Liberty functions. The kit counts the gate\
            current of a cell's inputs in that cell's leakage, so it compares with\
            the sum, not with the stage column. The bench fails when a state's sum\
            and the Liberty differ by more than a factor of $factor either way."] "" \
        [page::table {Corner State {Stage (pW)} {Inputs (pW)} {Leakage (pW)} {Liberty (pW)} \
            {Leakage over Liberty}} $leak_rows] "" \
        [page::wrap "The summary gives the worst state, the sum of the five cells'\
            cell_leakage_power, which is each cell's own mean over its states, and\
            the largest ratio of the bench to the Liberty or its inverse."] "" \
        [page::table {Corner {Worst state} {Worst (pW)} {Sum of cell_leakage_power (pW)} \
            {Largest ratio} {CPU (s)}} $summary_rows] ""]

    # sw_rstage against the kit stage
    lassign $rstage_area rstage_width rstage_height rstage_square rstage_lef
    set netlist [expr {$rstage_source eq "extracted"
        ? "its netlist as signoff extract writes it"
        : "xschem's schematic netlist, standing in for its extraction"}]
    set worst_states {}
    foreach corner $corners {
        lappend worst_states "at $corner the kit stage leaks most in\
            [state_label [dict get $results $corner worst]] and sw_rstage in\
            [state_label [dict get $results $corner rstage worst]]"
    }
    set rstage_cpu {}
    foreach corner $corners {
        set seconds [format %.1f [dict get $results $corner rstage cpu]]
        lappend rstage_cpu [expr {[llength $rstage_cpu] ? "$seconds s at $corner" : "$seconds s of CPU at $corner"}]
    }
    lappend lines "sw_rstage against the kit stage" "-------------------------------" "" \
        [page::wrap "sw_rstage runs the same three decks at the same loads: the truth table,\
            which it must pass before any figure is taken, the delays and energies\
            with its KS and KZ pins open, and the operating points of the same six\
            states. It runs on $netlist. Its area is the SIZE in $rstage_lef,\
            [format %.2f $rstage_width] um by [format %.2f $rstage_height] um. Its\
            leakage is taken as the kit stage's is, and the worst of the six states\
            is compared; [join $worst_states {, and }]. The ratio is sw_rstage's\
            figure over the kit stage's. Its three runs took [join $rstage_cpu { and }]."] "" \
        [page::table {Figure Corner kit_stage sw_rstage {sw_rstage over kit_stage}} \
            [comparison $corners $results $area $rstage_area]] ""
    return [join $lines \n]
}

proc kit_stage::main {arguments} {
    variable root
    variable page
    set settings [ngspice::report_arguments bench/kit_stage.tcl $arguments]

    # Read the commit first: the page written below would make it read as
    # changed.
    set revision [page::revision]
    set corners [dict get $settings corners]
    set area [area [instances]]
    puts [format "area_um2 = %.2f (width %.2f um)" [lindex $area 2] [lindex $area 0]]
    set rstage_area [rstage_area]
    puts [format "rstage_area_um2 = %.2f (width %.2f um, from %s)" [lindex $rstage_area 2] \
        [lindex $rstage_area 0] [lindex $rstage_area 3]]
    set rstage_source [ngspice::netlist_source [rstage_netlist]]
    set results [measure $corners]
    foreach corner $corners {
        puts [report $corner [dict get $results $corner]]
    }

    if {[dict get $settings report]} {
        set command "make kit_stage"
        if {$corners ne [dict keys [ngspice::corners]]} {
            set command "tclsh bench/kit_stage.tcl -report -corners \"$corners\""
        }
        write [file join $root $page] [page_text $corners $results $area "``$command``" $revision \
            $rstage_area $rstage_source]\n
        puts "wrote $page"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kit_stage::main $::argv} message]} {
        puts stderr "kit_stage: $message"
        exit 1
    }
    exit 0
}
