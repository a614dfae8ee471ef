# Row placer shared by the layout scripts: device rows over metal2 channels, spines and MIM columns

# Coordinates are Magic's internal units of 5 nm. Each cell is a stack of device rows. Between
# two rows lies a channel with one metal2 track per net: source and drain strips drop into the
# channel below their row on metal1, gates rise into the channel above on metal3. Nets that use
# more than one channel join on metal3 spines right of the rows, and the MIM capacitors sit right
# of the spines, tied to them on metal4.
units internal
snap internal

proc u {microns} {expr {int(round($microns * 200))}}

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via {kind x y} {
    set half [dict get {via1 26 via2 28 via3 32} $kind]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

proc bbox {cell layer} {
    load $cell
    box values -400000 -400000 400000 400000
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# strip patterns: a shared source between drains, two fingers to each drain
proc shared {source drains} {
    set strips [list $source]
    foreach drain $drains {lappend strips $drain $source}
    return $strips
}

# One kit generator cell per size, gates contacted on top only, one contact per finger. Fingers
# shorter than 0.25 um are spread to a 0.54 um pitch so that neighbouring gate contacts keep the
# poly spacing.
set made {}
proc device {model w l nf} {
    global made
    set key [list $model $w $l $nf]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set extra {}
    if {$l < 0.25 && $nf > 1} {set extra {min_effl 0.25}}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 0 \
        topc 1 botc 0 min_allc 0 {*}$extra]
    set diffusion [bbox $cell [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]]
    set contacts [bbox $cell pc]
    set pitch [expr {([lindex $diffusion 2] - [lindex $diffusion 0] - 58) / $nf}]
    set pad [expr {(max([u $l] - 32, 34) + 24) / 2}]
    set info [dict create cell $cell diffusion $diffusion pitch $pitch pad $pad \
        gate [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2}]]
    dict set made $key $info
    return $info
}

proc capacitor {side} {
    global made
    if {[dict exists $made $side]} {return [dict get $made $side]}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side nx 1 ny 1]
    set info [dict create cell $cell plate [bbox $cell m3] top [bbox $cell mimcap]]
    dict set made $side $info
    return $info
}

# gate groups: runs of fingers on one net, as {net first last}
proc groups {gates} {
    set found {}
    set first 0
    for {set k 1} {$k <= [llength $gates]} {incr k} {
        if {$k == [llength $gates] || [lindex $gates $k] ne [lindex $gates $first]} {
            lappend found [list [lindex $gates $first] $first [expr {$k - 1}]]
            set first $k
        }
    }
    return $found
}

