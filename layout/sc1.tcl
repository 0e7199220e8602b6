set root [file dirname [file dirname [file normalize [info script]]]]

proc read_subckt {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell pins]} {
            set inside [string equal $cell $name]
            if {$inside} {dict set devices ports [regexp -all -inline {\S+} $pins]}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set model ""
        set params [dict create nf 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] [magic::spice2float $value]
            } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set devices [lindex $words 0] [dict create nets $nets model $model params $params]
    }
    return $devices
}

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $kind]
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${kind}_draw
}

proc bbox {instance} {
    select cell $instance
    set values {}
    foreach value [box values] {lappend values [magic::i2u $value]}
    select clear
    return $values
}

proc net {instance index} {
    global devices
    return [lindex [dict get $devices $instance nets] $index]
}

proc param {instance key} {
    global devices
    return [dict get $devices $instance params $key]
}

set devices [read_subckt [file join $root cells sc1.spice] sc1]
set ports [dict get $devices ports]
# the generators put a guard ring contact this far inside the device box
set ring_inset 0.265

# start from an empty cell, never from an earlier build
file delete -force sc1.mag
drc off
load sc1
cellname delete (UNNAMED)

# unit capacitor pitch
set unit xcip1
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xdummy0 w [param $unit w] l [param $unit l]
lassign [bbox xdummy0] cx1 cy1 cx2 cy2
set cap_w [expr {$cx2 - $cx1}]
set cap_h [expr {$cy2 - $cy1}]
set pitch_x [grid [expr {$cap_w + 1.2}]]
set pitch_y [grid [expr {$cap_h + 1.2}]]

# switch pairs, west to east
set gates {
    {xsump_n xsump_p} {xcmip_n xcmip_p} {xinp_n xinp_p} {xuppos_n xuppos_p}
    {xdnpos_n xdnpos_p} {xzeropos_n xzeropos_p} {xzeroneg_n xzeroneg_p}
    {xdnneg_n xdnneg_p} {xupneg_n xupneg_p} {xinn_n xinn_p} {xcmin_n xcmin_p}
    {xsumn_n xsumn_p}
}

# switch devices
set x [expr {$pitch_x + 0.6}]
set height 0
foreach pair $gates {
    foreach instance $pair {
        set model [dict get $devices $instance model]
        set nf [expr {int([param $instance nf])}]
        set finger [grid [expr {[param $instance w] / $nf}]]
        set options [list w $finger l [param $instance l] nf $nf guard 1 viagr 100]
        if {[string match *pfet* $model]} {lappend options topc 0}
        box values [grid $x]um 0um [grid $x]um 0um
        magic::gencell sky130::$model $instance {*}$options
        lassign [bbox $instance] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        set x [expr {$x2 + ([string match *pfet* $model] ? 3.0 : 2.4)}]
    }
}
set switch_end $x

# horizontal lines under the switches
set lines {
    VSS 1.0 VDD 1.0 VCMI 0.46 VINP 0.46 VINN 0.46 VREFP 0.46 VREFN 0.46 VCM 0.46
    P1E 0.46 P1EB 0.46 P2E 0.46 P2EB 0.46 P1 0.46 P1B 0.46 DUP 0.46 DUPB 0.46
    DDN 0.46 DDNB 0.46 DZ 0.46 DZB 0.46
}
set y 0.0
foreach {width name} [lreverse $lines] {
    set line_y($name) [expr {$y + $width / 2.0}]
    set line_w($name) $width
    set y [expr {$y + $width + 0.5}]
}
set lines_top [expr {$y - 0.5}]

set row_y [grid [expr {$lines_top + 1.5 + $height / 2.0}]]
foreach pair $gates {
    foreach instance $pair {
        lassign [bbox $instance] x1 y1 x2 y2
        select cell $instance
        move to [grid $x1]um [grid [expr {$row_y - ($y2 - $y1) / 2.0}]]um
        select clear
    }
}

