# Switched capacitors of both integrators: sc1 and sc2, written to build/gds

source [file join [file dirname [info script]] rows.tcl]

# Every phase line gates devices of one row only, so it stays on its own channel track and never
# gets a spine. The summing nodes leave their rows on tracks above the gate tracks of their
# channel, and all capacitor wiring lies right of the rows, so no phase line crosses them.

proc via4 {x y} {
    box values [expr {$x - 120}] [expr {$y - 120}] [expr {$x + 120}] [expr {$y + 120}]
    sky130::via4_draw
}

# narrow MIM strips for the dummy ring
proc strip {w l} {
    global made
    set key [list strip $w $l]
    if {[dict exists $made $key]} {return [dict get $made $key]}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    set info [dict create cell $cell plate [bbox $cell m3] metal [bbox $cell m4]]
    dict set made $key $info
    return $info
}

# Place a generator cell with its bottom plate's lower left corner at x y, mirrored left to right
# if asked, and return a command that maps a child x to the parent's. A dummy gets its top plate
# shorted to its bottom plate on metal4.
proc place {info x y {dummy 0} {mirror 0}} {
    lassign [dict get $info plate] px0 py0 px1
    set dy [expr {$y - $py0}]
    box values 0 0 0 0
    if {$mirror} {
        set dx [expr {$x + $px1}]
        getcell [dict get $info cell] h child 0 0 parent $dx $dy
        set map [list apply {{dx cx} {expr {$dx - $cx}}} $dx]
    } else {
        set dx [expr {$x - $px0}]
        getcell [dict get $info cell] child 0 0 parent $dx $dy
        set map [list apply {{dx cx} {expr {$dx + $cx}}} $dx]
    }
    if {$dummy} {
        lassign [dict get $info metal] mx0 my0 mx1 my1
        set ends [lsort -integer [list [{*}$map $mx0] [{*}$map $mx1]]]
        rect m4 [lindex $ends 0] [expr {$my0 + $dy}] [lindex $ends 1] [expr {$my1 + $dy}]
    }
    return $map
}

