set here [file dirname [file normalize [info script]]]
set netlist [file join [file dirname $here] cells ota1.spice]

# floorplan, bottom row first
# A group is {well item ...}, with well p:NET for a substrate ring, n:NET for a tapped n-well and - for none.
# An item is an instance, NAME* for its mirror image, pair:A:B for two devices interdigitated on one
# diffusion, or dummy:NAME for one finger of NAME with every terminal on its source.
# An instance named more than once has its fingers shared out among its places.
# Each row is a mirror image about the centre line from its ends inwards, up to a middle of unpaired
# devices: the router pairs two nets that sit at mirror-image places in every row.
set floorplan {
    {{- xcrp xcsp xcsn* xcrn*}}
    {{p:VSS xroutpn xs2a xs1a* xs2c xs1c* xmcm xrcn xs1g xs2g* xs1e xs2e* xroutnn*}}
    {{n:VDD xroutpp xs2b xs1b* xs2d xs1d* xmcd xrcp xs1h xs2h* xs1f xs2f* xroutnp*}}
    {{p:VSS xrapn xrbpn xrpxn xrpxe xpdn xpdin xpdrn xpdfn* xrnxn* xrbnn* xrann*}}
    {{n:VDD xrapp xrbpp xrpxp xrpx xpdp1 xpdp2 xpdip xpdrp xpdfp* xrnxp* xrbnp* xranp*}}
    {{- xrsp xrbn xrycn xrrpx xrsn*}}
    {{p:VSS xmnbf xmnbfq xmnbt xmnbtq}}
    {{p:VSS xrnx xmcn2 xmnbn pair:xmsp:xmsn xmrps xmnbq xrpxs}}
    {{p:VSS xmonp xmcp xmfnp xmrn1 xmrn2 xmcn1 xmfnn* xmcnn* xmonn*}}
    {{- xccap xrzap xrzbp xccbp xccbn* xrzbn* xrzan* xccan*}}
    {{n:VDD xmopp} {n:AP xmfpp} {n:RP xmrp2} {n:VDD xmrp1} {n:AN xmfpn*} {n:VDD xmopn*}}
    {{n:VDD xmpbn xmtcp xmtcn pair:xmtfp:xmtfn xmtcp* xmtcn* xmpbn*}}
    {{n:VDD xrnxe xrnxs xmtail xmpcn xmrns}}
    {{n:VDD xmpbf xmb0 xmbt}}
    {{p:VSS xrinnn} {n:TAIL dummy:xm1p xm1p xm1n xm1p* xm1n* dummy:xm1n*} {p:VSS xrinpn*}}
    {{n:VDD xrinnp} {n:TAIL dummy:xm1n xm1n xm1p xm1n* xm1p* dummy:xm1p*} {n:VDD xrinpp*}}
}
set supplies {VDD VSS}
set phases {P1 P1B P2 P2B RST RSTB}
set guarded {VCTRL VBCM OUTP OUTN INP INN VCMI}

# rules in um
set pitch 0.8
set track_space 0.36
set lane_space 0.46
set ring_margin 0.8
set ring_outer 0.3
set unit_gap 0.6
set group_gap 1.5
set channel_margin 0.6