# buses between the array and the switches
# A vss shield at the bus pitch on each side gives outp and outn the same neighbours.
set buses {OUTP SP top_p bottom_p bottom_n top_n SN OUTN}
set y [expr {$row_y + $height / 2.0 + 4.0}]
foreach name [lreverse $buses] {
    set bus_y($name) [expr {$y + 0.7}]
    set y [expr {$y + 2.0}]
}
set shield_y [list [expr {$bus_y([lindex $buses end]) - 2.0}] [expr {$bus_y([lindex $buses 0]) + 2.0}]]
set array_y [grid [expr {$y + 3.1}]]
select cell xdummy0
move to 0um ${array_y}um
select clear

# capacitor array, two active rows in a ring of dummies
# Each capacitor's units lie about the centre, and an n column has the neighbours of a p column with p and n exchanged.
set columns {cip cin csp csn cin cip cin cip csn csp cip cin}
set column_count [expr {[llength $columns] + 2}]
set mirrored [expr {$column_count / 2}]
foreach group {cip cin csp csn} {set used($group) 0}
for {set column 0} {$column < $column_count} {incr column} {
    for {set row 0} {$row < 4} {incr row} {
        # 1.6 um more between the halves keeps the two middle contact straps apart (m5.2)
        set ux [expr {$column * $pitch_x + ($column < $mirrored ? 0 : 1.6)}]
        set uy [expr {$array_y + $row * $pitch_y}]
        set cell_x($column) $ux
        set cell_y($row) $uy
        if {$column == 0 && $row == 0} continue
        if {$column == 0 || $column == $column_count - 1 || $row == 0 || $row == 3} {
            set instance xdummy[expr {$column * 4 + $row}]
        } else {
            set group [lindex $columns [expr {$column - 1}]]
            set instance x$group[incr used($group)]
            set unit_top($column) [net $instance 0]
            set unit_bottom($column) [net $instance 1]
        }
        box values [grid $ux]um [grid $uy]um [grid $ux]um [grid $uy]um
        set size $unit
        if {[dict exists $devices $instance]} {set size $instance}
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance \
            w [param $size w] l [param $size l]
        set instance_at($column,$row) $instance
    }
}
set half [expr {$cap_h / 2.0}]
set strip [expr {$cap_w - 0.26}]

# the east half is the mirror image of the west half, with its contact strips on the west side of each unit
for {set column 0} {$column < $column_count} {incr column} {
    set contact_x($column) [expr {$cell_x($column) + ($column < $mirrored ? $strip : $cap_w - $strip)}]
    if {$column < $mirrored} continue
    for {set row 0} {$row < 4} {incr row} {
        select cell $instance_at($column,$row)
        sideways
        select clear
    }
}
set east [expr {$cell_x([expr {$column_count - 1}]) + $cap_w}]
set bus_end [expr {$cell_x([expr {$column_count - 2}]) + $cap_w + 0.8}]

# dummy ring on vss
set last [expr {$column_count - 1}]
foreach row {0 3} {
    set yc [expr {$cell_y($row) + $half}]
    rect m4 [expr {$cell_x(0) + $half}] [expr {$yc - 1.0}] [expr {$cell_x($last) + $half}] [expr {$yc + 1.0}]
}
foreach column [list 0 $last] {
    set xc [expr {$cell_x($column) + $half}]
    rect m4 [expr {$xc - 1.0}] [expr {$cell_y(0) + $half}] [expr {$xc + 1.0}] [expr {$cell_y(3) + $half}]
    foreach row {1 2} {
        set yc [expr {$cell_y($row) + $half}]
        rect m4 $xc [expr {$yc - 1.0}] $contact_x($column) [expr {$yc + 1.0}]
    }
}
set xc [expr {$cell_x($last) + $half}]
rect m4 [expr {$xc - 1.0}] [expr {$line_y(VSS) - 0.5}] [expr {$xc + 1.0}] [expr {$cell_y(0) + $half}]
rect m3 [expr {$xc - 1.0}] [expr {$line_y(VSS) - 0.5}] [expr {$xc + 1.0}] [expr {$line_y(VSS) + 0.5}]
via via3 [expr {$xc + 0.5}] $line_y(VSS)
via via2 [expr {$xc - 0.5}] $line_y(VSS)

