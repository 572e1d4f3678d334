# Waveform tables written by ngspice wrdata, and level crossings

namespace eval wave {}

# Read a table written with wr_singlescale and wr_vecnames set. Returns a dict
# from each column's name to its list of values. Any short, empty or
# non-numeric row is an error, never a silent skip.
proc wave::load {path} {
    if {![file readable $path]} {
        error "wave: no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wave: $path has no header of column names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wave: $path row $row has [llength $fields] fields, expected [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "wave: $path row $row has a non-numeric field '$field'"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Column by name, failing when the file lacks it
proc wave::column {columns name} {
    if {![dict exists $columns $name]} {
        error "wave: no column '$name' (have [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Times at which values cross level, linearly interpolated. edge is rise,
# fall or both.
proc wave::crossings {times values level {edge rise}} {
    if {[llength $times] != [llength $values]} {
        error "wave: time and value lists differ in length"
    }
    if {$edge ni {rise fall both}} {
        error "wave: edge must be rise, fall or both, not '$edge'"
    }
    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previousValue < $level && $value >= $level}]
        set falling [expr {$previousValue > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set fraction [expr {($level - $previousValue) / double($value - $previousValue)}]
            lappend result [expr {$previousTime + $fraction * ($time - $previousTime)}]
        }
        set previousTime $time
        set previousValue $value
    }
    return $result
}

# Difference of two columns, sample by sample
proc wave::difference {first second} {
    if {[llength $first] != [llength $second]} {
        error "wave: columns differ in length"
    }
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# First key that does not rise above the one before it, or "" for a sorted list
proc wave::unsorted {keys} {
    set previous {}
    foreach key $keys {
        if {$previous ne "" && $key <= $previous} {
            return $key
        }
        set previous $key
    }
    return ""
}

# Value at the key within tolerance of target, or "" where there is none
proc wave::at {keys values target tolerance} {
    foreach key $keys value $values {
        if {abs($key - $target) < $tolerance} {
            return $value
        }
    }
    return ""
}