# A row is {n|p {item ...}}, each item {gap dev MODEL W L STRIPS GATES} or {gap tap NET}.
# A capacitor is {SIDE TOP BOTTOM}.
proc build {top rows capacitors ports} {
    set count [llength $rows]

    # channel nets: gates rise to the channel above their row, strips drop to the one below
    for {set c 0} {$c <= $count} {incr c} {set nets($c) {}}
    for {set r 0} {$r < $count} {incr r} {
        foreach item [lindex $rows $r 1] {
            lassign $item gap kind
            if {$kind eq "tap"} {
                set down [lindex $item 2]
                set up {}
            } else {
                lassign $item gap kind model w l strips gates
                device $model $w $l [llength $gates]
                set down $strips
                set up $gates
            }
            foreach net $up {if {$net ni $nets($r)} {lappend nets($r) $net}}
            foreach net $down {if {$net ni $nets([expr {$r + 1}])} {lappend nets([expr {$r + 1}]) $net}}
        }
    }

    # heights, from the top down: tracks 0.6 um apart, gate contacts 0.7 um below the lowest track
    set y 0
    for {set c 0} {$c <= $count} {incr c} {
        set k 0
        foreach net $nets($c) {
            set track($c,$net) [expr {$y - 60 - 120 * $k}]
            incr k
        }
        set y [expr {$y - 120 * max($k, 1)}]
        if {$c == $count} break
        set gate($c) [expr {$y - 80}]
        set rowtop($c) $gate($c)
        set rowbottom($c) $gate($c)
        foreach item [lindex $rows $c 1] {
            if {[lindex $item 1] eq "tap"} continue
            lassign $item gap kind model w l strips gates
            set info [device $model $w $l [llength $gates]]
            lassign [dict get $info diffusion] x0 y0 x1 y1
            set shift [expr {$gate($c) - [dict get $info gate]}]
            set rowtop($c) [expr {min($rowtop($c), $y1 + $shift)}]
            set rowbottom($c) [expr {min($rowbottom($c), $y0 + $shift)}]
        }
        set y [expr {$rowbottom($c) - 60}]
    }

    foreach capacitor $capacitors {capacitor [lindex $capacitor 0]}
    cellname create $top
    load $top

    # devices, taps, drops and risers
    set reach {}
    set right 0
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $rows $r] type items
        set below [expr {$r + 1}]
        set x 0
        set left {}
        foreach item $items {
            set x [expr {$x + [u [lindex $item 0]]}]
            if {$left eq ""} {set left $x}
            if {[lindex $item 1] eq "tap"} {
                set net [lindex $item 2]
                set middle [expr {$x + 41}]
                set implant [expr {$type eq "p" ? "nsd" : "psd"}]
                set contact [expr {$type eq "p" ? "nsc" : "psc"}]
                rect $implant $x $rowbottom($r) [expr {$x + 82}] $rowtop($r)
                rect $contact [expr {$middle - 17}] [expr {$rowbottom($r) + 24}] [expr {$middle + 17}] [expr {$rowtop($r) - 24}]
                rect li [expr {$middle - 17}] [expr {$rowbottom($r) + 8}] [expr {$middle + 17}] [expr {$rowtop($r) - 8}]
                rect mcon [expr {$middle - 17}] [expr {$rowbottom($r) + 24}] [expr {$middle + 17}] [expr {$rowtop($r) - 24}]
                rect m1 [expr {$middle - 23}] [expr {$track($below,$net) - 26}] [expr {$middle + 23}] $rowtop($r)
                via via1 $middle $track($below,$net)
                dict lappend reach $below,$net $middle
                set x [expr {$x + 82}]
                continue
            }
            lassign $item gap kind model w l strips gates
            set info [device $model $w $l [llength $gates]]
            lassign [dict get $info diffusion] x0 y0 x1 y1
            set pitch [dict get $info pitch]
            set shift [expr {$gate($r) - [dict get $info gate]}]
            box values 0 0 0 0
            getcell [dict get $info cell] child 0 0 parent [expr {$x - $x0}] $shift
            set base [expr {$y0 + $shift}]

            set j 0
            foreach net $strips {
                set sx [expr {$x + 29 + $j * $pitch}]
                rect m1 [expr {$sx - 23}] [expr {$track($below,$net) - 26}] [expr {$sx + 23}] [expr {$base + 20}]
                via via1 $sx $track($below,$net)
                dict lappend reach $below,$net $sx
                incr j
            }

            set pad [dict get $info pad]
            foreach group [groups $gates] {
                lassign $group net first last
                set gx0 [expr {$x + 29 + $first * $pitch + $pitch / 2}]
                set gx1 [expr {$x + 29 + $last * $pitch + $pitch / 2}]
                rect m1 [expr {$gx0 - $pad}] [expr {$gate($r) - 23}] [expr {$gx1 + $pad}] [expr {$gate($r) + 23}]
                set gx [expr {($gx0 + $gx1) / 2}]
                via via1 $gx $gate($r)
                via via2 $gx $gate($r)
                rect m3 [expr {$gx - 30}] $gate($r) [expr {$gx + 30}] $track($r,$net)
                via via2 $gx $track($r,$net)
                dict lappend reach $r,$net $gx
            }
            set x [expr {$x + $x1 - $x0}]
        }
        set right [expr {max($right, $x)}]

        # one n-well over each pmos row and the channel above it, where that row is pmos too
        if {$type eq "p"} {
            set ceiling [expr {$gate($r) + 100}]
            if {$r > 0 && [lindex $rows [expr {$r - 1}] 0] eq "p"} {set ceiling $rowbottom([expr {$r - 1}])}
            rect nwell [expr {$left - 80}] [expr {$rowbottom($r) - 80}] [expr {$x + 80}] $ceiling
        }
    }

    # spines for nets in more than one channel and for capacitor plates
    set spined {}
    foreach key [dict keys $reach] {
        set net [lindex [split $key ,] 1]
        dict lappend channels $net $key
    }
    foreach capacitor $capacitors {
        foreach net [lrange $capacitor 1 2] {if {$net ni $spined} {lappend spined $net}}
    }
    dict for {net keys} $channels {
        if {[llength $keys] > 1 && $net ni $spined} {lappend spined $net}
    }
    set k 0
    foreach net $spined {
        set spine($net) [expr {$right + 200 + 200 * $k}]
        set low($net) 1e9
        set high($net) -1e9
        incr k
    }
    set edge [expr {$right + 200 * $k + 300}]

    # tracks
    dict for {key places} $reach {
        lassign [split $key ,] c net
        set ty $track($c,$net)
        set x0 [expr {[tcl::mathfunc::min {*}$places] - 40}]
        set x1 [expr {[tcl::mathfunc::max {*}$places] + 40}]
        if {[info exists spine($net)]} {
            set x1 [expr {$spine($net) + 40}]
            via via2 $spine($net) $ty
            set low($net) [expr {min($low($net), $ty)}]
            set high($net) [expr {max($high($net), $ty)}]
        }
        rect m2 $x0 [expr {$ty - 40}] $x1 [expr {$ty + 40}]
    }

    # capacitors, from the top down, with both plates strapped on metal4 to their spines
    set cy 0
    foreach capacitor $capacitors {
        lassign $capacitor side upper lower
        set info [capacitor $side]
        lassign [dict get $info plate] px0 py0 px1 py1
        lassign [dict get $info top] tx0 ty0 tx1 ty1
        set dx [expr {$edge + 400 - $px0}]
        set dy [expr {$cy - $py1}]
        box values 0 0 0 0
        getcell [dict get $info cell] child 0 0 parent $dx $dy

        set sy [expr {$ty1 + $dy - 200}]
        rect m4 $spine($upper) [expr {$sy - 40}] [expr {$tx0 + $dx + 200}] [expr {$sy + 40}]
        via via3 $spine($upper) $sy
        set low($upper) [expr {min($low($upper), $sy)}]
        set high($upper) [expr {max($high($upper), $sy)}]

        set by [expr {$ty0 + $dy + 200}]
        set tab [expr {$px0 + $dx - 300}]
        rect m3 [expr {$tab - 40}] [expr {$by - 60}] [expr {$px0 + $dx + 20}] [expr {$by + 60}]
        via via3 $tab $by
        rect m4 $spine($lower) [expr {$by - 40}] $tab [expr {$by + 40}]
        via via3 $spine($lower) $by
        set low($lower) [expr {min($low($lower), $by)}]
        set high($lower) [expr {max($high($lower), $by)}]

        set cy [expr {$cy - ($py1 - $py0) - 400}]
    }

    foreach net $spined {
        rect m3 [expr {$spine($net) - 40}] [expr {$low($net) - 60}] [expr {$spine($net) + 40}] [expr {$high($net) + 60}]
    }

    # port labels, on the spine where there is one, else on the first track
    foreach port $ports {
        if {[info exists spine($port)]} {
            box values [expr {$spine($port) - 20}] [expr {$high($port) - 20}] [expr {$spine($port) + 20}] [expr {$high($port) + 20}]
            label $port c m3
        } else {
            set key [lindex [dict get $channels $port] 0]
            set ty $track($key)
            set tx [lindex [dict get $reach $key] 0]
            box values [expr {$tx - 20}] [expr {$ty - 20}] [expr {$tx + 20}] [expr {$ty + 20}]
            label $port c m2
        }
    }
}

