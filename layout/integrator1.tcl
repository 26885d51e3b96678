# First integrator layout

# Sizes from circuits/integrator1.spice: model, w and l in um, fingers
# (unit is every Cs1 and Ci1 capacitor, xcsa1 to xcib10)
set size {
    xtop1a  {pfet_01v8_lvt 24 0.35 4}
    xtop1b  {pfet_01v8_lvt 24 0.35 4}
    xtop2a  {pfet_01v8_lvt 24 0.35 4}
    xtop2b  {pfet_01v8_lvt 24 0.35 4}
    xrefpa  {pfet_01v8_lvt 24 0.35 4}
    xrefpb  {nfet_01v8_lvt 6 0.15 2}
    xrefna  {nfet_01v8_lvt 6 0.15 2}
    xrefnb  {pfet_01v8_lvt 24 0.35 4}
    xrsta   {pfet_01v8_lvt 16 0.35 2}
    xrstb   {pfet_01v8_lvt 16 0.35 2}
    xrstn   {nfet_01v8 0.5 0.15 1}
    xrstp   {pfet_01v8 1 0.15 1}
    xn      {nfet_01v8_lvt 8 0.15 1}
    xp      {pfet_01v8_lvt 16 0.35 2}
    XMENP   {pfet_01v8 1 0.15 1}
    XMENN   {nfet_01v8 0.5 0.15 1}
    XMB0    {nfet_01v8 20 1 4}
    XMNA    {nfet_01v8 20 1 4}
    XMPA    {pfet_01v8 30 0.5 3}
    XMPAC   {pfet_01v8 33 0.3 3}
    XMNB    {nfet_01v8 20 1 4}
    XMPB    {pfet_01v8 5 0.5 1}
    XMPG    {pfet_01v8 30 0.5 3}
    XMPGC   {pfet_01v8 33 0.3 3}
    XMNG    {nfet_01v8 1.3 0.5 1}
    XMT     {nfet_01v8 400 1 80}
    XMI1    {nfet_01v8_lvt 48 0.35 6}
    XMI2    {nfet_01v8_lvt 48 0.35 6}
    XMPF1   {pfet_01v8 570 0.5 57}
    XMPF2   {pfet_01v8 570 0.5 57}
    XMPK1   {pfet_01v8 90 0.5 9}
    XMPK2   {pfet_01v8 90 0.5 9}
    XMPC1   {pfet_01v8 400 0.3 40}
    XMPC2   {pfet_01v8 400 0.3 40}
    XMNC1   {nfet_01v8 200 0.4 40}
    XMNC2   {nfet_01v8 200 0.4 40}
    XMNS1   {nfet_01v8 260 1 52}
    XMNS2   {nfet_01v8 260 1 52}
    XMCT    {nfet_01v8 120 1 24}
    XMCS    {nfet_01v8_lvt 30 0.3 6}
    XMCR    {nfet_01v8_lvt 30 0.3 6}
    XMCD    {pfet_01v8 90 0.5 9}
    XMCDC   {pfet_01v8 100 0.3 10}
    XMCE    {pfet_01v8 90 0.5 9}
    XMCEC   {pfet_01v8 100 0.3 10}
    XMXB    {nfet_01v8 0.5 0.15 1}
    XMXNC   {nfet_01v8 0.5 0.15 1}
    XMXP    {pfet_01v8 0.5 0.15 1}
    XMXPC   {pfet_01v8 0.5 0.15 1}
    XMXCO   {pfet_01v8 0.5 0.15 1}
    XMXCX   {pfet_01v8 0.5 0.15 1}
    XMXCI   {pfet_01v8 0.5 0.15 1}
    XMXOP   {nfet_01v8 0.5 0.15 1}
    XMXON   {nfet_01v8 0.5 0.15 1}
    XRP1    {res_high_po_0p35 0.35 540}
    XRP2    {res_high_po_0p35 0.35 540}
    XRP3    {res_high_po_0p35 0.35 540}
    XRP4    {res_high_po_0p35 0.35 540}
    XRN1    {res_high_po_0p35 0.35 540}
    XRN2    {res_high_po_0p35 0.35 540}
    XRN3    {res_high_po_0p35 0.35 540}
    XRN4    {res_high_po_0p35 0.35 540}
    unit    {cap_mim_m3_1 4.85 4.85}
    XCP     {cap_mim_m3_1 4 3.75}
    XCN     {cap_mim_m3_1 4 3.75}
    XCCP    {cap_mim_m3_1 5.2 5.2}
    XCCN    {cap_mim_m3_1 5.2 5.2}
}

