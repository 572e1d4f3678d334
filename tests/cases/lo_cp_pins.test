# lo_cp's ports are labelled on its boundary
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts pin_edges.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set ports {vdd vss iref up upb dn dnb out dum}

proc edges {gds args} {
    global python script
    set status [catch {exec $python $script $gds 1.0 {*}$args 2>@1} output]
    return [list $status $output]
}

# A 10 x 10 um cell with a label 0.5 um inside its left edge and one 3 um in
proc sample {} {
    global python
    set path [file join [temporaryDirectory] pins.gds]
    exec $python -c [join [list \
        "import klayout.db as db" \
        "layout = db.Layout(); top = layout.create_cell('pins')" \
        "metal = layout.layer(68, 20); label = layout.layer(68, 5)" \
        "top.shapes(metal).insert(db.DBox(0, 0, 10, 10))" \
        "top.shapes(label).insert(db.DText('edge', 0.5, 5))" \
        "top.shapes(label).insert(db.DText('inside', 3, 5))" \
        "layout.write('$path')"] \n]
    return $path
}

test edge-found {a label within 1 um of the edge passes} -body {
    lindex [edges [sample] edge] 0
} -result 0

test inside-caught {a label 3 um inside fails} -body {
    lindex [edges [sample] edge inside] 0
} -result 1

test missing-caught {a port without a label fails} -body {
    lindex [edges [sample] absent] 0
} -result 1

test lo_cp-ports {every port of the drawn lo_cp within 1 um of its boundary} -body {
    edges [file join $root build lo_cp.gds] {*}$ports
} -match glob -result {0 *}

file delete [file join [temporaryDirectory] pins.gds]
cleanupTests
