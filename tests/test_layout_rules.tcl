set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "PYTHON_EXE is not set"}]
set rules_script [file join $root scripts layout_rules.py]
set rules_cases [file join $root build tests layout_rules]
set rules_gds [file join $rules_cases cases.gds]
set rules_figures [dict create]

proc layout_rules {gds cell} {
    global python rules_script
    set figures [dict create]
    foreach line [split [exec $python $rules_script $gds $cell] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# one run of the script for each case cell
proc rule_figure {cell name} {
    global rules_gds rules_figures
    if {![dict exists $rules_figures $cell]} {
        dict set rules_figures $cell [layout_rules $rules_gds $cell]
    }
    return [dict get $rules_figures $cell $name]
}

# cases
file delete -force $rules_cases
check "cases: written" {
    exec $python [file join $root tests cases layout_rules_cases.py] $rules_cases
    file exists $rules_gds
} 1

# LU.b
check "lu.b: 19.5 um, tie placed as an instance" {rule_figure lub_near lub_violations} 0
check "lu.b: 19.5 um distance" {rule_figure lub_near lub_worst_um} 19.5 0.02
check "lu.b: 20.5 um" {rule_figure lub_far lub_violations} 1
check "lu.b: 20.5 um distance" {rule_figure lub_far lub_worst_um} 20.5 0.02
check "lu.b: 14.5 um both ways" {rule_figure lub_diagonal lub_violations} 1
check "lu.b: diagonal distance" {rule_figure lub_diagonal lub_worst_um} 20.506 0.02
check "lu.b: two regions" {rule_figure lub_two_far lub_violations} 2
check "lu.b: farther of two" {rule_figure lub_two_far lub_worst_um} 23.0 0.02
check "lu.b: tie butted on one Activ" {rule_figure lub_butted lub_violations} 1
check "lu.b: butted distance" {rule_figure lub_butted lub_worst_um} 28.0 0.02
check "lu.b: n+ in NWell" {rule_figure lub_nwell lub_violations} 0
check "lu.b: n+ in NWell distance" {rule_figure lub_nwell lub_worst_um} 0.0
check "lu.b: p+ in NWell is no tie" {rule_figure lub_pplus_in_nwell lub_violations} 1
check "lu.b: p+ in NWell distance" {rule_figure lub_pplus_in_nwell lub_worst_um} 30.0 0.02
check "lu.b: middle of a tie ring" {rule_figure lub_ring lub_violations} 1
check "lu.b: ring distance" {rule_figure lub_ring lub_worst_um} 48.0 0.02
check "lu.b: no tie" {rule_figure lub_no_tie lub_violations} 1
check "lu.b: no tie distance" {expr {[rule_figure lub_no_tie lub_worst_um] > 1e30}} 1

# wide-metal spacing
check "metal1: 0.21 um" {rule_figure m1_space_021 wide_spacing_metal1} 1
check "metal1: 0.21 um total" {rule_figure m1_space_021 wide_spacing_violations} 1
check "metal1: 0.23 um" {rule_figure m1_space_023 wide_spacing_violations} 0
check "metal1: 0.9 um run" {rule_figure m1_short_run wide_spacing_violations} 0
check "metal1: narrow beside wide" {rule_figure m1_narrow_beside_wide wide_spacing_metal1} 1
check "metal1: narrow lines" {rule_figure m1_narrow wide_spacing_violations} 0
check "metal1: exactly 0.3 um wide" {rule_figure m1_width_030 wide_spacing_violations} 0
check "metal1: wide line alone" {rule_figure m1_alone wide_spacing_violations} 0
check "metal2: 0.23 um" {rule_figure m2_space_023 wide_spacing_metal2} 1
check "metal2: 0.25 um" {rule_figure m2_space_025 wide_spacing_violations} 0
check "metal4: 0.55 um beside 10.5 um" {rule_figure m4_space_055 wide_spacing_metal4} 1
check "metal4: 0.65 um beside 10.5 um" {rule_figure m4_space_065 wide_spacing_violations} 0
check "topmetal2: 4.9 um" {rule_figure tm2_space_49 wide_spacing_topmetal2} 1
check "topmetal2: 5.1 um" {rule_figure tm2_space_51 wide_spacing_violations} 0
check "topmetal2: inductor" {rule_figure tm2_inductor wide_spacing_violations} 0
check "three layers: total" {rule_figure wide_three_layers wide_spacing_violations} 3
check "three layers: metal1" {rule_figure wide_three_layers wide_spacing_metal1} 1
check "three layers: metal2" {rule_figure wide_three_layers wide_spacing_metal2} 1
check "three layers: topmetal2" {rule_figure wide_three_layers wide_spacing_topmetal2} 1
check "three layers: metal3" {rule_figure wide_three_layers wide_spacing_metal3} 0

# bad input
check_error "input: missing file" {layout_rules [file join $rules_cases no_such.gds] lub_near} "*cannot read*no such file*"
check_error "input: truncated GDS" {layout_rules [file join $rules_cases truncated.gds] lub_near} "*cannot read*"
check_error "input: text file" {layout_rules [file join $rules_cases text.gds] lub_near} "*cannot read*"
check_error "input: empty file" {layout_rules [file join $rules_cases empty.gds] lub_near} "*cannot read*"
check_error "input: missing cell" {layout_rules $rules_gds no_such_cell} "*has no cell no_such_cell*"
check_error "input: no rule layers" {layout_rules $rules_gds no_layers} "*none of the layers*"
check_error "input: no arguments" {exec $python $rules_script} "*usage*"
