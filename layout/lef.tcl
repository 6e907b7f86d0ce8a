# ----------------------------------------------------------------------------
# lef.tcl : Magic LEF abstract of a drawn cell
# ----------------------------------------------------------------------------

set cell      $::env(LEF_CELL)
set gds       build/layout/$cell.gds
set schematic build/netlist/$cell.spice
set out       build/lef/$cell.lef

# Ports from the schematic
# The GDS keeps its labels as plain text, so every port is made again from
# the .subckt line and its PININFO, in the schematic's order.
set ports {}
set directions {}
set file [open $schematic]
foreach line [split [read $file] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
        set ports [lrange $fields 2 end]
    } elseif {[lindex $fields 0] eq "*.PININFO" && $ports ne {}} {
        foreach pin [lrange $fields 1 end] {
            lassign [split $pin :] name kind
            dict set directions $name $kind
        }
        break
    }
}
close $file
if {$ports eq {}} {
    puts "lef: no subcircuit $cell in $schematic"
    quit -noprompt
}

# Layout
gds readonly true
gds read $gds
load $cell -silent
select top cell

# ============================================================================
# Pins
# ============================================================================
set classes {I input O output B inout}
set number 0
foreach port $ports {
    incr number
    box values -1 -1 -1 -1
    findlabel $port
    if {[box values] eq {-1 -1 -1 -1}} {
        puts "lef: no label $port in $gds"
        quit -noprompt
    }
    port make $number
    set kind B
    if {[dict exists $directions $port]} { set kind [dict get $directions $port] }
    port class [dict get $classes $kind]
    if {[string match vdd* $port]} {
        port use power
    } elseif {[string match vss* $port]} {
        port use ground
    } else {
        port use signal
    }
}

# ============================================================================
# Abstract
# ============================================================================
select top cell
file mkdir [file dirname $out]
lef write $out
puts "$cell: $number pins, [box size] um"
quit -noprompt