# Ports in the order of the .subckt line
set ports {VDD VSS EN INP INN VCM VREFP VREFN P1 P1B P2 P2B P1DIN P1DINB P1DCAL P1DCALB
    P2DP P2DPB P2DN P2DNB RST OUTP OUTN FBP FBN CMO CMI FOLDP FOLDN IBIAS}

# Nets probed by the testbenches, labelled in the top cell
set probed {SUMA SUMB TOPA TOPB}

# Transistor terminals: drain gate source
set terminals {
    xtop1a {TOPA P1B VREFP}
    xtop1b {TOPB P1B VREFP}
    xtop2a {TOPA P2B SUMA}
    xtop2b {TOPB P2B SUMB}
    xrefpa {BOTA P2DPB VREFP}
    xrefpb {BOTB P2DP VREFN}
    xrefna {BOTA P2DN VREFN}
    xrefnb {BOTB P2DNB VREFP}
    xrsta  {SUMA RSTB VREFP}
    xrstb  {SUMB RSTB VREFP}
    xrstn  {RSTB RST VSS}
    xrstp  {RSTB RST VDD}
    XMENP  {ENB EN VDD}
    XMENN  {ENB EN VSS}
    XMB0   {IBIAS IBIAS VSS}
    XMNA   {VBP IBIAS VSS}
    XMPA   {VBPX VBP VDD}
    XMPAC  {VBP VBPC VBPX}
    XMNB   {VBPC IBIAS VSS}
    XMPB   {VBPC VBPC VDD}
    XMPG   {VBNX VBP VDD}
    XMPGC  {VBNC VBPC VBNX}
    XMNG   {VBNC VBNC VSS}
    XMT    {TAIL IBIAS VSS}
    XMI1   {FOLDN SUMB TAIL}
    XMI2   {FOLDP SUMA TAIL}
    XMPF1  {FOLDP VBP VDD}
    XMPF2  {FOLDN VBP VDD}
    XMPK1  {FOLDP CMI VDD}
    XMPK2  {FOLDN CMI VDD}
    XMPC1  {OUTP VBPC FOLDP}
    XMPC2  {OUTN VBPC FOLDN}
    XMNC1  {OUTP VBNC SINKP}
    XMNC2  {OUTN VBNC SINKN}
    XMNS1  {SINKP IBIAS VSS}
    XMNS2  {SINKN IBIAS VSS}
    XMCT   {CTAIL IBIAS VSS}
    XMCS   {CMX CMS CTAIL}
    XMCR   {CMO VCM CTAIL}
    XMCD   {CMDX CMO VDD}
    XMCDC  {CMO VBPC CMDX}
    XMCE   {CMEX CMX VDD}
    XMCEC  {CMX VBPC CMEX}
    XMXB   {IBIAS ENB VSS}
    XMXNC  {VBNC ENB VSS}
    XMXP   {VBP EN VDD}
    XMXPC  {VBPC EN VDD}
    XMXCO  {CMO EN VDD}
    XMXCX  {CMX EN VDD}
    XMXCI  {CMI EN VDD}
    XMXOP  {OUTP ENB VCM}
    XMXON  {OUTN ENB VCM}
}

# Transmission gates (integrator1_switch): A B G GB
set switches {
    xina  {BOTA INP P1DIN P1DINB}
    xinb  {BOTB INN P1DIN P1DINB}
    xcala {BOTA VCM P1DCAL P1DCALB}
    xcalb {BOTB VCM P1DCAL P1DCALB}
    xrsto {FBP FBN RST RSTB}
}

# Capacitors: top plate, bottom plate
set plates {
    XCP  {OUTP CMS}
    XCN  {OUTN CMS}
    XCCP {OUTP VSS}
    XCCN {OUTN VSS}
}

# Sense divider chains: resistors in series, end nets, segments drawn
set chains {
    chainp {{XRP1 XRP2 XRP3 XRP4} OUTP CMS 48}
    chainn {{XRN1 XRN2 XRN3 XRN4} CMS OUTN 48}
}

# Matched arrays: finger order and devices
set arrays {
    input   {abba XMI1 XMI2}
    folding {interleave XMPF1 XMPF2}
    cmfb    {interleave XMPK1 XMPK2}
    sinks   {interleave XMNS1 XMNS2}
    sense   {interleave XMCS XMCR}
}

