set root [file dirname [file dirname [file normalize [info script]]]]

proc subckt_ports {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" [string trim $line] -> pins]} {
            return [regexp -all -inline {\S+} $pins]
        }
    }
    error "no subcircuit $name in $path"
}

# labels and metal3, metal4 rectangles of a drawn cell, in um
proc read_mag {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set scale 0.01
    set layer ""
    set shapes [dict create]
    set labels [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            magscale {set scale [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]}
            << {set layer [lindex $words 1]}
            rect {
                set box [lmap value [lrange $words 1 4] {expr {$value * $scale}}]
                dict lappend shapes $layer $box
            }
            ?label {
                set numbers [lsearch -all -inline -regexp [lrange $words 2 end] {^-?\d+$}]
                set box [lmap value [lrange $numbers 0 3] {expr {$value * $scale}}]
                dict set labels [lindex $words end] [list [lindex $words 1] {*}$box]
            }
        }
    }
    return [dict create shapes $shapes labels $labels]
}

proc shapes_of {cell layers} {
    set boxes {}
    foreach layer $layers {
        if {[dict exists $cell shapes $layer]} {lappend boxes {*}[dict get $cell shapes $layer]}
    }
    return $boxes
}

# top of the metal3 column that runs through a point
proc column_top {cell x y} {
    set boxes [shapes_of $cell {metal3 via2 via3}]
    set top $y
    set grown 1
    while {$grown} {
        set grown 0
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 <= $x && $x <= $x2 && $y1 <= $top + 0.001 && $y2 > $top + 0.001} {
                set top $y2
                set grown 1
            }
        }
    }
    return $top
}