proc um {v} {format %.3fum [expr {round($v * 200.0) / 200.0}]}
proc grid {v} {expr {round($v * 100.0) / 100.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via12 {x y} {
    patch m1 $x $y 0.32 0.26
    patch m2 $x $y 0.40 0.28
    patch via1 $x $y 0.26 0.26
}

proc via23 {x y} {
    patch m2 $x $y 0.40 0.28
    patch m3 $x $y 0.34 0.34
    patch via2 $x $y 0.28 0.28
}

proc via34 {x y {w 0.32} {h 0.32}} {
    patch m3 $x $y [expr {$w + 0.02}] [expr {$h + 0.06}]
    patch m4 $x $y [expr {$w + 0.02}] [expr {$h + 0.02}]
    patch via3 $x $y $w $h
}

proc layer_bbox {def layers} {
    load $def
    select clear
    box values -3000um -3000um 3000um 3000um
    select area $layers
    set b [select bbox]
    select clear
    if {[lindex $b 2] - [lindex $b 0] <= 1} {return {}}
    return [lmap v $b {expr {$v / 200.0}}]
}

# subcircuit
proc read_subckt {path cell} {
    set fp [open $path]
    set text [string map {"\n+" " "} [read $fp]]
    close $fp
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [lindex [split $line "\$"] 0]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {set ports [lrange $words 2 end]}
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        dict set devices [lindex $words 0] [dict create model [lindex $nodes end] \
            nodes [lrange $nodes 0 end-1] params $params]
    }
    return [list $ports $devices]
}

lassign [read_subckt $netlist ota1] ports devices
if {[llength $ports] == 0} {error "no subcircuit ota1 in $netlist"}

proc finger_width {name} {
    return [expr {round(100.0 * [param $name w] / [param $name nf]) / 100.0}]
}

proc param {name key} {
    global devices
    return [dict get $devices $name params $key]
}

proc nodes {name} {
    global devices
    return [dict get $devices $name nodes]
}

proc model {name} {
    global devices
    return [dict get $devices $name model]
}

# device units
# A terminal is {net layer y xa xb stubs vias}, local to its unit.
set unit_count 0

proc new_unit {def kind terms order flip anchor} {
    global unit_count unit
    set id u[incr unit_count]
    set bbox [layer_bbox $def *]
    if {$kind eq "cap"} {
        # room for the 1.34 um of capm.11 between a bottom plate and the next metal3
        lset bbox 0 [expr {[lindex $bbox 0] - 1.4}]
        lset bbox 1 [expr {[lindex $bbox 1] - 1.4}]
        lset bbox 2 [expr {[lindex $bbox 2] + 1.4}]
        lset bbox 3 [expr {[lindex $bbox 3] + 1.6}]
    }
    if {$flip} {set order [lreverse $order]}
    # the kit's mim cell has its bottom-plate contact on one side, so its mirror image is drawn flipped
    set sense [expr {$flip && $kind eq "cap" ? -1 : 1}]
    array set unit [list $id,def $def $id,kind $kind $id,terms $terms $id,order $order \
        $id,bbox $bbox $id,anchor $anchor $id,sense $sense]
    return $id
}

# stubs dealt out in turn from {term count ...}
proc deal {counts} {
    set order {}
    while {[llength $counts]} {
        set next {}
        foreach {i n} $counts {
            if {$n < 1} continue
            lappend order $i
            if {$n > 1} {lappend next $i [expr {$n - 1}]}
        }
        set counts $next
    }
    return $order
}

proc mos_unit {model wf l nf stripnets gate flip {paired 0}} {
    set def [magic::gencell_makecell sky130::$model w $wf l $l nf $nf guard 0 topc 1 botc 0]
    lassign [layer_bbox $def ndiffc,pdiffc] cx0 cy0 cx1 cy1
    lassign [layer_bbox $def polycont] px0 py0 px1 py1
    set yc [expr {($cy0 + $cy1) / 2.0}]
    set dx [expr {($cx1 - $cx0 - 0.17) / $nf}]

    set terms [list [list $gate m1 [expr {$py1 - 0.085}] [expr {$px0 - 0.06}] [expr {$px1 + 0.06}] 1 {}]]
    set order {0}
    if {$py0 < $yc} {
        # short gates alternate their contacts between the two ends
        lappend terms [list $gate m1 [expr {$py0 + 0.085}] [expr {$px0 - 0.06}] [expr {$px1 + 0.06}] 1 {}]
        lappend order 1
    }

    # A flipped unit takes its nets from the other end, so that a mirror image keeps each net's bar.
    set nets {}
    foreach net [expr {$flip ? [lreverse $stripnets] : $stripnets}] {if {$net ni $nets} {lappend nets $net}}
    set lo [expr {$cy0 + 0.13}]
    set hi [expr {$cy1 - 0.13}]
    set count [llength $nets]
    if {$count == 1 || $hi - $lo < 0.46 * ($count - 1)} {
        if {$count > 1 && $nf > 1} {error "no room for $count source and drain bars in $model w=$wf"}
        set step 0
        set hi $yc
    } else {
        set step [expr {($hi - $lo) / ($count - 1)}]
    }
    set bars {}
    set middle [expr {($cx0 + $cx1) / 2.0}]
    set level 0
    foreach net $nets {
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $stripnets $k] eq $net} {lappend xs [expr {$cx0 + 0.085 + $k * $dx}]}
        }
        if {$paired && $level > 0} {
            # the two drains change bars at the centre, so that the pair is its own mirror image
            lappend bars [list $net [lmap x $xs {if {$x < $middle} {set x} continue}] $level]
            lappend bars [list $net [lmap x $xs {if {$x > $middle} {set x} continue}] [expr {3 - $level}]]
        } else {
            lappend bars [list $net $xs $level]
        }
        incr level
    }
    foreach bar $bars {
        lassign $bar net xs level
        # one stub for every 15 um of bar keeps the bar drop under a millivolt
        set span [expr {[lindex $xs end] - [lindex $xs 0]}]
        lappend terms [list $net m2 [expr {$hi - $level * $step}] [lindex $xs 0] [lindex $xs end] \
            [expr {1 + int($span / 15.0)}] $xs]
    }

    set first [llength $order]
    if {$paired} {
        # west half, middle, then the west half's mirror image with the two drains exchanged
        lassign [lmap term [lrange $terms $first end] {lindex $term 5}] sources west_a - west_b
        lassign [list $first [expr {$first + 1}] [expr {$first + 2}] [expr {$first + 3}] [expr {$first + 4}]] \
            source a_west a_east b_west b_east
        set west [deal [list $a_west $west_a $source [expr {$sources / 2}] $b_west $west_b]]
        if {$sources % 2} {lappend order $source}
        set image [dict create $source $source $a_west $b_east $b_west $a_east]
        set order [concat $west $order [lmap i [lreverse $west] {dict get $image $i}]]
    } elseif {$nf == 1 && [llength $terms] - $first == 2} {
        global guarded
        set rank [lmap net $nets {expr {$net in $guarded ? [lsearch $guarded $net] : 99}}]
        if {[lindex $rank 0] == [lindex $rank 1]} {
            set order [list $first {*}$order [expr {$first + 1}]]
        } else {
            # A guarded bar keeps the gate stub off its side, as the two run up together to the channel.
            # The gate line then rises clear of the contact strips before it turns to the end slot.
            lset terms 0 6 [lindex $terms 0 2]
            lset terms 0 2 [expr {$py1 + 0.215}]
            if {[lindex $rank 0] > [lindex $rank 1]} {
                set order [list {*}$order $first [expr {$first + 1}]]
            } else {
                set order [list $first [expr {$first + 1}] {*}$order]
            }
        }
    } else {
        set counts {}
        for {set i $first} {$i < [llength $terms]} {incr i} {lappend counts $i [lindex $terms $i 5]}
        lappend order {*}[deal $counts]
    }
    return [new_unit $def mos $terms $order $flip $yc]
}