# Capacitor array: Cs1 (a, b) and Ci1 (P, N) share one centroid, d is a dummy
set pattern {
    {N b a P d P b}
    {P N P d a N d}
    {N P N a N P N}
    {b N a b P N P}
    {d P d P a b N}
}
set kinds {a {TOPA BOTA} b {TOPB BOTB} P {SUMA FBP} N {SUMB FBN} d {VSS VSS}}

# Rows from the top, each over its own wiring channel
set rows {
    {xtop1a xtop1b xtop2a xtop2b xrefpa xrefnb xrsta xrstb xina.xp xinb.xp xcala.xp xcalb.xp xrsto.xp xrstp}
    {xina.xn xinb.xn xcala.xn xcalb.xn xrsto.xn xrefpb xrefna xrstn}
    {XMNC1 input XMNC2 sense XCP XCN XMNG XMXOP XMXON XMXB XMXNC XMENN}
    {XMT sinks XMB0 XMNA XMNB XMCT}
    {XMPC1 XMPC2 XCCP XCCN XMPAC XMPGC XMCDC XMCEC XMXP XMXPC XMXCO XMXCX XMXCI XMENP}
    {folding cmfb XMPA XMPG XMPB XMCD XMCE}
    {chainp chainn}
}

# Track order in every channel: each half of the differential path keeps to its own end,
# with the common nets between them, so the two halves never run side by side
set sides {
    {SINKP FOLDP OUTP FBP INP BOTA TOPA SUMA}
    {SUMB TOPB BOTB INN FBN OUTN FOLDN SINKN}
}

# Tracks of these nets get a VSS shield where they meet a net of another group, and trunks a free slot each side
set guarded {SUMA SUMB TOPA TOPB FBP FBN OUTP OUTN FOLDP FOLDN}

set output build/layout/integrator1.gds
set gap 1.4
set track_pitch 0.7
set trunk_pitch 0.8
set exit_pitch 0.6

