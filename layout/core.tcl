# Drawn core of the first integrator: ota1, sre1 and cmfb1, written to build/gds

# capacitor sides in um
set cload 23      ;# ota1 xccp and xccn, 1.07 pF
set cboost 18.11  ;# sre1 CB, 0.67 pF
set csense 9.8    ;# cmfb1 Cc and Cs, 200 fF

source [file join [file dirname [info script]] rows.tcl]

# ota1: current sources, pmos cascodes, nmos cascodes and tail, input pair, sinks and bias
proc ota1 {} {
    global cload

    # pmos sources in three rows, interdigitated, with the bias copies xmb4 (bnc) and xmb7 (bt) in
    # the middle of the first. Each row is split by an n-tap, so that no diffusion lies 15 um or
    # more from one, and each half has a dummy at both ends. Every row holds eight drains of each
    # side, two fingers each, so 48 fingers a side.
    set rows {
        {{foldp foldn foldp foldn foldp foldn foldp foldn bnc} {bt foldn foldp foldn foldp foldn foldp foldn foldp}}
        {{foldn foldp foldn foldp foldn foldp foldn foldp} {foldp foldn foldp foldn foldp foldn foldp foldn}}
        {{foldp foldn foldp foldn foldp foldn foldp foldn} {foldn foldp foldn foldp foldn foldp foldn foldp}}
    }
    set sources {}
    set last [expr {[llength $rows] - 1}]
    foreach row $rows {
        lassign $row left right
        set halves {}
        foreach drains [list $left $right] {
            set strips [concat vdd [shared vdd $drains] vdd]
            set gates [concat vdd [lrepeat [expr {2 * [llength $drains]}] bp] vdd]
            lappend halves [list 0.4 dev pfet_01v8 2.8 1 $strips $gates]
        }
        set items [list {0 tap vdd} [lindex $halves 0] {0.4 tap vdd} [lindex $halves 1] {0.4 tap vdd}]
        # the bp diode xmb5, three source fingers, in its own diffusion at the end of the last row
        if {[llength $sources] == $last} {
            lappend items {0.5 dev pfet_01v8 2.8 1 {bp vdd bp vdd} {bp bp bp}} {0.4 tap vdd}
        }
        lappend sources [list p $items]
    }

    # pmos cascodes, common centroid in halves of eight fingers: xm5p, xm5n, tap, xm5n, xm5p
    set cascodes [list p [list {0 tap vdd} \
        [list 0.4 dev pfet_01v8 4 0.75 [shared foldp {outp outp outp outp}] [lrepeat 8 bpc]] \
        [list 0.5 dev pfet_01v8 4 0.75 [shared foldn {outn outn outn outn}] [lrepeat 8 bpc]] \
        {0.4 tap vdd} \
        [list 0.4 dev pfet_01v8 4 0.75 [shared foldn {outn outn outn outn}] [lrepeat 8 bpc]] \
        [list 0.5 dev pfet_01v8 4 0.75 [shared foldp {outp outp outp outp}] [lrepeat 8 bpc]] \
        {0.5 dev pfet_01v8 1.5 1.2 {bpc vdd} bpc} {0.4 tap vdd}]]

    # nmos cascodes as xm7p, xm7n, xm7p with two, four and two fingers, then the tail (twelve
    # fingers) and its diode
    set middle [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 5.4 0.5 {sinkp outp sinkp} {bnc bnc}] \
        [list 0.5 dev nfet_01v8 5.4 0.5 {sinkn outn sinkn outn sinkn} {bnc bnc bnc bnc}] \
        [list 0.5 dev nfet_01v8 5.4 0.5 {sinkp outp sinkp} {bnc bnc}] \
        [list 0.5 dev nfet_01v8 4 0.5 [concat vss [lrepeat 6 tail vss]] [lrepeat 12 bt]] \
        {0.5 dev nfet_01v8 2 0.5 {bt vss} bt} {0.4 tap vss}]]

    # input pair, common centroid: xm1p, xm1n, xm1p with five, ten and five fingers
    set pair [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8_lvt 13.4 0.3 \
            [concat {foldn tail foldn tail foldn} [shared tail {foldp foldp foldp foldp foldp}] {foldn tail foldn tail foldn}] \
            [concat [lrepeat 5 inp] [lrepeat 10 inn] [lrepeat 5 inp]]] \
        {0.4 tap vss}]]

    # sinks xm9p/xm9n, sixteen 3 um fingers a side, in two rows of four pieces with a tap between
    # pieces: the pieces run AB BA BA AB over the first row and BA AB AB BA over the second, two
    # fingers to a drain and a dummy at each end. The bias sinks follow on the second row: xmb1
    # and xmb2 (two sink fingers each) and the ib diode xmb0 (three), with shorted dummies at the
    # ends, then the weak diode xmb3.
    set sinks {}
    foreach order {{ab ba ba ab} {ba ab ab ba}} {
        set items [list {0 tap vss}]
        foreach piece $order {
            set drains [expr {$piece eq "ab" ? {sinkp sinkn} : {sinkn sinkp}}]
            lappend items [list 0.4 dev nfet_01v8 3 3 [concat vss [shared vss $drains] vss] \
                [concat vss [lrepeat 4 cmfb] vss]] {0.4 tap vss}
        }
        lappend sinks $items
    }
    lset sinks 1 [concat [lindex $sinks 1] { \
        {0.4 dev nfet_01v8 3 3 {vss vss bp vss bpc vss} {vss ib ib ib ib}} {0.4 tap vss} \
        {0.4 dev nfet_01v8 3 3 {vss ib vss ib ib} {ib ib ib ib}} {0.4 tap vss} \
        {0.5 dev nfet_01v8 0.42 2 {bnc vss} bnc} {0.4 tap vss}}]
    set sinks [list [list n [lindex $sinks 0]] [list n [lindex $sinks 1]]]

    build ota1 [concat $sources [list $cascodes $middle $pair] $sinks] \
        [list [list $cload outp vss] [list $cload outn vss]] \
        {vdd vss inp inn outp outn cmfb ib}
    save_gds ota1
}