proc cap_unit {name flip} {
    lassign [nodes $name] top bottom
    set def [magic::gencell_makecell sky130::[model $name] w [param $name w] l [param $name l]]
    lassign [layer_bbox $def m3] mx0 my0 mx1 my1
    lassign [layer_bbox $def mimcc] cx0 cy0 cx1 cy1
    lassign [layer_bbox $def mimcap] - - - top_edge
    # the top plate leaves on m4 and drops to m3 1.6 um above the MiM edge, clear of capm.11
    set terms [list \
        [list $top m4up [expr {$cy1 - 0.3}] [expr {$cx0 + 0.3}] [expr {$cx1 - 0.3}] 1 [expr {$top_edge + 1.6}]] \
        [list $bottom m3 [expr {$my1 - 0.2}] [expr {$mx0 + 0.2}] [expr {$mx1 - 0.2}] 1 {}]]
    return [new_unit $def cap $terms {0 1} $flip [expr {($my0 + $my1) / 2.0}]]
}

proc res_unit {name flip} {
    lassign [nodes $name] first second
    set w [param $name w]
    set def [magic::gencell_makecell sky130::[model $name]_[string map {. p} [format %.2f $w]] \
        w $w l [param $name l] guard 0]
    lassign [layer_bbox $def m1] mx0 my0 mx1 my1
    lassign [layer_bbox $def xhrpoly] bx0 by0 bx1 by1
    set terms [list \
        [list $first m1 [expr {($by1 + $my1) / 2.0}] $mx0 $mx1 1 {}] \
        [list $second m1 [expr {($by0 + $my0) / 2.0}] $mx0 $mx1 1 {}]]
    return [new_unit $def res $terms {0 1} $flip [expr {($my0 + $my1) / 2.0}]]
}