# Geometry helpers, in um on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc area {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Via 1 with both metals extended along y, for columns too close for the kit's shape
proc via_narrow {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# The generator centres each finger, so its width is kept to 10 nm.
proc finger {w count} {
    return [expr {round(double($w) / $count * 100) / 100.0}]
}

proc extent {} {
    select top cell
    return [lmap value [box values] {magic::i2u $value}]
}

proc ring {} {
    return [lmap value [property FIXED_BBOX] {magic::i2u $value}]
}

# Finger orders of the matched arrays
proc fingers {name} {
    return [lindex [dict get $::size $name] 3]
}

proc abba {a b} {
    if {[fingers $a] != [fingers $b] || [fingers $a] % 2} {
        error "$a and $b need the same even number of fingers"
    }
    set half [lrepeat [expr {[fingers $a] / 2}] x]
    set order [list -]
    foreach device [list $a $b $b $a] {
        lappend order {*}[lmap x $half {set device}]
    }
    return [lappend order -]
}

proc interleave {a b} {
    if {[fingers $a] != [fingers $b]} {
        error "$a and $b need the same number of fingers"
    }
    set order [list $a]
    for {set pair 0} {$pair < [fingers $a] - 1} {incr pair} {
        set device [expr {$pair % 2 ? $a : $b}]
        lappend order $device $device
    }
    return [lappend order [expr {[fingers $a] % 2 ? $b : $a}]]
}

# Column nets for a finger order: a shared drain column serves one device only
proc columns {order} {
    set count [llength $order]
    foreach start {0 1} {
        set nets {}
        set fit 1
        for {set column 0} {$column <= $count} {incr column} {
            set role [expr {($column + $start) % 2 ? 0 : 2}]
            set found {}
            foreach finger [list [expr {$column - 1}] $column] {
                set device [lindex $order $finger]
                if {$finger >= 0 && $finger < $count && $device ne "-"} {
                    lappend found [lindex [dict get $::terminals $device] $role]
                }
            }
            set found [lsort -unique $found]
            if {[llength $found] > 1} {
                set fit 0
                break
            }
            lappend nets [lindex $found 0]
        }
        if {!$fit} continue
        for {set finger 0} {$finger < $count} {incr finger} {
            if {[lindex $order $finger] eq "-"} {
                set inner [expr {$finger == 0 ? 1 : $finger}]
                set outer [expr {$finger == 0 ? 0 : $finger + 1}]
                lset nets $outer [lindex $nets $inner]
            }
        }
        return $nets
    }
    error "no column assignment for $order"
}

# Runs to the right of a cell, one exit column each, lowest run nearest
proc exits {runs ringright} {
    global exit_pitch
    set via_x [expr {$ringright + 0.435}]
    set x [expr {$via_x + 0.55}]
    set pins {}
    foreach run [lsort -real -index 1 $runs] {
        lassign $run net y start
        hwire m2 [expr {$start - 0.15}] [expr {$x + 0.15}] $y 0.3
        lappend pins [list $net $x $y m2]
        set x [expr {$x + $exit_pitch}]
    }
    return [list $pins [expr {$x - $exit_pitch + 0.15}]]
}

# Transistor array from the kit generator, with its own straps and exits
proc mos_cell {cell model w l order} {
    set count [llength $order]
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set nets [columns $order]
    set alternate [expr {$l < 0.26 && $count > 1}]
    set pmos [string match p* $model]
    set body [expr {$pmos ? "VDD" : "VSS"}]
    set pad_y [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set pad_half [expr {(max($l - 0.16, 0.17) + 0.12) / 2.0}]

    # draw the fingers and their ring
    load $cell -silent
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf $count guard 1 viagl 100 topc 1 botc 1]]
    sky130::sky130_fd_pr__${model}_draw $parameters
    lassign [ring] ring_left ring_bottom ring_right ring_top
    set via_x [expr {$ring_right + 0.435}]
    set runs {}
    set pins {}

    # sort the gate pads, tie the dummies
    set pads {top {} bottom {}}
    set dummies {top 0 bottom 0}
    for {set finger 0} {$finger < $count} {incr finger} {
        set side [expr {!$alternate || $finger % 2 ? "top" : "bottom"}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set x [expr {($finger + 0.5 - $count / 2.0) * $pitch}]
        set device [lindex $order $finger]
        if {$device eq "-"} {
            set outer [expr {$finger == 0 ? 0 : $count}]
            set column_x [expr {($outer - $count / 2.0) * $pitch}]
            set y [expr {$sign * $pad_y}]
            vwire m1 $column_x [expr {$sign * ($w / 2.0 - 0.1)}] [expr {$y + $sign * 0.115}] 0.23
            rect m1 [expr {min($column_x - 0.115, $x - $pad_half)}] [expr {$y - 0.115}] \
                [expr {max($column_x + 0.115, $x + $pad_half)}] [expr {$y + 0.115}]
            dict set dummies $side 1
        } else {
            dict lappend pads $side [list $x [lindex [dict get $::terminals $device] 1]]
        }
    }

    # Bottom pads that no strap uses are too small alone, so they are widened outward.
    if {!$alternate} {
        for {set finger 0} {$finger < $count} {incr finger} {
            set x [expr {($finger + 0.5 - $count / 2.0) * $pitch}]
            rect m1 [expr {$x - $pad_half}] [expr {0.115 - $pad_y}] [expr {$x + $pad_half}] [expr {-0.245 - $pad_y}]
        }
    }

    # strap the gates: one net along its pads, two nets outside the ring on m1 and m2
    foreach side {top bottom} {
        set list [dict get $pads $side]
        if {![llength $list]} continue
        set sign [expr {$side eq "top" ? 1 : -1}]
        set y [expr {$sign * $pad_y}]
        set gates [lsort -unique [lmap pad $list {lindex $pad 1}]]
        set first [tcl::mathfunc::min {*}[lmap pad $list {lindex $pad 0}]]
        if {[llength $gates] == 1 && ![dict get $dummies $side]} {
            rect m1 [expr {$first - $pad_half}] [expr {$y - 0.115}] $via_x [expr {$y + 0.115}]
            via 1 $via_x $y
            lappend runs [list [lindex $gates 0] $y $via_x]
            continue
        }
        if {[llength $gates] > 2} {
            error "$cell has more than two gate nets on one side"
        }
        set edge [expr {$side eq "top" ? $ring_top : $ring_bottom}]
        set y1 [expr {$edge + $sign * 0.45}]
        set y2 [expr {$y1 + $sign * 0.5}]
        lassign $gates inner outer
        set inner_x {}
        set outer_x {}
        foreach pad $list {
            lassign $pad x net
            if {$net eq $inner} {
                vwire m1 $x $y [expr {$y1 + $sign * 0.13}] 0.23
                lappend inner_x $x
            } else {
                via 1 $x $y
                vwire m2 $x $y [expr {$y2 + $sign * 0.15}] 0.3
                lappend outer_x $x
            }
        }
        rect m1 [expr {[tcl::mathfunc::min {*}$inner_x] - 0.115}] [expr {$y1 - 0.13}] \
            $via_x [expr {$y1 + 0.13}]
        via 1 $via_x $y1
        lappend runs [list $inner $y1 $via_x]
        if {[llength $outer_x]} {
            lappend runs [list $outer $y2 [tcl::mathfunc::min {*}$outer_x]]
        }
    }

    # strap sources and drains over the diffusion
    set columns_x [lmap column [lsearch -all $nets *] {expr {($column - $count / 2.0) * $pitch}}]
    # The shared source strap runs between two drains to keep them apart.
    set source [lindex [dict get $::terminals [lsearch -exact -inline -not $order -]] 2]
    set sd [lsort -unique $nets]
    if {[llength $sd] == 3 && $source in $sd} {
        set drains [lsearch -all -exact -inline -not $sd $source]
        set sd [list [lindex $drains 0] $source [lindex $drains 1]]
    }
    set levels [llength $sd]
    if {$w >= 0.46 + ($levels - 1) * 0.5} {
        foreach net $sd {
            set y [expr {([lsearch -exact $sd $net] - ($levels - 1) / 2.0) * 0.5}]
            set xs {}
            foreach column [lsearch -all -exact $nets $net] {
                set x [lindex $columns_x $column]
                via 1 $x $y
                lappend xs $x
            }
            lappend runs [list $net $y [tcl::mathfunc::min {*}$xs]]
        }
    } elseif {$count == 1} {
        # A single narrow finger takes both vias on its centre line, and its left one leaves below the ring.
        lassign $columns_x left right
        via_narrow $left 0
        via_narrow $right 0
        set low [expr {$ring_bottom - 0.45}]
        vwire m2 $left [expr {$low - 0.15}] 0 0.3
        lappend runs [list [lindex $nets 0] $low $left] [list [lindex $nets 1] 0 $right]
    } else {
        error "$cell is too narrow for straps over its fingers"
    }

    # tie the guard ring
    set tie_y [expr {$ring_bottom + 0.3}]
    via 1 $ring_left $tie_y
    lappend pins [list $body $ring_left $tie_y m2]

    lassign [exits $runs $ring_right] more right
    set pins [concat $pins $more]
    set ys [lmap pin $pins {lindex $pin 2}]
    return [dict create cell $cell pins $pins \
        left [expr {$ring_left - 0.265}] right [expr {max($right, $ring_right + 0.265)}] \
        bottom [expr {min($ring_bottom - 0.265, [tcl::mathfunc::min {*}$ys] - 0.2)}] \
        top [expr {max($ring_top + 0.265, [tcl::mathfunc::max {*}$ys] + 0.2)}]]
}

# MIM capacitor from the kit generator, pins on metal 4 from its centre
# A unit wired upward shares its channel with one wired downward, so its stubs take other columns.
proc cap_cell {cell w l direction} {
    load $cell -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    lassign [ring] plate_left plate_bottom plate_right plate_top
    lassign [extent] left bottom right top
    set centre [expr {($plate_left + $plate_right) / 2.0}]
    set column [expr {$right - 0.26}]
    if {$direction eq "down"} {
        set pins [list [list top [expr {$centre - 1.0}] 0] [list bottom $column 0]]
    } else {
        set jog [expr {$plate_top + 0.4}]
        vwire m4 $column 0 [expr {$jog + 0.2}] 0.48
        hwire m4 [expr {$column - 1.0}] [expr {$column + 0.24}] $jog 0.4
        set pins [list [list top [expr {$centre + 1.0}] 0] [list bottom [expr {$column - 0.8}] $jog]]
    }
    # Metal 3 keeps 1.34 um from any capm that it does not enclose, so the cell has that margin.
    return [dict create cell $cell left $left right $right \
        bottom [expr {$plate_bottom + 0.2 - 1.4}] top [expr {$plate_top - 0.2 + 1.4}] plates $pins]
}

proc cap_pins {description top bottom} {
    set pins {}
    foreach plate [dict get $description plates] {
        lassign $plate role x y
        lappend pins [list [expr {$role eq "top" ? $top : $bottom}] $x $y m4]
    }
    dict set description pins $pins
    return $description
}

# High-resistance poly chain from the kit generator, segments joined end to end
proc chain_cell {cell length segments first last} {
    if {$segments % 2} {
        error "$cell needs an even number of segments to end both nets at the bottom"
    }
    set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l [expr {round(double($length) / $segments * 100) / 100.0}] guard 1 viagl 100]]
    set widths {}
    foreach count {1 2} {
        load ${cell}_probe$count -silent
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict replace $parameters nx $count]
        lassign [extent] left bottom right top
        lappend widths [expr {$right - $left}]
    }
    set pitch [expr {[lindex $widths 1] - [lindex $widths 0]}]
    load $cell -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict replace $parameters nx $segments]
    lassign [ring] ring_left ring_bottom ring_right ring_top
    set pad_y [expr {[dict get $parameters l] / 2.0 + 1.0}]
    set xs [lmap index [lsearch -all [lrepeat $segments x] x] {expr {($index - ($segments - 1) / 2.0) * $pitch}}]
    for {set index 0} {$index < $segments - 1} {incr index} {
        set y [expr {$index % 2 ? -$pad_y : $pad_y}]
        rect m1 [expr {[lindex $xs $index] - 0.125}] [expr {$y - 0.15}] \
            [expr {[lindex $xs [expr {$index + 1}]] + 0.125}] [expr {$y + 0.15}]
    }
    set runs {}
    foreach {net x level} [list $first [lindex $xs 0] 0.45 $last [lindex $xs end] 0.95] {
        set y [expr {$ring_bottom - $level}]
        vwire m1 $x [expr {$y - 0.13}] [expr {-$pad_y}] 0.25
        via 1 $x $y
        lappend runs [list $net $y $x]
    }
    set tie_y [expr {$ring_bottom + 0.3}]
    via 1 $ring_left $tie_y
    lassign [exits $runs $ring_right] pins right
    lappend pins [list VSS $ring_left $tie_y m2]
    return [dict create cell $cell pins $pins left [expr {$ring_left - 0.265}] right $right \
        bottom [expr {$ring_bottom - 1.2}] top [expr {$ring_top + 0.265}]]
}

