# Drawn second integrator: ota2 and cmfb2, written to ../gds

# capacitor sides in um
set cload 4.85    ;# ota2 xcop and xcon, 50 fF
set csense 4.32   ;# cmfb2 Cc, 40 fF
set cshare 3.01   ;# cmfb2 Cs, 20 fF

source [file join [file dirname [info script]] rows.tcl]

# ota2: pmos sources, pmos cascodes, nmos cascodes and tail, input pair, sinks and bias
proc ota2 {} {
    global cload

    # pmos sources as ABBA in 2 um fingers with a dummy at each end, then xmb4 and xmb5 in the
    # same fingers
    set sources [list p [list {0 tap vdd} \
        [list 0.4 dev pfet_01v8 2 1 [concat vdd [shared vdd {foldp foldn foldn foldp}] vdd] \
            [concat vdd [lrepeat 8 bp] vdd]] \
        {0.5 dev pfet_01v8 2 1 {bnc vdd bpx vdd} {bp bp bp}} {0.4 tap vdd}]]

    # pmos cascodes as xm5p, xm5n, xm5p with one, two and one fingers, then the replica xmb7 in
    # the same fingers and the bpc diode
    set cascodes [list p [list {0 tap vdd} \
        {0.4 dev pfet_01v8 2 0.5 {foldp outp} bpc} \
        {0.5 dev pfet_01v8 2 0.5 {outn foldn outn} {bpc bpc}} \
        {0.5 dev pfet_01v8 2 0.5 {outp foldp} bpc} \
        {0.5 dev pfet_01v8 2 0.5 {bp bpx bp bpx} {bpc bpc bpc}} \
        {0.5 dev pfet_01v8 0.42 1.4 {bpc vdd} bpc} {0.4 tap vdd}]]

    # nmos cascodes likewise, then the tail in nine 1 um fingers
    set middle [list n [list {0 tap vss} \
        {0.4 dev nfet_01v8 1 0.5 {sinkp outp} bnc} \
        {0.5 dev nfet_01v8 1 0.5 {outn sinkn outn} {bnc bnc}} \
        {0.5 dev nfet_01v8 1 0.5 {outp sinkp} bnc} \
        [list 0.5 dev nfet_01v8 1 1 {vss tail vss tail vss tail vss tail vss tail} [lrepeat 9 ib]] \
        {0.4 tap vss}]]

    # input pair, common centroid: xm1p and xm1n as ABBAABBA around shared tail strips
    set pair [list n [list {0 tap vss} \
        {0.4 dev nfet_01v8_lvt 1 0.5 {foldn tail foldp tail foldn tail foldp tail foldn} \
            {inp inn inn inp inp inn inn inp}} \
        {0.4 tap vss}]]

    # sinks as ABBA between dummies, tap, then xmb0, xmb1 and xmb2 in the same 1 um fingers over
    # two diffusions, and xmb3. Every terminal of a dummy is on one net, as LVS drops only those.
    set sinks [list n [list {0 tap vss} \
        {0.4 dev nfet_01v8 1 1 {sinkp sinkp vss sinkn vss sinkp sinkp} {sinkp cmfb cmfb cmfb cmfb sinkp}} \
        {0.4 tap vss} \
        {0.4 dev nfet_01v8 1 1 {vss vss ib vss bp vss ib vss bpc bpc} {vss ib ib ib ib ib ib ib bpc}} \
        {0.5 dev nfet_01v8 1 1 {ib vss bp} {ib ib}} \
        {0.5 dev nfet_01v8 0.42 2 {bnc vss} bnc} {0.4 tap vss}]]

    build ota2 [list $sources $cascodes $middle $pair $sinks] \
        [list [list $cload outp vss] [list $cload outn vss]] \
        {vdd vss inp inn outp outn cmfb ib}
    save_gds ota2
}

# A failed step must fail the run, so errors leave Magic with a non-zero status.
if {[catch {ota2; switched_cmfb cmfb2 0.42 0.84 $csense $cshare {sap sbp san sbn}} problem]} {
    puts stderr "layout: $problem"
    exit 1
}
quit -noprompt