proc device_units {item fingers} {
    set flip [string match *\\* $item]
    set item [string trimright $item *]
    set parts [split $item :]
    if {[lindex $parts 0] eq "pair"} {
        lassign $parts - a b
        lassign [nodes $a] da ga sa
        lassign [nodes $b] db gb sb
        set nf [param $a nf]
        # each inner strip serves two fingers, so equal shares need an even finger count
        if {[model $a] eq [model $b] && $ga eq $gb && $sa eq $sb && $nf == [param $b nf] && $nf % 2 == 0
                && [param $a w] == [param $b w] && [param $a l] == [param $b l]} {
            set strips {}
            for {set k 0} {$k <= 2 * $nf} {incr k} {
                lappend strips [expr {$k % 2 == 0 ? $sa : ($k % 4 == 1 ? $da : $db)}]
            }
            return [list [mos_unit [model $a] [finger_width $a] [param $a l] \
                [expr {2 * $nf}] $strips $ga 0 1]]
        }
        return [concat [device_units $a [param $a nf]] [device_units $b* [param $b nf]]]
    }
    if {[lindex $parts 0] eq "dummy"} {
        set name [lindex $parts 1]
        set source [lindex [nodes $name] 2]
        return [list [mos_unit [model $name] [finger_width $name] [param $name l] 1 \
            [list $source $source] $source $flip]]
    }
    switch -glob [model $item] {
        *fet* {
            lassign [nodes $item] drain gate source
            set strips {}
            for {set k 0} {$k <= $fingers} {incr k} {
                lappend strips [expr {($k + ($flip && $fingers % 2)) % 2 == 0 ? $source : $drain}]
            }
            return [list [mos_unit [model $item] [finger_width $item] [param $item l] $fingers \
                $strips $gate $flip]]
        }
        *cap_mim* {return [list [cap_unit $item $flip]]}
        *res_high_po* {return [list [res_unit $item $flip]]}
    }
    error "no generator for [model $item] of $item"
}

cellname create ota1_build
load ota1_build
box values 0 0 0 0

# finger shares
set places [dict create]
foreach row $floorplan {
    foreach group $row {
        foreach item [lrange $group 1 end] {
            set name [string trimright $item *]
            if {![string match *:* $name]} {dict incr places $name}
        }
    }
}
dict for {name count} $places {
    if {![string match *fet* [model $name]]} continue
    set nf [param $name nf]
    for {set i 0} {$i < $count} {incr i} {
        lappend share($name) [expr {$nf / $count + ($i < $nf % $count)}]
    }
    if {[lindex $share($name) end] == 0} {error "$name has fewer fingers than places"}
}
set named [split [string map {* ""} [join [concat {*}$floorplan]]] " :"]
foreach name [dict keys $devices] {
    if {$name ni $named} {error "$name is not placed"}
}

# units and footprints
set rows {}
foreach row $floorplan {
    set groups {}
    foreach group $row {
        set well [lindex $group 0]
        set ids {}
        foreach item [lrange $group 1 end] {
            set name [string trimright $item *]
            set fingers 0
            if {[info exists share($name)]} {
                set fingers [lindex $share($name) 0]
                set share($name) [lrange $share($name) 1 end]
            }
            foreach id [device_units $item $fingers] {
                lappend ids $id
                if {$unit($id,kind) ne "mos"} continue
                set base [string trimright [lindex [split $item :] end] *]
                set body [lindex [nodes $base] 3]
                set type [expr {[string match *pfet* [model $base]] ? "n" : "p"}]
                if {"$type:$body" ne $well} {
                    error "$base has its body on $body but is placed in $well"
                }
            }
        }
        lappend groups [list $well $ids]
    }
    lappend rows $groups
}
load ota1_build

foreach id [array names unit *,def] {
    set id [lindex [split $id ,] 0]
    lassign $unit($id,bbox) x0 y0 x1 y1
    set n [llength $unit($id,order)]
    set unit($id,width) [grid [expr {max($x1 - $x0, $n * $pitch)}]]
}

# row placement in x
set row_left 0
set row_right 0
set row_index 0
foreach groups $rows {
    set width 0
    foreach group $groups {
        lassign $group well ids
        set w [expr {([llength $ids] - 1) * ($well eq "-" ? 2 * $unit_gap : $unit_gap)}]
        foreach id $ids {set w [expr {$w + $unit($id,width)}]}
        if {$well ne "-"} {set w [expr {$w + 2 * ($ring_margin + $ring_outer)}]}
        set width [expr {$width + $w}]
    }
    set width [expr {$width + ([llength $groups] - 1) * $group_gap}]
    set x [expr {-$width / 2.0}]
    set placed {}
    foreach group $groups {
        lassign $group well ids
        set gap [expr {$well eq "-" ? 2 * $unit_gap : $unit_gap}]
        set gx0 $x
        if {$well ne "-"} {set x [expr {$x + $ring_margin + $ring_outer}]}
        foreach id $ids {
            lassign $unit($id,bbox) bx0 by0 bx1 by1
            set unit($id,x) [grid [expr {$x + $unit($id,width) / 2.0 - $unit($id,sense) * ($bx0 + $bx1) / 2.0}]]
            set unit($id,row) $row_index
            set n [llength $unit($id,order)]
            set slots {}
            for {set i 0} {$i < $n} {incr i} {
                lappend slots [grid [expr {$x + ($i + 0.5) * $unit($id,width) / $n}]]
            }
            set unit($id,slots) $slots
            set x [expr {$x + $unit($id,width) + $gap}]
        }
        set x [expr {$x - $gap}]
        if {$well ne "-"} {set x [expr {$x + $ring_margin + $ring_outer}]}
        lappend placed [list $well $ids $gx0 $x]
        set x [expr {$x + $group_gap}]
    }
    lset rows $row_index $placed
    set row_left [expr {min($row_left, [lindex $placed 0 2])}]
    set row_right [expr {max($row_right, [lindex $placed end 3])}]
    incr row_index
}