# Draw the device cells
puts "drawing the devices"
snap internal
set cells {}
dict for {name nets} $switches {
    lassign $nets a b g gb
    dict set terminals $name.xn [list $a $g $b]
    dict set terminals $name.xp [list $a $gb $b]
    dict set size $name.xn [dict get $size xn]
    dict set size $name.xp [dict get $size xp]
}
foreach row $rows {
    foreach item $row {
        set cell int1_[string map {. _} $item]
        if {[dict exists $arrays $item]} {
            lassign [dict get $arrays $item] kind a b
            lassign [dict get $size $a] model w l count
            if {[dict get $size $a] ne [dict get $size $b]} {
                error "$a and $b differ in size"
            }
            set order [$kind $a $b]
            dict set cells $item [mos_cell $cell $model [finger $w $count] $l $order]
        } elseif {[dict exists $chains $item]} {
            lassign [dict get $chains $item] resistors first last segments
            set length 0
            foreach resistor $resistors {
                set length [expr {$length + [lindex [dict get $size $resistor] 2]}]
            }
            dict set cells $item [chain_cell $cell $length $segments $first $last]
        } elseif {[dict exists $plates $item]} {
            lassign [dict get $size $item] model w l
            dict set cells $item [cap_pins [cap_cell $cell $w $l down] {*}[dict get $plates $item]]
        } else {
            lassign [dict get $size $item] model w l count
            set order [lrepeat $count $item]
            dict set cells $item [mos_cell $cell $model [finger $w $count] $l $order]
        }
    }
}