# sre1: bias sources, pmos mirrors, nmos mirrors, bias sinks and the complementary pairs

# One half of a 1:30 mirror row, in pairs of fingers that share a drain: outputs of both sides
# interleaved, the diode at the inner end and a dummy at each end. The diode's own net ties its
# inner dummy.
proc mirror {rail diode outputs} {
    set strips [list $rail $rail]
    set gates [list $rail]
    foreach output $outputs {
        lappend strips [lindex $output 0] $rail
        lappend gates [lindex $output 1] [lindex $output 1]
    }
    lappend strips $diode $diode
    lappend gates $diode $diode
    return [list $strips $gates]
}

proc turned {half} {
    lassign $half strips gates
    list [lreverse $strips] [lreverse $gates]
}

proc sre1 {} {
    global cboost
    set ones {}
    set others {}
    for {set k 0} {$k < 15} {incr k} {
        lappend ones [expr {$k % 2 ? "n" : "p"}]
        lappend others [expr {$k % 2 ? "p" : "n"}]
    }

    # pmos and nmos mirrors: diodes at the centre, a tap between them
    foreach {type rail one two model w l} {p vdd dn1 dn2 pfet_01v8 1.33 0.25 n vss dp1 dp2 nfet_01v8 0.67 0.15} {
        set left {}
        set right {}
        foreach side $ones {lappend left [expr {$side eq "p" ? [list outp $one] : [list outn $two]}]}
        foreach side $others {lappend right [expr {$side eq "p" ? [list outp $one] : [list outn $two]}]}
        lassign [mirror $rail $one $left] strips1 gates1
        lassign [turned [mirror $rail $two [lreverse $right]]] strips2 gates2
        set mirrors($type) [list $type [list [list 0 tap $rail] [list 0.4 dev $model $w $l $strips1 $gates1] \
            [list 0.4 tap $rail] [list 0.4 dev $model $w $l $strips2 $gates2] [list 0.4 tap $rail]]]
    }

    # pmos bias: xmbp1, xmtp and xmbp2 in one diffusion, the diode xmpd, then the pmos pair
    set sources [list p [list {0 tap vdd} \
        {0.4 dev pfet_01v8 2 1 {dn1 vdd dn1 vdd sp vdd sp vdd dn2 vdd dn2} {pb pb pb pb pb pb pb pb pb pb}} \
        {0.5 dev pfet_01v8 2 1 {pb vdd} pb} \
        {0.5 dev pfet_01v8_lvt 2.67 1 {dp1 sp dp2} {inp inn}} {0.4 tap vdd}]]

    # nmos bias: xmbn1, xmd (six fingers) and xmtn interleaved and xmbn2 in one diffusion, xmpb, then the nmos pair
    set sinks [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 2 1 {dp1 vss dp1 vss ib vss sn vss ib vss sn vss ib vss dp2 vss dp2} [lrepeat 16 ib]] \
        {0.5 dev nfet_01v8 2 1 {pb vss} ib} \
        {0.5 dev nfet_01v8_lvt 1.33 1 {dn1 sn dn2} {inp inn}} {0.4 tap vss}]]

    build sre1 [list $sources $mirrors(p) $mirrors(n) $sinks] [list [list $cboost sn sp]] \
        {vdd vss inp inn outp outn ib}
    save_gds sre1
}

# A failed step must fail make, so errors leave Magic with a non-zero status.
if {[catch {ota1; sre1; switched_cmfb cmfb1 0.5 1 $csense $csense {tp bp tn bn}} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