# stubs of each row, rings at their top corners
set stubs {}
set row_index 0
foreach groups $rows {
    set row_stubs {}
    foreach group $groups {
        lassign $group well ids gx0 gx1
        foreach id $ids {
            foreach t $unit($id,order) x $unit($id,slots) {
                lappend row_stubs [list [lindex $unit($id,terms) $t 0] $x]
            }
        }
        if {$well ne "-"} {
            set net [lindex [split $well :] 1]
            lappend row_stubs [list $net [expr {$gx0 + $ring_outer}]] [list $net [expr {$gx1 - $ring_outer}]]
        }
    }
    lappend stubs $row_stubs
    incr row_index
}

# mirror pairs
# Two nets pair when every stub of each has a stub of the other at its mirror-image place.
set seen [dict create]
foreach row_stubs $stubs {
    foreach stub $row_stubs {
        lassign $stub net x
        set image -
        foreach other $row_stubs {
            if {abs([lindex $other 1] + $x) < 0.02} {set image [lindex $other 0]; break}
        }
        dict lappend seen $net $image
    }
}
set partner [dict create]
dict for {net images} $seen {
    set image [lsort -unique $images]
    if {$net in $supplies || $net in $phases || [llength $image] != 1 || $image in [list $net -]} continue
    if {[lsort -unique [dict get $seen $image]] eq [list $net]} {dict set partner $net $image}
}

# trunks in the side corridors
set span [dict create]
set side [dict create]
set row_index 0
foreach row_stubs $stubs {
    foreach stub $row_stubs {
        lassign $stub net x
        if {![dict exists $span $net]} {dict set span $net [list $row_index $row_index]}
        dict set span $net [list [lindex [dict get $span $net] 0] $row_index]
        dict lappend side $net $x
    }
    incr row_index
}
foreach port $ports {
    if {![dict exists $span $port]} {error "port $port has no terminal"}
}
dict for {net range} $span {
    if {[lindex $range 0] == [lindex $range 1] && [llength [dict get $side $net]] < 2} {
        error "net $net has a single terminal"
    }
}

proc mean {xs} {return [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]}

# A pair's two trunks take one lane, west and east. Any other net has a trunk on each side, so that both
# halves of the cell pass it alike. A signal port's trunk runs up to the top, where int1 takes it.
set nets {}
set clocked {}
dict for {net range} $span {
    lassign $range c0 c1
    if {$c0 == $c1 && $net ni $ports} continue
    set east $net
    if {[dict exists $partner $net]} {
        set east [dict get $partner $net]
        set lean [expr {[mean [dict get $side $net]] - [mean [dict get $side $east]]}]
        if {$lean > 0 || ($lean == 0 && $net > $east)} continue
        lassign [dict get $span $east] e0 e1
        set c0 [expr {min($c0, $e0)}]
        set c1 [expr {max($c1, $e1)}]
    }
    if {$net in $ports && $net ni $phases} {set c1 [llength $rows]}
    lappend [expr {$net in $phases ? "clocked" : "nets"}] [list $net $east $c0 $c1]
}
# phase trunks run outermost, behind a second vss trunk, so no signal trunk lies beside them
if {[llength $clocked]} {set clocked [concat {{VSS VSS 0 0}} [lsort -integer -index 2 $clocked]]}
set lane_list {}
set lane_nets [dict create]
foreach stage [list [lsort -integer -index 2 $nets] $clocked] {
    set first [llength $lane_list]
    foreach entry $stage {
        lassign $entry west east c0 c1
        set width [expr {$west in $supplies ? 1.0 : 0.34}]
        set lane -1
        if {$west ni $supplies} {
            for {set i $first} {$i < [llength $lane_list]} {incr i} {
                lassign [lindex $lane_list $i] w end
                if {$w == $width && $end < $c0} {set lane $i; break}
            }
        }
        if {$lane < 0} {
            lappend lane_list [list $width $c1]
            set lane [expr {[llength $lane_list] - 1}]
        } else {
            lset lane_list $lane 1 $c1
        }
        dict lappend lane_nets $lane $west $east
    }
}
# 2 um keeps the trunks clear of the MiM plates at the row ends (capm.11)
set x [expr {max(-$row_left, $row_right) + 2.0}]
set trunks [dict create]
set i 0
foreach lane $lane_list {
    set w [lindex $lane 0]
    set center [grid [expr {$x + $w / 2.0}]]
    foreach {west east} [dict get $lane_nets $i] {
        dict lappend trunks $west [list [expr {-$center}] $w]
        dict lappend trunks $east [list $center $w]
    }
    set x [expr {$x + $w + $lane_space}]
    incr i
}