# Draw the capacitor array, each pair of rows wired into the channel between them
puts "drawing the capacitor array"
lassign [dict get $size unit] model w l
set units [dict create down [cap_cell int1_unit $w $l down] up [cap_cell int1_unit_up $w $l up]]
set blank [lrepeat [expr {[llength [lindex $pattern 0]] + 2}] d]
set array_rows {}
foreach line [list $blank {*}[lmap line $pattern {list d {*}$line d}] $blank] {
    set row {}
    set direction [expr {[llength $array_rows] % 2 ? "up" : "down"}]
    foreach kind $line {
        set name unit[dict size $cells]
        dict set cells $name [cap_pins [dict get $units $direction] {*}[dict get $kinds $kind]]
        lappend row $name
    }
    lappend array_rows [list $row $direction]
}
set rows [concat $array_rows [lmap row $rows {list $row down}]]

# Collect the channels: a row wired downward opens one below itself
set channel_nets {}
set row_channel {}
foreach entry $rows {
    lassign $entry items direction
    if {$direction eq "down"} {
        lappend channel_nets {}
    }
    set index [expr {[llength $channel_nets] - 1}]
    lappend row_channel $index
    set nets [lindex $channel_nets $index]
    foreach item $items {
        foreach pin [dict get $cells $item pins] {
            lappend nets [lindex $pin 0]
        }
    }
    lset channel_nets $index [lsort -unique $nets]
}