# spine x of each net, read from the labels that build leaves; labels of inner nets are removed
proc spines {top nets ports} {
    load $top
    foreach net $nets {
        findlabel $net
        lassign [box values] x0 y0 x1 y1
        dict set found $net [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        if {$net ni $ports} {erase labels}
    }
    return $found
}

# MIM array right of the spines. Rows are lists of unit codes, drawn from the top; codes maps a
# code to its {top bottom} nets, and x is a dummy unit. Top plates join on metal5 straps across
# each row. Even rows bring their bottom plates down and odd rows up, on metal3 tabs, to metal4
# lanes in the gap between the pair. A ring of narrow dummy strips on one metal3 frame surrounds
# the array and is tied to vss.
#
# Odd columns are mirrored, so neighbouring units face contact to contact and top plate to top
# plate. Otherwise each contact couples into the next unit's top plate, which adds to some units
# of a capacitor and not to others. A shield, given as the x y of a spine's upper end, is a vss
# line that carries on up from there.
proc capacitor_array {top side rows codes spine {shield {}}} {
    set unit [capacitor $side]
    dict set unit metal [bbox [dict get $unit cell] m4]
    lassign [dict get $unit plate] px0 py0 px1 py1
    lassign [dict get $unit top] tx0 ty0 tx1 ty1
    set width [expr {$px1 - $px0}]
    set height [expr {$py1 - $py0}]
    set gap 240
    set count [llength $rows]
    set columns [llength [lindex $rows 0]]
    set tall [strip 2 $side]
    set flat [strip $side 2]
    set band [expr {[lindex [dict get $tall plate] 2] - [lindex [dict get $tall plate] 0]}]
    set thin [expr {[lindex [dict get $flat plate] 3] - [lindex [dict get $flat plate] 1]}]
    load $top
    select top cell
    set left [expr {[lindex [select bbox] 2] + 400}]
    set ceiling [lindex [select bbox] 3]
    select clear
    set x0 [expr {$left + $band + $gap}]
    set x1 [expr {$x0 + $columns * ($width + $gap) - $gap}]

    # Lanes between each even row and the odd row below it. They keep 1.5 um from both rows,
    # because a tab must stay 1.34 um from the other row's top plate (capm.11). Each row's own
    # lanes lie on its side of the gap, and a vss lane runs next to either row to shield the top
    # plates from the bottom-plate lanes.
    for {set r 0} {$r < $count} {incr r} {
        set pair [expr {$r / 2}]
        if {![info exists lanes($pair)]} {set lanes($pair) vss}
        foreach code [lindex $rows $r] {
            if {$code eq "x"} continue
            set net [lindex [dict get $codes $code] 1]
            if {$net ni $lanes($pair)} {lappend lanes($pair) $net}
        }
        if {$r % 2} {lappend lanes($pair) vss}
    }

    # rows from the top
    set y [expr {$ceiling - $thin - $gap}]
    for {set r 0} {$r < $count} {incr r} {
        set rowtop($r) $y
        set y [expr {$y - $height}]
        if {$r % 2 == 0 && $r + 1 < $count} {
            set k 0
            foreach net $lanes([expr {$r / 2}]) {
                set lane($r,$k) [expr {$y - 300 - 160 * $k}]
                incr k
            }
            set y [expr {$y - 600 - 160 * ($k - 1)}]
        } else {
            set y [expr {$y - $gap}]
        }
    }
    set floor [expr {$y - $thin}]

    # dummy ring: strips at the row and column ends, all on one metal3 frame
    rect m3 $left $floor [expr {$left + $band}] $ceiling
    rect m3 [expr {$x1 + $gap}] $floor [expr {$x1 + $gap + $band}] $ceiling
    rect m3 $left [expr {$ceiling - $thin}] [expr {$x1 + $gap + $band}] $ceiling
    rect m3 $left $floor [expr {$x1 + $gap + $band}] [expr {$floor + $thin}]
    for {set r 0} {$r < $count} {incr r} {
        place $tall $left [expr {$rowtop($r) - $height}] 1
        place $tall [expr {$x1 + $gap}] [expr {$rowtop($r) - $height}] 1
    }
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * ($width + $gap)}]
        place $flat $x [expr {$ceiling - $thin}] 1
        place $flat $x $floor 1
    }
    set ties [list vss [expr {$floor + $thin / 2}]]
    via via3 [expr {$left + $band / 2}] [expr {$floor + $thin / 2}]
    rect m4 [lindex [dict get $spine vss] 0] [expr {$floor + $thin / 2 - 40}] [expr {$left + $band / 2}] [expr {$floor + $thin / 2 + 40}]
    via via3 [lindex [dict get $spine vss] 0] [expr {$floor + $thin / 2}]

    # Units, metal5 straps and metal4 lanes. Every strap and shield lane runs on to the right ring,
    # so every unit of a row lies under the same straps and the strap parasitics fall on each
    # capacitor in proportion to its units.
    set reach {}
    set right [expr {$x1 + $gap + $band / 2}]
    for {set pair 0} {$pair < $count / 2} {incr pair} {
        foreach k [list 0 [expr {[llength $lanes($pair)] - 1}]] {
            dict lappend reach m4,$lane([expr {2 * $pair}],$k),vss [expr {$right - 40}]
        }
    }
    for {set r 0} {$r < $count} {incr r} {
        set nets {}
        foreach code [lindex $rows $r] {
            if {$code eq "x"} continue
            set net [lindex [dict get $codes $code] 0]
            if {$net ni $nets} {lappend nets $net}
        }
        set middle [expr {$rowtop($r) - $height / 2}]
        set k 0
        foreach net $nets {
            set strap($net) [expr {$middle + 800 * $k - 400 * ([llength $nets] - 1)}]
            incr k
        }
        set c 0
        foreach code [lindex $rows $r] {
            set x [expr {$x0 + $c * ($width + $gap)}]
            set map [place $unit $x [expr {$rowtop($r) - $height}] [expr {$code eq "x"}] [expr {$c % 2}]]
            if {$code eq "x"} {
                set bottom vss
            } else {
                lassign [dict get $codes $code] upper bottom
                set tx [{*}$map [expr {($tx0 + $tx1) / 2}]]
                via4 $tx $strap($upper)
                dict lappend reach m5,$strap($upper),$upper $tx [expr {$right - 160}]
            }
            set pair [expr {$r / 2}]
            if {$r % 2 == 0} {
                set ly $lane($r,[lsearch $lanes($pair) $bottom])
                set bx [expr {$x + 200}]
                rect m3 [expr {$bx - 50}] [expr {$ly - 60}] [expr {$bx + 50}] [expr {$rowtop($r) - $height + 20}]
            } else {
                set ly $lane([expr {$r - 1}],[lindex [lsearch -all $lanes($pair) $bottom] end])
                set bx [expr {$x + $width - 300}]
                rect m3 [expr {$bx - 50}] [expr {$rowtop($r) - 20}] [expr {$bx + 50}] [expr {$ly + 60}]
            }
            via via3 $bx $ly
            dict lappend reach m4,$ly,$bottom $bx
            incr c
        }
    }

    # straps and lanes run left to their spines, which are stretched to reach them
    dict for {key places} $reach {
        lassign [split $key ,] layer y net
        lassign [dict get $spine $net] sx sy
        set far [expr {[tcl::mathfunc::max {*}$places] + ($layer eq "m5" ? 160 : 40)}]
        if {$layer eq "m5"} {
            rect m5 [expr {$sx - 160}] [expr {$y - 160}] $far [expr {$y + 160}]
            via4 $sx $y
        } else {
            rect m4 [expr {$sx - 40}] [expr {$y - 40}] $far [expr {$y + 40}]
        }
        via via3 $sx $y
        lappend ties $net $y
    }
    foreach {net y} $ties {
        lassign [dict get $spine $net] sx sy
        rect m3 [expr {$sx - 40}] [expr {min($y, $sy) - 60}] [expr {$sx + 40}] [expr {max($y, $sy) + 60}]
    }

    # shield, tied to the vss lanes that cross it
    if {$shield ne ""} {
        lassign $shield sx sy
        rect m3 [expr {$sx - 40}] [expr {$sy + 200}] [expr {$sx + 40}] [expr {$ceiling - $thin - $gap}]
        for {set pair 0} {$pair < $count / 2} {incr pair} {
            foreach k [list 0 [expr {[llength $lanes($pair)] - 1}]] {
                set ly $lane([expr {2 * $pair}],$k)
                if {$ly > $sy + 300} {via via3 $sx $ly}
            }
        }
    }
}