# metal4 branch that leaves a pin, gathered from its tiles
proc branch_at {cell label} {
    lassign $label layer lx1 ly1 lx2 ly2
    set branch {}
    foreach box [shapes_of $cell {metal4 via3}] {
        lassign $box x1 y1 x2 y2
        if {$x2 < $lx1 || $x1 > $lx2 || $y2 < $ly1 || $y1 > $ly2} continue
        if {$branch eq {}} {
            set branch $box
        } else {
            lassign $branch bx1 by1 bx2 by2
            set branch [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
        }
    }
    return $branch
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc cell_box {name} {
    load $name
    select top cell
    set values [lmap value [box values] {magic::i2u $value}]
    select clear
    return $values
}

proc centre {label} {
    lassign $label layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

set ports [subckt_ports [file join $root top int1.spice] int1]
set ota [read_mag ota1.mag]
set sc [read_mag sc1.mag]
proc pin {cell name} {return [dict get [set ::$cell] labels $name]}

lassign [cell_box ota1] ota_x1 ota_y1 ota_x2 ota_y2
lassign [cell_box sc1] sc_x1 sc_y1 sc_x2 sc_y2

file delete -force int1.mag
drc off
load int1
cellname delete (UNNAMED)

# sc1 turned a quarter left, its west edge facing ota1 below
# The summing-node and output buses of sc1 end on that edge; ota1 is centred under them.
set sc_h [expr {$sc_y2 - $sc_y1}]
set sc_left 0.0
proc from_sc {x y} {
    global sc_left sc_h sc_bottom sc_x1 sc_y1
    return [list [expr {$sc_left + $sc_h - ($y - $sc_y1)}] [expr {$sc_bottom + ($x - $sc_x1)}]]
}
set bus_mid [expr {([lindex [centre [pin sc SP]] 1] + [lindex [centre [pin sc SN]] 1]) / 2.0}]
set ota_origin [expr {$sc_left + $sc_h - ($bus_mid - $sc_y1)}]
proc from_ota {x y} {
    global ota_origin ota_y1
    return [list [expr {$ota_origin + $x}] [expr {$y - $ota_y1}]]
}

# channel levels, ota1 side first
# A pair shares a level, its two wires mirror images about the centre of ota1 and the buses of sc1.
set levels {{OUTP OUTN} {sp sn} VDD VSS VCMI VCM P1 P1B}
set y [expr {$ota_y2 - $ota_y1 + 1.2}]
foreach level $levels {
    foreach name $level {set track($name) $y}
    set y [expr {$y + 1.2}]
}
set sc_bottom [grid [expr {$y + 0.2}]]

box values ${sc_left}um ${sc_bottom}um ${sc_left}um ${sc_bottom}um
getcell sc1 270
identify xsc
box values [grid [expr {$ota_origin + $ota_x1}]]um 0um [grid [expr {$ota_origin + $ota_x1}]]um 0um
getcell ota1
identify xota

# ota1 pins up to the channel
# Each source is a point where a net leaves ota1 on metal3, and the channel carries it on metal4.
# A net that ota1 carries on both sides leaves from both, so that it passes the two halves alike.
set sources [dict create]
foreach {net pin} {OUTP OUTP OUTN OUTN sn INP sp INN VCMI VCMI VCM VCM VDD VDD VSS VSS} {
    lassign [centre [pin ota $pin]] x y
    dict lappend sources $net [list $x [column_top $ota $x $y]]
    if {$net in {VCMI VCM VDD VSS}} {dict lappend sources $net [list [expr {-$x}] [column_top $ota [expr {-$x}] $y]]}
}

# p1 and p1b leave on their own metal4 branches, west and east
foreach {net side out} [list P1 west [expr {$ota_x1 - 1.4}] P1B east [expr {$ota_x2 + 2.2}]] {
    lassign [branch_at $ota [pin ota $net]] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set from [expr {$side eq "west" ? $x1 : $x2}]
    lassign [from_ota $from $y1] ax ay1
    lassign [from_ota $out $y2] bx ay2
    rect m4 $ax $ay1 [expr {$bx + ($side eq "west" ? -0.2 : 0.2)}] $ay2
    lassign [from_ota $out $y] bx by
    via via3 $bx $by
    dict set sources $net [list [list $out $y]]
}

# channel wires to the edge of sc1
# A wire of a pair runs from its source to its bus; any other wire runs the whole width.
set targets {OUTP OUTP sn SN sp SP OUTN OUTN VDD VDD VSS VSS VCMI VCMI VCM VCM P1 P1 P1B P1B}
set reach 0
foreach {net target} $targets {
    lassign [from_sc {*}[centre [pin sc $target]]] ex ey
    set ends($net) [list $ex]
    foreach source [dict get $sources $net] {lappend ends($net) [lindex [from_ota {*}$source] 0]}
    foreach x $ends($net) {set reach [expr {max($reach, abs($x - $ota_origin))}]}
}
foreach {net target} $targets {
    set label [pin sc $target]
    lassign [from_sc {*}[centre $label]] ex ey
    set edge [expr {$sc_bottom + 0.5}]
    set width [expr {$net in {VDD VSS} ? 0.8 : 0.5}]
    set x1 [expr {$ota_origin - $reach}]
    set x2 [expr {$ota_origin + $reach}]
    if {$net in [join [lsearch -all -inline $levels {* *}]]} {
        set x1 [tcl::mathfunc::min {*}$ends($net)]
        set x2 [tcl::mathfunc::max {*}$ends($net)]
    }
    foreach source [dict get $sources $net] {
        lassign [from_ota {*}$source] fx fy
        rect m3 [expr {$fx - 0.21}] $fy [expr {$fx + 0.21}] $track($net)
        via via3 $fx $track($net)
    }
    rect m4 [expr {$x1 - 0.2}] [expr {$track($net) - $width / 2.0}] [expr {$x2 + 0.2}] [expr {$track($net) + $width / 2.0}]
    via via3 $ex $track($net)
    rect m3 [expr {$ex - 0.21}] $track($net) [expr {$ex + 0.21}] $edge
    if {[lindex $label 0] eq "metal4"} {
        via via3 $ex $edge
    } else {
        via via2 $ex $edge
    }
    set wire($net) [list [expr {($x1 + $x2) / 2.0}] $track($net) $width]
}

# ports and probes
set index 0
foreach name [concat $ports sn sp] {
    if {[info exists wire($name)]} {
        lassign $wire($name) x y width
        box values [grid [expr {$x - 0.5}]]um [grid [expr {$y - $width / 2.0}]]um \
            [grid [expr {$x + 0.5}]]um [grid [expr {$y + $width / 2.0}]]um
        label $name c metal4
    } elseif {[dict exists $sc labels $name]} {
        lassign [pin sc $name] layer x1 y1 x2 y2
        lassign [from_sc $x1 $y1] ax ay
        lassign [from_sc $x2 $y2] bx by
        rect $layer $ax $ay $bx $by
        label $name c $layer
    } else {
        lassign [pin ota $name] layer x1 y1 x2 y2
        lassign [from_ota $x1 $y1] ax ay
        lassign [from_ota $x2 $y2] bx by
        rect $layer $ax $ay $bx $by
        label $name c $layer
    }
    if {$name in $ports} {port make [incr index]}
}

select top cell
save int1
gds write int1
quit -noprompt
