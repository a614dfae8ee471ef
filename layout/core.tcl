# Drawn core of the first integrator: ota1, sre1 and cmfb1, written to build/gds

# capacitor sides in um
set cload 19.9    ;# ota1 xccp and xccn, 0.8 pF
set cboost 15.66  ;# sre1 CB, 0.5 pF
set csense 6.9    ;# cmfb1 Cc and Cs, 100 fF

source [file join [file dirname [info script]] rows.tcl]

# ota1: current sources, pmos cascodes, nmos cascodes and tail, input pair, sinks and bias
proc ota1 {} {
    global cload

    # pmos sources in two rows, interdigitated, with the bias diodes in the middle. Each row is
    # split by an n-tap, so that no diffusion lies 15 um or more from one, and each half has a
    # dummy at both ends.
    set rows {
        {{foldp foldn foldp foldn foldp foldn foldp foldn foldp bnc} {bp foldn foldp foldn foldp foldn foldp foldn foldp foldn foldp}}
        {{foldn foldp foldn foldp foldn foldp foldn foldp foldn bt} {foldp foldn foldp foldn foldp foldn foldp foldn foldp foldn}}
    }
    set sources {}
    foreach row $rows {
        lassign $row left right
        set halves {}
        foreach drains [list $left $right] {
            set strips [concat vdd [shared vdd $drains] vdd]
            set gates [concat vdd [lrepeat [expr {2 * [llength $drains]}] bp] vdd]
            lappend halves [list 0.4 dev pfet_01v8 2.8 1 $strips $gates]
        }
        lappend sources [list p [list {0 tap vdd} [lindex $halves 0] {0.4 tap vdd} [lindex $halves 1] {0.4 tap vdd}]]
    }

    # pmos cascodes, common centroid in halves of six fingers: xm5p, xm5n, tap, xm5n, xm5p
    set cascodes [list p [list {0 tap vdd} \
        [list 0.4 dev pfet_01v8 4 0.75 [shared foldp {outp outp outp}] [lrepeat 6 bpc]] \
        [list 0.5 dev pfet_01v8 4 0.75 [shared foldn {outn outn outn}] [lrepeat 6 bpc]] \
        {0.4 tap vdd} \
        [list 0.4 dev pfet_01v8 4 0.75 [shared foldn {outn outn outn}] [lrepeat 6 bpc]] \
        [list 0.5 dev pfet_01v8 4 0.75 [shared foldp {outp outp outp}] [lrepeat 6 bpc]] \
        {0.5 dev pfet_01v8 1 1.2 {bpc vdd} bpc} {0.4 tap vdd}]]

    # nmos cascodes as xm7p, xm7n, xm7p with two, four and two fingers, then the tail and its diode
    set middle [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 4 0.5 {sinkp outp sinkp} {bnc bnc}] \
        [list 0.5 dev nfet_01v8 4 0.5 {sinkn outn sinkn outn sinkn} {bnc bnc bnc bnc}] \
        [list 0.5 dev nfet_01v8 4 0.5 {sinkp outp sinkp} {bnc bnc}] \
        [list 0.5 dev nfet_01v8 4 0.5 {vss tail vss tail vss tail vss tail vss tail} [lrepeat 9 bt]] \
        {0.5 dev nfet_01v8 2 0.5 {bt vss} bt} {0.4 tap vss}]]

    # input pair, common centroid: xm1p, xm1n, xm1p with five, ten and five fingers
    set pair [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8_lvt 10 0.3 \
            [concat {foldn tail foldn tail foldn} [shared tail {foldp foldp foldp foldp foldp}] {foldn tail foldn tail foldn}] \
            [concat [lrepeat 5 inp] [lrepeat 10 inn] [lrepeat 5 inp]]] \
        {0.4 tap vss}]]

    # sinks xm9p/xm9n as ABBA, then xmb0, with a dummy at each end
    set sinks [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 6 2 {vss vss sinkp vss sinkn vss sinkn vss sinkp vss ib ib} \
            [concat vss [lrepeat 8 cmfb] {ib ib}]] \
        {0.5 dev nfet_01v8 3 2 {bp vss bpc} {ib ib}} \
        {0.5 dev nfet_01v8 0.42 2 {bnc vss} bnc} {0.4 tap vss}]]

    build ota1 [concat $sources [list $cascodes $middle $pair $sinks]] \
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
    foreach {type rail one two model w l} {p vdd dn1 dn2 pfet_01v8 1 0.25 n vss dp1 dp2 nfet_01v8 0.5 0.15} {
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
        {0.5 dev pfet_01v8_lvt 2 1 {dp1 sp dp2} {inp inn}} {0.4 tap vdd}]]

    # nmos bias: xmbn1, xmd and xmtn interleaved and xmbn2 in one diffusion, xmpb, then the nmos pair
    set sinks [list n [list {0 tap vss} \
        [list 0.4 dev nfet_01v8 2 1 {dp1 vss dp1 vss ib vss sn vss ib vss ib vss sn vss ib vss dp2 vss dp2} [lrepeat 18 ib]] \
        {0.5 dev nfet_01v8 2 1 {pb vss} ib} \
        {0.5 dev nfet_01v8_lvt 1 1 {dn1 sn dn2} {inp inn}} {0.4 tap vss}]]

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