# sc1: bottom-plate switches, pmos over nmos, then the top-plate switches and the resets
proc sc1 {} {
    set ports {vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb gp gn cmfb vbref dacp dacn}
    set inner {tsp tsn bsp bsn bdp bdn}

    # Bottom-plate switches: one diffusion for each bottom plate, the reference switches in two
    # fingers. The DAC-only units' switches are half the width of the input units'.
    foreach {type model w l rail on rpos rneg} {p pfet_01v8_lvt 4 0.35 vdd p1db rpb rnb n nfet_01v8_lvt 2 0.15 vss p1d rp rn} {
        set half [expr {$w / 2}]
        set bottom($type) [list $type [list [list 0 tap $rail] \
            [list 0.4 dev $model $w $l {inp bsp refp bsp refn bsp} [list $on $rpos $rpos $rneg $rneg]] \
            [list 0.4 tap $rail] \
            [list 0.4 dev $model $half $l {dacp bdp refp bdp refn bdp} [list $on $rpos $rpos $rneg $rneg]] \
            [list 0.5 dev $model $half $l {bdn refp bdn refn bdn dacn} [list $rneg $rneg $rpos $rpos $on]] \
            [list 0.4 tap $rail] \
            [list 0.4 dev $model $w $l {bsn refp bsn refn bsn inn} [list $rneg $rneg $rpos $rpos $on]] \
            [list 0.4 tap $rail]]]
    }

    # top-plate switches: vcmi on p1, the summing node on p2 in two fingers
    set upper [list p [list {0 tap vdd} \
        {0.4 dev pfet_01v8_lvt 6 0.35 {vcmi tsp gn tsp} {p1b p2b p2b}} \
        {0.5 dev pfet_01v8_lvt 6 0.35 {tsn gp tsn vcmi} {p2b p2b p1b}} {0.4 tap vdd} \
        [list 0.4 dev pfet_01v8 10 0.15 [concat [shared vcm {outp outp}] [lrange [shared vcm {outn outn}] 1 end]] [lrepeat 8 rstb]] \
        {0.4 tap vdd}]]
    set lower [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 12 0.15 [shared vcmi {gn gn}] [lrepeat 4 rst]] \
        {0.5 dev nfet_01v8_lvt 3 0.15 {vcmi tsp gn tsp} {p1 p2 p2}} {0.4 tap vss} \
        {0.4 dev nfet_01v8_lvt 3 0.15 {tsn gp tsn vcmi} {p2 p2 p1}} \
        [list 0.5 dev nfet_01v8 12 0.15 [shared vcmi {gp gp}] [lrepeat 4 rst]] {0.4 tap vss} \
        [list 0.4 dev nfet_01v8 10 0.15 [concat [shared vcm {outp outp}] [lrange [shared vcm {outn outn}] 1 end]] [lrepeat 8 rst]] \
        {0.5 dev nfet_01v8 4 0.15 {vbref cmfb} rst} {0.4 tap vss}]]

    set wired [lsearch -all -inline -not -regexp $ports {^p2db?$}]
    build sc1 [list $bottom(p) $bottom(n) $upper $lower] {} [concat $wired $inner]
    set spine [spines sc1 {vss gn gp tsp tsn outp outn bsp bsn bdp bdn} $ports]

    # p2d and p2db drive nothing here; their pins sit on stubs above the rows
    foreach net {p2d p2db} x {0 400} {
        rect m2 $x 400 [expr {$x + 200}] 480
        box values [expr {$x + 80}] 420 [expr {$x + 120}] 460
        label $net c m2
    }

    # Common centroid of each side's three parts: each side's DAC-only unit (Dp, Dn) lies next to
    # the centre, and its three input units and its sixteen Ci1 units have their centroid on it,
    # so Cs1, its input part and Ci1 follow a linear gradient together. The n side is the p side
    # turned through the centre of the 4 x 10 array.
    set codes {Ip {gn outp} In {gp outn} Sp {tsp bsp} Sn {tsn bsn} Dp {tsp bdp} Dn {tsn bdn}}
    capacitor_array sc1 15.66 {
        {Ip Ip Ip Ip Sp In Ip Ip Ip In}
        {Ip In Ip In Dp Sp Sn Ip In Ip}
        {In Ip In Sp Sn Dn Ip In Ip In}
        {Ip In In In Ip Sn In In In In}
    } $codes $spine
    save_gds sc1
}