proc save_gds {top} {
    load $top
    select top cell
    gds write ../gds/$top.gds
}

# Switched-capacitor CMFB: the eight transmission gates as a pmos row over an nmos row, switches on
# one plate net sharing a diffusion, then the sense capacitors (outputs to cmfb) and the refresh
# capacitors, whose top and bottom nets on each side are given in plates.
proc switched_cmfb {top wn wp sense refresh plates} {
    lassign $plates tp bp tn bn
    foreach {type model w l on off rail} [list p pfet_01v8_lvt $wp 0.35 p1b p2b vdd n nfet_01v8_lvt $wn 0.15 p1 p2 vss] {
        set switches($type) [list $type [list [list 0 tap $rail] \
            [list 0.4 dev $model $w $l [list $tp vcm $tn] [list $on $on]] \
            [list 0.5 dev $model $w $l [list $bp vbref $bn] [list $on $on]] \
            [list 0.5 dev $model $w $l [list $tp outp] $off] \
            [list 0.5 dev $model $w $l [list $tn outn] $off] \
            [list 0.5 dev $model $w $l [list $bp cmfb $bn] [list $off $off]] [list 0.4 tap $rail]]]
    }
    build $top [list $switches(p) $switches(n)] \
        [list [list $sense outp cmfb] [list $sense outn cmfb] [list $refresh $tp $bp] [list $refresh $tn $bn]] \
        {outp outn cmfb vcm vbref p1 p1b p2 p2b vdd vss}
    save_gds $top
}