# tracks in each channel
# the first lane from first on of width w in which every segment {a b ...} is free, taken
proc take {first w segments} {
    global lanes track_space
    for {set i $first} {$i < [llength $lanes]} {incr i} {
        lassign [lindex $lanes $i] lw taken
        set free [expr {$lw == $w}]
        foreach {a b} $segments {
            foreach {ta tb} $taken {
                if {$a < $tb + $track_space && $ta < $b + $track_space} {set free 0}
            }
        }
        if {$free} {
            lset lanes $i 1 [concat $taken $segments]
            return $i
        }
    }
    lappend lanes [list $w $segments]
    return [expr {[llength $lanes] - 1}]
}

# Pair tracks run lowest, first in lanes that are their own mirror images, then a vss shield, then each
# pair whose tracks cross the centre line in two lanes of its own below another shield. Every pair track
# thus sees the same on both sides. The other signals, the supplies and the phases lie above.
set shield_a 1e9
set shield_b -1e9
foreach trunk [dict get $trunks VSS] {
    lassign $trunk tx tw
    set shield_a [expr {min($shield_a, $tx - $tw / 2.0 - 0.2)}]
    set shield_b [expr {max($shield_b, $tx + $tw / 2.0 + 0.2)}]
}
set row_index 0
foreach row_stubs $stubs {
    set extent [dict create]
    foreach stub $row_stubs {
        lassign $stub net x
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] a b
            dict set extent $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    set intervals [dict create]
    dict for {net ab} $extent {
        lassign $ab a b
        set w [expr {$net in $supplies ? 0.8 : 0.34}]
        if {[dict exists $trunks $net]} {
            foreach trunk [dict get $trunks $net] {
                lassign $trunk tx tw
                set a [expr {min($a, $tx - $tw / 2.0)}]
                set b [expr {max($b, $tx + $tw / 2.0)}]
            }
        }
        dict set intervals $net [list [expr {$a - 0.2}] [expr {$b + 0.2}] $w]
    }

    set mirrored {}
    set crossing {}
    set groups [dict create signal {} supply {} phase {}]
    set west_first [lmap net [dict keys $intervals] {list $net [lindex [dict get $intervals $net] 0]}]
    foreach entry [lsort -real -index 1 $west_first] {
        set net [lindex $entry 0]
        lassign [dict get $intervals $net] a b w
        if {[dict exists $partner $net]} {
            set east [dict get $partner $net]
            lassign [dict get $intervals $east] ea eb
            if {$a > $ea || ($a == $ea && $net > $east)} continue
            if {$b + $track_space < $ea} {
                lappend mirrored [list $net $a $b $east $ea $eb]
            } else {
                lappend crossing [list $net $a $b $east $ea $eb]
            }
        } else {
            dict lappend groups [expr {$net in $phases ? "phase" : ($net in $supplies ? "supply" : "signal")}] $net
        }
    }

    set lanes {}
    set tracks {}
    foreach pair $mirrored {
        lassign $pair west a b east ea eb
        set lane [take 0 0.34 [list $a $b $ea $eb]]
        lappend tracks [list $west $a $b 0.34 $lane] [list $east $ea $eb 0.34 $lane]
    }
    if {[llength $mirrored] + [llength $crossing]} {
        lappend tracks [list VSS $shield_a $shield_b 0.34 [take [llength $lanes] 0.34 {}]]
        foreach pair $crossing {
            lassign $pair west a b east ea eb
            lappend tracks [list $west $a $b 0.34 [take [llength $lanes] 0.34 {}]]
            lappend tracks [list $east $ea $eb 0.34 [take [llength $lanes] 0.34 {}]]
            lappend tracks [list VSS $shield_a $shield_b 0.34 [take [llength $lanes] 0.34 {}]]
        }
        # the shield is the vss track, unless vss alone would part the phases from the signals
        set supply [dict get $groups supply]
        if {[llength $supply] > 1 || ![llength [dict get $groups phase]]} {
            dict set groups supply [lsearch -all -inline -not $supply VSS]
        }
    }
    # a supply track parts the phase tracks from the signal tracks
    foreach group {signal supply phase} {
        set first [llength $lanes]
        foreach net [dict get $groups $group] {
            lassign [dict get $intervals $net] a b w
            if {$group eq "supply"} {set first [llength $lanes]}
            lappend tracks [list $net $a $b $w [take $first $w [list $a $b]]]
        }
    }
    set track($row_index) $tracks

    set offset $channel_margin
    set lane_y {}
    foreach lane $lanes {
        set w [lindex $lane 0]
        lappend lane_y [expr {$offset + $w / 2.0}]
        set offset [expr {$offset + $w + $track_space}]
    }
    set channel($row_index) [list [expr {max($offset - $track_space + $channel_margin, 1.5)}] $lane_y]
    incr row_index
}