# bus rails
foreach name $buses {
    rect m4 0 [expr {$bus_y($name) - 0.4}] $bus_end [expr {$bus_y($name) + 0.4}]
}
foreach y $shield_y {
    rect m4 0 [expr {$y - 0.4}] [expr {$xc + 1.0}] [expr {$y + 0.4}]
}

# plates down to the buses on metal5
# The plate and the contact strip are contacts inside the device, so each via4 sits in the gap
# between the column's two units, where the two plates and the two strips are bridged on metal4.
set gap_y [expr {$cell_y(1) + $cap_h + 0.6}]
for {set column 1} {$column < $last} {incr column} {
    set plate [expr {$cell_x($column) + $half}]
    set contact [expr {$cell_x($column) + $strip}]
    rect m4 [expr {$plate - 2.0}] [expr {$cell_y(1) + $half}] [expr {$plate + 2.0}] [expr {$cell_y(2) + $half}]
    if {$column >= $mirrored} {set contact $contact_x($column)}
    rect m4 [expr {$contact - 0.24}] [expr {$cell_y(1) + $half}] [expr {$contact + 0.24}] [expr {$cell_y(2) + $half}]
    # each strap crosses every bus and both shields, so that the p and n buses see the same crossings
    rect m5 [expr {$plate - 0.8}] [expr {[lindex $shield_y 0] - 1.2}] [expr {$plate + 0.8}] [expr {$gap_y + 0.71}]
    rect m5 [expr {$contact - 0.8}] [expr {[lindex $shield_y 0] - 1.2}] [expr {$contact + 0.8}] [expr {$gap_y + 0.71}]
    via via4 $plate $gap_y
    via via4 $contact $gap_y
    via via4 $plate $bus_y($unit_top($column))
    via via4 $contact $bus_y($unit_bottom($column))
}