# Neighbouring single fingers on two gate nets leave no room between their gate risers, so such
# devices are drawn one finger apart.
proc apart {item} {
    lassign $item gap kind model w l strips gates
    set items {}
    for {set k 0} {$k < [llength $gates]} {incr k} {
        lappend items [list [expr {$k ? 0.5 : $gap}] dev $model $w $l [lrange $strips $k [expr {$k + 1}]] [lindex $gates $k]]
    }
    return $items
}

# sc2: the same plan with smaller switches; Cs2 and Cd2 share their top plates
proc sc2 {} {
    set ports {vdd vss inp inn outp outn refp refn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rp rpb rn rnb rst rstb sump sumn cmfb vbref}
    set inner {topp topn botsp botsn botdp botdn}

    # bottom-plate switches: Cs2 to the input or vcm, Cd2 to vcm or a reference
    foreach {type model ws wd l rail one two rpos rneg} {p pfet_01v8_lvt 2 1 0.35 vdd p1db p2db rpb rnb n nfet_01v8_lvt 1 0.5 0.15 vss p1d p2d rp rn} {
        set items {}
        foreach item [list [list 0 tap $rail] \
            [list 0.4 dev $model $ws $l {inp botsp vcm} [list $one $two]] \
            [list 0.5 dev $model $wd $l {refn botdp vcm} [list $rneg $one]] \
            [list 0.5 dev $model $wd $l {botdp refp} $rpos] [list 0.4 tap $rail] \
            [list 0.4 dev $model $wd $l {refp botdn} $rneg] \
            [list 0.5 dev $model $wd $l {vcm botdn refn} [list $one $rpos]] \
            [list 0.5 dev $model $ws $l {vcm botsn inn} [list $two $one]] [list 0.4 tap $rail]] {
            if {[lindex $item 1] eq "dev"} {set item [apart $item]} else {set item [list $item]}
            lappend items {*}$item
        }
        set bottom($type) [list $type $items]
    }

    # Top-plate switches. Tracks and spines take the order in which nets first appear here: outputs,
    # vcmi, top plates, then the rail of the last tap above the gate tracks. No output then lies next
    # to a top plate, and each top plate is kept off its own summing node: in the transfer bench
    # every 10 fF between topp and sump raises a2 by about 0.05%.
    set upper [list p [list \
        {0 dev pfet_01v8 10 0.15 {outp vcm outn} {rstb rstb}} \
        {0.5 dev pfet_01v8_lvt 2 0.35 {vcmi topp} p1b} {0.5 dev pfet_01v8_lvt 2 0.35 {vcmi topn} p1b} \
        {0.5 dev pfet_01v8_lvt 2 0.35 {topp sump} p2b} {0.5 dev pfet_01v8_lvt 2 0.35 {topn sumn} p2b} \
        {0.4 tap vdd}]]
    set lower [list n [list {0 tap vss} \
        {0.4 dev nfet_01v8 10 0.15 {outp vcm outn} {rst rst}} \
        {0.5 dev nfet_01v8 1 0.15 {vbref cmfb} rst} {0.4 tap vss} \
        {0.4 dev nfet_01v8_lvt 1 0.15 {vcmi topp} p1} {0.5 dev nfet_01v8_lvt 1 0.15 {vcmi topn} p1} \
        {0.5 dev nfet_01v8_lvt 1 0.15 {topp sump} p2} {0.5 dev nfet_01v8_lvt 1 0.15 {topn sumn} p2} \
        {0.5 dev nfet_01v8 8 0.15 {sump vcmi sumn} {rst rst}} {0.4 tap vss}]]

    build sc2 [list $bottom(p) $bottom(n) $upper $lower] {} [concat $ports $inner]
    set spine [spines sc2 {vss vcmi sump sumn topp topn outp outn botsp botsn botdp botdn} $ports]

    # Common centroid with one side to a row, so that a strap only passes over units of its own
    # side: the p units fill the outer rows and the n units the inner ones. Each side's Ci2 units
    # take the ends of its rows and its two Cs2 units are point-mirrored through the centre; Cd2p
    # and Cd2n fill one of the two middle places left, and x units the other. The spine of vcmi
    # stops below the array, so a shield carries it on between the outputs and top plates.
    set codes {Ip {sump outp} In {sumn outn} Sp {topp botsp} Sn {topn botsn} Dp {topp botdp} Dn {topn botdn}}
    capacitor_array sc2 6.92 {{Ip Sp Dp Ip} {In Sn x In} {In Dn Sn In} {Ip x Sp Ip}} $codes $spine [dict get $spine vcmi]
    save_gds sc2
}

# A failed step must fail make, so errors leave Magic with a non-zero status.
if {[catch {sc1; sc2} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