# Track order: one half of the path, the common nets from VSS to VDD, the other half
proc rank {net} {
    lassign $::sides first second
    if {$net in $first} {
        return [lsearch -exact $first $net]
    } elseif {$net in $second} {
        return [expr {2000 + [lsearch -exact $second $net]}]
    }
    return [expr {$net eq "VSS" ? 100 : $net eq "VDD" ? 1900 : 1000}]
}

proc group {net} {
    lassign $::sides first second
    return [expr {$net in $first ? 1 : $net in $second ? 2 : 0}]
}

proc arrange {nets} {
    set sorted [lsort -command {apply {{a b} {
        set order [expr {[rank $a] - [rank $b]}]
        expr {$order ? $order : [string compare $a $b]}
    }}} $nets]
    set tracks {}
    foreach net $sorted {
        set last [lindex $tracks end]
        if {[llength $tracks] && $last ni {VSS VDD shield} && $net ni {VSS VDD}
                && ($net in $::guarded || $last in $::guarded) && [group $net] != [group $last]} {
            lappend tracks shield
        }
        lappend tracks $net
    }
    return $tracks
}

# Place the rows, stubs down or up to the tracks
puts "placing [llength $rows] rows"
load integrator1 -silent
set y 0
set track_y {}
set pins_at {}
set blocked {}
foreach entry $rows channel $row_channel {
    lassign $entry items direction
    set height 0
    foreach item $items {
        set description [dict get $cells $item]
        set height [expr {max($height, [dict get $description top] - [dict get $description bottom])}]
    }
    if {$direction eq "down"} {
        set bottom [expr {$y - $height}]
        set tracks [arrange [lindex $channel_nets $channel]]
        set ys {}
        foreach track $tracks {
            lappend ys [expr {$bottom - 0.6 - [llength $ys] * $track_pitch}]
        }
        lappend track_y [list $tracks $ys]
        set y [expr {[lindex $ys end] - 1.0}]
    } else {
        set bottom [expr {$y - $height}]
        set y [expr {$bottom - 0.5}]
    }
    lassign [lindex $track_y $channel] tracks ys
    set x 0
    foreach item $items {
        set description [dict get $cells $item]
        set origin_x [expr {$x - [dict get $description left]}]
        set origin_y [expr {$direction eq "down" ? $bottom - [dict get $description bottom] : $bottom + $height - [dict get $description top]}]
        box values 0 0 0 0
        getcell [dict get $description cell] child 0 0 parent [um $origin_x] [um $origin_y]
        foreach pin [dict get $description pins] {
            lassign $pin net px py layer
            set px [expr {$px + $origin_x}]
            set py [expr {$py + $origin_y}]
            set ty [lindex $ys [lsearch -exact $tracks $net]]
            set reach [expr {$ty < $py ? -1 : 1}]
            if {$layer eq "m2"} {
                vwire m2 $px [expr {$ty + $reach * 0.15}] [expr {$py - $reach * 0.15}] 0.3
                via 2 $px $ty
            } else {
                vwire m4 $px [expr {$ty + $reach * 0.2}] $py 0.4
                via 3 $px $ty
            }
            dict lappend pins_at $net [list $channel $px]
        }
        set right [expr {$origin_x + [dict get $description right]}]
        if {[dict exists $description plates]} {
            # Metal 4 of capacitors and their stubs keeps trunks away.
            set far [expr {$direction eq "down" ? [lindex $ys end] : [lindex $ys 0]}]
            lappend blocked [list [expr {$x - 0.8}] [expr {min($far, $bottom) - 0.5}] \
                [expr {$right + 0.8}] [expr {max($far, $bottom + $height) + 0.5}]]
        }
        set x [expr {$right + ([string match unit* $item] ? 1.2 : $gap)}]
    }
}