# rows and channels in y
set y 0
set row_index 0
foreach groups $rows {
    set top -1e9
    set bottom 1e9
    set ringed 0
    foreach group $groups {
        lassign $group well ids
        if {$well ne "-"} {set ringed 1}
        foreach id $ids {
            lassign $unit($id,bbox) bx0 by0 bx1 by1
            set top [expr {max($top, $by1 - $unit($id,anchor))}]
            set bottom [expr {min($bottom, $by0 - $unit($id,anchor))}]
        }
    }
    set margin [expr {$ringed ? $ring_margin + $ring_outer : 0}]
    set center [grid [expr {$y + $margin - $bottom}]]
    set row_center($row_index) $center
    set ring_y($row_index) [list [expr {$center + $bottom - $ring_margin}] [expr {$center + $top + $ring_margin}]]
    set y [expr {$center + $top + $margin}]
    lassign $channel($row_index) height lane_y
    set channel_y($row_index) [lmap v $lane_y {grid [expr {$y + $v}]}]
    set y [grid [expr {$y + $height}]]
    incr row_index
}
set cell_top $y

# devices and their wiring
proc stub {x y0 y1} {rect m3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $y1}

proc track_y {row net} {
    global track channel_y
    foreach entry $track($row) {
        if {[lindex $entry 0] eq $net} {return [lindex $channel_y($row) [lindex $entry 4]]}
    }
    error "no track for $net above row $row"
}

foreach id [lsort -dictionary [array names unit *,def]] {
    set id [lindex [split $id ,] 0]
    set row $unit($id,row)
    set ox $unit($id,x)
    set oy [grid [expr {$row_center($row) - $unit($id,anchor)}]]
    set sense $unit($id,sense)
    box values 0 0 0 0
    if {$sense < 0} {
        getcell $unit($id,def) child 0 0 parent [um $ox] [um $oy] h
    } else {
        getcell $unit($id,def) child 0 0 parent [um $ox] [um $oy]
    }

    set index 0
    foreach term $unit($id,terms) {
        lassign $term net layer y xa xb count vias
        lassign [lsort -real [list [expr {$sense * $xa}] [expr {$sense * $xb}]]] xa xb
        if {$layer eq "m2"} {set vias [lmap v $vias {expr {$sense * $v}}]}
        set y [expr {$oy + $y}]
        set xs {}
        foreach t $unit($id,order) x $unit($id,slots) {if {$t == $index} {lappend xs $x}}
        set inset [expr {$layer eq "m2" ? 0.13 : 0}]
        set a [expr {min($ox + $xa - $inset, [tcl::mathfunc::min {*}$xs] - 0.2)}]
        set b [expr {max($ox + $xb + $inset, [tcl::mathfunc::max {*}$xs] + 0.2)}]
        set top [track_y $row $net]
        switch $layer {
            m2 {
                rect m2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
                foreach v $vias {
                    patch m1 [expr {$ox + $v}] $y 0.26 0.32
                    patch via1 [expr {$ox + $v}] $y 0.26 0.26
                }
                foreach x $xs {via23 $x $y}
            }
            m1 {
                rect m1 $a [expr {$y - 0.115}] $b [expr {$y + 0.115}]
                if {[llength $vias]} {
                    rect m1 [expr {$ox + $xa}] [expr {$oy + $vias - 0.115}] [expr {$ox + $xb}] $y
                }
                foreach x $xs {via12 $x $y; via23 $x $y}
            }
            m3 {
                rect m3 $a [expr {$y - 0.17}] $b [expr {$y + 0.17}]
            }
            m4up {
                set y [expr {$oy + $vias}]
                foreach x $xs {
                    rect m4 [expr {$x - 0.17}] [expr {$oy + [lindex $term 2]}] [expr {$x + 0.17}] [expr {$y + 0.17}]
                    via34 $x $y
                }
            }
        }
        foreach x $xs {
            stub $x [expr {$y - 0.17}] [expr {$top + 0.2}]
            via34 $x $top
        }
        incr index
    }
}