# transmission gates
foreach pair $gates {
    lassign $pair nmos pmos
    foreach instance $pair {
        if {[net $instance 0] ne [net [lindex $pair 0] 0] || [net $instance 2] ne [net [lindex $pair 0] 2]} {
            error "$instance does not share its channel nets with its pair"
        }
    }
    lassign [bbox $nmos] nx1 ny1 nx2 ny2
    lassign [bbox $pmos] px1 py1 px2 py2
    set drain [net $nmos 0]
    set source [net $nmos 2]
    set lift [grid [expr {min([param $nmos w] / [param $nmos nf], [param $pmos w] / [param $pmos nf]) / 4.0}]]
    set bar_y(drain) [expr {$row_y + $lift}]
    set bar_y(source) [expr {$row_y - $lift}]

    # channel strips, drains on odd strips
    foreach instance $pair x1 [list $nx1 $px1] x2 [list $nx2 $px2] {
        set nf [expr {int([param $instance nf])}]
        set finger [expr {[param $instance w] / $nf}]
        # the guard ring and its well take 1.67 um of the width
        set pitch [expr {($x2 - $x1 - 1.67) / $nf}]
        set xc [expr {($x1 + $x2) / 2.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            via via1 $xs $bar_y([expr {$k % 2 ? "drain" : "source"}])
            if {$instance eq $nmos && $k == 0} {set bar_x1 [expr {$xs - 0.18}]}
            if {$instance eq $pmos && $k == $nf} {set bar_x2 [expr {$xs + 0.18}]}
        }
        set gate_x1($instance) [expr {$xc - ($nf - 1) / 2.0 * $pitch - 0.15}]
        set gate_x2($instance) [expr {$xc + ($nf - 1) / 2.0 * $pitch + 0.15}]
        set finger_w($instance) $finger
    }
    set ring [expr {$px2 - $ring_inset}]
    foreach side {drain source} {
        set end $bar_x2
        if {[net $pmos 3] eq [set $side]} {
            set end [expr {$ring + 0.13}]
            via via1 $ring $bar_y($side)
        }
        rect m2 $bar_x1 [expr {$bar_y($side) - 0.18}] $end [expr {$bar_y($side) + 0.18}]
    }

    # channel nets to the buses or to the lines
    set gap [expr {($nx2 + $px1) / 2.0}]
    set offset [expr {[lsearch $buses $drain] >= 0 && [lsearch $buses $source] >= 0 ? 0.5 : 0.0}]
    foreach side {drain source} xs [list [expr {$gap - $offset}] [expr {$gap + $offset}]] {
        set name [set $side]
        via via2 $xs $bar_y($side)
        if {[lsearch $buses $name] >= 0} {
            # each riser runs up past the top shield, as each strap runs down past the bottom one
            rect m3 [expr {$xs - 0.21}] $bar_y($side) [expr {$xs + 0.21}] [expr {[lindex $shield_y 1] + 1.2}]
            via via3 $xs $bus_y($name)
        } else {
            rect m3 [expr {$xs - 0.21}] $line_y($name) [expr {$xs + 0.21}] $bar_y($side)
            via via2 $xs $line_y($name)
        }
    }

    # nmos gate, contacted at both ends, looped round the west side
    set loop [expr {$nx1 - 0.3}]
    set half_w [expr {$finger_w($nmos) / 2.0}]
    foreach sign {1 -1} {
        set y1 [expr {$row_y + $sign * ($half_w + 0.16)}]
        set y2 [expr {$row_y + $sign * ($half_w + 0.43)}]
        rect m1 [expr {$loop - 0.15}] [expr {min($y1, $y2)}] $gate_x2($nmos) [expr {max($y1, $y2)}]
    }
    set gate [net $nmos 1]
    rect m1 [expr {$loop - 0.15}] $line_y($gate) [expr {$loop + 0.15}] [expr {$row_y + $half_w + 0.43}]
    via via1 $loop $line_y($gate)

    # pmos gate, contacted at the south end
    set half_w [expr {$finger_w($pmos) / 2.0}]
    set pc [expr {($px1 + $px2) / 2.0}]
    rect m1 $gate_x1($pmos) [expr {$row_y - $half_w - 0.43}] $gate_x2($pmos) [expr {$row_y - $half_w - 0.16}]
    set gate [net $pmos 1]
    rect m1 [expr {$pc - 0.15}] $line_y($gate) [expr {$pc + 0.15}] [expr {$row_y - $half_w - 0.16}]
    via via1 $pc $line_y($gate)

    # wells and substrate taps
    foreach instance $pair x2 [list $nx2 $px2] {
        set body [net $instance 3]
        if {$body eq $drain || $body eq $source} continue
        set ring [expr {$x2 - $ring_inset}]
        rect m1 [expr {$ring - 0.115}] $line_y($body) [expr {$ring + 0.115}] $row_y
        via via1 $ring $line_y($body)
    }
}

# line rails
foreach {name width} $lines {
    set end [expr {$name eq "VSS" ? $east : $switch_end}]
    rect m2 0 [expr {$line_y($name) - $width / 2.0}] $end [expr {$line_y($name) + $width / 2.0}]
}

# ports
set index 0
foreach name $ports {
    incr index
    if {[lsearch $buses $name] >= 0} {
        box values 0um [grid [expr {$bus_y($name) - 0.4}]]um 1um [grid [expr {$bus_y($name) + 0.4}]]um
        label $name c metal4
    } else {
        set half_h [expr {$line_w($name) / 2.0}]
        box values 0um [grid [expr {$line_y($name) - $half_h}]]um 1um [grid [expr {$line_y($name) + $half_h}]]um
        label $name c metal2
    }
    port make $index
}

select top cell
writeall force
gds write sc1
quit -noprompt