# Place the trunks: every port and every net in more than one channel, each in the free slot nearest its pins
puts "placing trunks"
proc span {net} {
    set ys {}
    set channels [lsort -unique [lmap point [dict get $::pins_at $net] {lindex $point 0}]]
    if {$net eq "VSS"} {
        set channels [lsearch -all [lmap entry $::track_y {expr {"shield" in [lindex $entry 0] || "VSS" in [lindex $entry 0]}}] 1]
    }
    foreach channel $channels {
        lassign [lindex $::track_y $channel] tracks ys_of
        foreach index [lsearch -all -exact $tracks $net] {
            lappend ys [lindex $ys_of $index]
        }
        if {$net eq "VSS"} {
            foreach index [lsearch -all $tracks shield] {
                lappend ys [lindex $ys_of $index]
            }
        }
    }
    return [lsort -real $ys]
}

set trunk_nets {}
dict for {net points} $pins_at {
    if {$net in $ports || [llength [lsort -unique [lmap point $points {lindex $point 0}]]] > 1} {
        lappend trunk_nets $net
    }
}
set trunk_nets [lsort -command {apply {{a b} {
    set ka [expr {$a eq "VSS" ? 0 : $a in $::guarded ? 1 : 2}]
    set kb [expr {$b eq "VSS" ? 0 : $b in $::guarded ? 1 : 2}]
    expr {$ka == $kb ? [string compare $a $b] : $ka - $kb}
}}} $trunk_nets]
set trunks {}
foreach net $trunk_nets {
    set ys [span $net]
    set low [expr {[lindex $ys 0] - 0.8}]
    set high [expr {[lindex $ys end] + 0.8}]
    set xs [lmap point [dict get $pins_at $net] {lindex $point 1}]
    set start [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs]) / $trunk_pitch)}]
    for {set step 0} {1} {incr step} {
        set slot [expr {$start + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set x [expr {$slot * $trunk_pitch}]
        set free 1
        foreach rect $blocked {
            lassign $rect x1 y1 x2 y2
            if {$x > $x1 && $x < $x2 && $high > $y1 && $low < $y2} {
                set free 0
            }
        }
        dict for {other placed} $trunks {
            lassign $placed ox olow ohigh
            set clear [expr {($net in $guarded || $other in $guarded) ? 2 : 1}]
            if {abs($x - $ox) < $clear * $trunk_pitch - 0.01 && $high > $olow && $low < $ohigh} {
                set free 0
            }
        }
        if {$free} break
    }
    dict set trunks $net [list $x $low $high]
    vwire m4 $x [expr {min([lindex $ys 0] - 0.2, [lindex $ys end] - 0.6)}] [expr {max([lindex $ys end] + 0.2, [lindex $ys 0] + 0.6)}] 0.4
    foreach ty [lsort -unique -real $ys] {
        via 3 $x $ty
    }
}

# Give the ports with no device a stub above the array
set x 0
foreach net $ports {
    if {![dict exists $trunks $net]} {
        vwire m4 $x 1.0 3.0 0.4
        dict set trunks $net [list $x 1.2 3.2]
        set x [expr {$x + 2 * $trunk_pitch}]
    }
}

# Draw the tracks on metal 3, shields spanning their neighbours
puts "wiring [llength [join [lmap entry $track_y {lindex $entry 0}]]] tracks"
foreach entry $track_y channel [lsearch -all $track_y *] {
    lassign $entry tracks ys
    set spans {}
    foreach net $tracks {
        if {$net eq "shield"} {
            lappend spans {}
            continue
        }
        set xs [lmap point [dict get $pins_at $net] {expr {[lindex $point 0] == $channel ? [lindex $point 1] : [list]}}]
        set xs [join $xs]
        if {[dict exists $trunks $net]} {
            lappend xs [lindex [dict get $trunks $net] 0]
        }
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    foreach net $tracks span $spans ty $ys index [lsearch -all $tracks *] {
        if {$net eq "shield"} {
            set trunk [lindex [dict get $trunks VSS] 0]
            set ends [list $trunk {*}[lindex $spans $index-1] {*}[lindex $spans $index+1]]
            set span [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
        }
        set middle [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
        set half [expr {max(0.6, ([lindex $span 1] - [lindex $span 0]) / 2.0 + 0.25)}]
        hwire m3 [expr {$middle - $half}] [expr {$middle + $half}] $ty 0.34
    }
}

# Label the ports and probed nets at the top of their trunks
dict for {net placed} $trunks {
    lassign $placed x low high
    set index [lsearch -exact $ports $net]
    if {$index < 0 && $net ni $probed} continue
    area [expr {$x - 0.2}] [expr {$high - 0.9}] [expr {$x + 0.2}] [expr {$high - 0.5}]
    label $net n m4
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

puts "writing $output"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