# rings
set row_index 0
foreach groups $rows {
    lassign $ring_y($row_index) ry0 ry1
    foreach group $groups {
        lassign $group well ids gx0 gx1
        if {$well eq "-"} continue
        lassign [split $well :] type net
        set rx0 [expr {$gx0 + $ring_outer}]
        set rx1 [expr {$gx1 - $ring_outer}]
        box values [um $rx0] [um $ry0] [um $rx1] [um $ry1]
        if {$type eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
        foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx0 $ry1 $rx1 $ry0 $rx1 $ry1 $rx0 $ry0 $rx1 $ry0 $rx0 $ry1 $rx1 $ry1] {
            rect m1 [expr {$x0 - 0.115}] [expr {$y0 - 0.115}] [expr {$x1 + 0.115}] [expr {$y1 + 0.115}]
        }
        foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx0 $ry1 $rx1 $ry0 $rx1 $ry1] {
            rect mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.3}] [expr {$x1 + 0.085}] [expr {$y1 - 0.3}]
        }
        foreach {x0 y0 x1 y1} [list $rx0 $ry0 $rx1 $ry0 $rx0 $ry1 $rx1 $ry1] {
            rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y1 + 0.085}]
        }
        set top [track_y $row_index $net]
        foreach x [list $rx0 $rx1] {
            via12 $x $ry1
            via23 $x $ry1
            stub $x [expr {$ry1 - 0.17}] [expr {$top + 0.2}]
            via34 $x $top
        }
    }
    incr row_index
}

# one well across a channel for groups of the same well net
for {set r 1} {$r < [llength $rows]} {incr r} {
    foreach lower [lindex $rows [expr {$r - 1}]] {
        foreach upper [lindex $rows $r] {
            if {[lindex $lower 0] ne [lindex $upper 0] || ![string match n:* [lindex $upper 0]]} continue
            set x0 [expr {max([lindex $lower 2], [lindex $upper 2]) + $ring_outer - 0.265}]
            set x1 [expr {min([lindex $lower 3], [lindex $upper 3]) - $ring_outer + 0.265}]
            if {$x1 - $x0 < 1.0} continue
            rect nwell $x0 [lindex $ring_y([expr {$r - 1}]) 1] $x1 [lindex $ring_y($r) 0]
        }
    }
}

# tracks and trunks
set reach [dict create]
for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach entry $track($r) {
        lassign $entry net a b w lane
        set y [lindex $channel_y($r) $lane]
        rect m4 $a [expr {$y - $w / 2.0}] $b [expr {$y + $w / 2.0}]
        if {![dict exists $trunks $net]} continue
        foreach trunk [dict get $trunks $net] {
            lassign $trunk x tw
            via34 $x $y [expr {max(0.32, $tw - 0.04)}] [expr {max(0.32, $w - 0.04)}]
        }
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] lo hi
            dict set reach $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
        } else {
            dict set reach $net [list $y $y]
        }
    }
}
dict for {net trunk_list} $trunks {
    lassign [dict get $reach $net] lo hi
    if {$net in $supplies} {set lo 0.4}
    if {$net in $ports && $net ni $phases} {set hi [expr {$cell_top - 0.6}]}
    dict set foot $net [expr {$lo - 0.4}]
    foreach trunk $trunk_list {
        lassign $trunk x w
        rect m3 [expr {$x - $w / 2.0}] [expr {$lo - 0.4}] [expr {$x + $w / 2.0}] [expr {$hi + 0.6}]
    }
}

# flat cell with its ports
select top cell
flatten ota1
load ota1
set index 0
foreach port $ports {
    # a port with a trunk on each side is labelled on the west one, but for rst, which int1 takes from the east
    set trunk_list [lsort -real -index 0 [dict get $trunks $port]]
    if {$port eq "RST"} {set trunk_list [lreverse $trunk_list]}
    lassign [lindex $trunk_list 0] x w
    set y [dict get $foot $port]
    box values [um [expr {$x - $w / 2.0}]] [um $y] [um [expr {$x + $w / 2.0}]] [um [expr {$y + 0.6}]]
    label $port FreeSans 0.3um 0 0 0 c m3
    port make [incr index]
}
save ota1
gds write ota1
quit -noprompt
