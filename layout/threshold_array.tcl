# ---------------------------------------------------------------------------
# threshold_array.tcl  Common-centroid unit array and its peripheral devices
# ---------------------------------------------------------------------------
# Unit groups, the unit halves' size, peripheral devices, sizes and nets are
# read from xschem/threshold_array.devices, so the layout and the schematic
# cannot drift.

drc off
snap internal
set top threshold_array
set unit ${top}_unit

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

# Magic's internal unit is 5 nm; 'box values' takes it and prints nothing
proc iu {v} { return [expr {round($v * 200.0)}] }
proc R {layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

# ---------------------------------------------------------------------------
# Device table
# ---------------------------------------------------------------------------

set ports {}; set groups {}; set devs {}; set half {}
set f [open xschem/threshold_array.devices]
foreach line [split [read $f] \n] {
    set w [regexp -all -inline {\S+} $line]
    if {$w eq "" || [string index [lindex $w 0] 0] eq "#"} continue
    switch -- [lindex $w 0] {
        ports   { foreach p [lrange $w 1 end] { lappend ports [lindex [split $p :] 0] } }
        half    { set half [lrange $w 1 3] }
        unit    { lappend groups [lrange $w 1 3] }
        default { lappend devs [lrange $w 0 8] }
    }
}
close $f

# ---------------------------------------------------------------------------
# Unit cell: drain at the top, VSS at the bottom
# ---------------------------------------------------------------------------
# Diffusion HW wide from x 0.27; gates A (VSS side) and B (drain side), HL
# each; a VSS-tied p-tap island beside every contact row (latch-up); metal1
# strips across the cell at the contact rows (VSS) and two at each gate (VBN,
# VSS) over a poly contact, which the top cell joins to one of them. Every x
# right of the diffusion is kept from its right edge DX1, and every y above
# gate A from that gate's top edge, so the spacings hold at any size.

lassign $half hmodel HW HL
if {$hmodel ne "nfet_01v8"} { error "the unit cell draws nfet_01v8 halves, not '$hmodel'" }

# y0 plus each offset
proc at {y0 args} { lmap d $args { expr {$y0 + $d} } }

set DX0 0.27
set DX1 [expr {$DX0 + $HW}]
set XC  [expr {($DX0 + $DX1) / 2.0}]
set PX  [expr {$DX1 + 0.73}]
set YA  [expr {0.37 + $HL}]
set YB  [expr {$YA + 0.43 + $HL}]
set H   [expr {$YB + 0.35}]

set cy(vss)   {0.09 0.26}; set cy(mid)   [at $YA 0.12 0.29]; set cy(drn)   [at $YB 0.11 0.28]
set tapy(vss) {0.0 0.30};  set tapy(mid) [at $YA 0.06 0.35]; set tapy(drn) [at $YB 0.07 0.35]
set m1y(vss)  {0.0 0.30};  set m1y(mid)  [at $YA 0.09 0.32]; set m1y(drn)  [at $YB 0.08 0.31]
set gate(A) [list 0.37 $YA]; set gate(B) [at $YA 0.43 [expr {0.43 + $HL}]]

# gate strips at mid-gate: {VBN strip} {VSS strip} {contact at VBN} {contact at VSS}
set ym [expr {0.37 + $HL / 2.0}]
set gs(A) [list [at $ym -0.43 -0.14] [at $ym 0.33 0.62] [at $ym -0.37 -0.20] [at $ym 0.39 0.56]]
set gs(B) [lmap pair $gs(A) { at [expr {$HL + 0.45}] {*}$pair }]

load $unit
R ndiff $DX0 0 $DX1 $H
foreach g {A B} {
    lassign $gate($g) y0 y1
    R poly 0.14 $y0 [expr {$DX1 + 0.59}] $y1
    lassign $gs($g) vbn vss cb cs
    R pc [expr {$DX1 + 0.23}] [lindex $cb 0] [expr {$DX1 + 0.40}] [lindex $cb 1]
    R li [expr {$DX1 + 0.23}] [expr {[lindex $cb 0] - 0.08}] [expr {$DX1 + 0.40}] [expr {[lindex $cs 1] + 0.08}]
    R m1 0 [lindex $vbn 0] $PX [lindex $vbn 1]
    R m1 0 [lindex $vss 0] $PX [lindex $vss 1]
}
# li and mcon of the VSS row reach the cell's edge, where the mirrored
# neighbour's join them
foreach k {vss mid drn} {
    lassign $cy($k) y0 y1
    set v [expr {$k eq "vss"}]
    R ndc [expr {$DX0 + 0.10}] $y0 [expr {$DX1 - 0.10}] $y1
    R li [expr {$DX0 + 0.02}] [expr {$v ? 0 : $y0}] [expr {$DX1 - 0.02}] [expr {$v ? 0.27 : $y1}]
    R psd [expr {$DX1 + 0.27}] [lindex $tapy($k) 0] $PX [lindex $tapy($k) 1]
    R psc [expr {$DX1 + 0.415}] $y0 [expr {$DX1 + 0.585}] $y1
    R li [expr {$DX1 + 0.335}] [expr {$v ? 0 : $y0 - 0.02}] [expr {$DX1 + 0.665}] [expr {$y1 + 0.02}]
    R mcon [expr {$DX1 + 0.415}] [expr {$y0 + $v * 0.01}] [expr {$DX1 + 0.585}] [expr {$y1 + $v * 0.01}]
    R m1 0 [lindex $m1y($k) 0] $PX [lindex $m1y($k) 1]
}
R mcon [expr {$XC - 0.085}] 0.10 [expr {$XC + 0.085}] 0.27

# ---------------------------------------------------------------------------
# Placement: point-symmetric pairs, groups interleaved
# ---------------------------------------------------------------------------
# Inner places (ri, ci) in raster order; place p and its partner 2*mid - p
# take the same group. Each group's pairs are spread evenly over the raster
# sequence by sorting every pair on (k + phase) / pairs, with a phase of its
# own for each group so that groups of one size don't march side by side in
# the same order. The one odd unit (J0) takes the centre; spare pairs are
# dummies spread like a group.

set RI 5
set total 0; set odd {}
foreach g $groups {
    lassign $g name count drain
    incr total $count
    if {$count % 2} { lappend odd $name }
}
if {[llength $odd] != 1} { error "expected one odd group for the centre, found: $odd" }
set CI [expr {int(ceil(double($total) / $RI))}]
if {$CI % 2 == 0} { incr CI }
while {($RI * $CI - $total) % 2} { incr CI 2 }
set mid [expr {($RI * $CI - 1) / 2}]
set items {}
set gi 0
foreach g [concat $groups [list [list {} [expr {$RI * $CI - $total + 1}] {}]]] {
    lassign $g name count
    set pairs [expr {$count / 2}]
    set phase [expr {fmod(0.5 + 0.618034 * $gi, 1.0)}]
    incr gi
    for {set k 0} {$k < $pairs} {incr k} { lappend items [list [expr {($k + $phase) / $pairs}] $name] }
}
set items [lsort -real -index 0 $items]
set NR [expr {$RI + 2}]; set NC [expr {$CI + 2}]
for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} { set cell($r,$c) {} } }
proc place {p name} {
    global CI cell
    set cell([expr {$p / $CI + 1}],[expr {$p % $CI + 1}]) $name
}
set p 0
foreach it $items {
    place $p [lindex $it 1]
    place [expr {2 * $mid - $p}] [lindex $it 1]
    incr p
}
place $mid [lindex $odd 0]
foreach g $groups { set drainof([lindex $g 0]) [lindex $g 2] }

# ---------------------------------------------------------------------------
# Rows and channels
# ---------------------------------------------------------------------------
# Even rows face up (drain at the top), odd rows face down; the channel under
# an odd row serves it and the row below. A track per group present.

set TP 0.42
set y 0.0
for {set r 0} {$r < $NR} {incr r} {
    if {$r % 2} {
        set present {}
        foreach g $groups {
            set n [lindex $g 0]
            for {set c 0} {$c < $NC} {incr c} {
                if {$cell($r,$c) eq $n || $cell([expr {$r - 1}],$c) eq $n} { lappend present $n; break }
            }
        }
        set k 0
        foreach n $present { set trk($r,$n) [expr {$y + 0.15 + $k * $TP}]; incr k }
        set chans($r) $present
        set y [expr {$y + 0.53 + ([llength $present] - 1) * $TP}]
    }
    set base($r) $y
    set y [expr {$y + $H}]
}
set ytop $y
set xright [expr {$NC * $PX}]

# The top cell's y span of a unit cell's y0..y1 in row r
proc rowy {r y0 y1} {
    global base H
    if {$r % 2} { return [list [expr {$base($r) + $H - $y1}] [expr {$base($r) + $H - $y0}]] }
    return [list [expr {$base($r) + $y0}] [expr {$base($r) + $y1}]]
}
# A rectangle given in unit-cell coordinates of cell (r, c)
proc U {r c layer x0 y0 x1 y1} {
    set X [expr {$c * $::PX}]
    lassign [rowy $r $y0 $y1] Y0 Y1
    R $layer [expr {$X + $x0}] $Y0 [expr {$X + $x1}] $Y1
}

# ---------------------------------------------------------------------------
# Array of unit cells, gates, drains and dummies
# ---------------------------------------------------------------------------

load $top
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        box values [iu [expr {$c * $PX}]] [iu $base($r)] [iu [expr {$c * $PX}]] [iu $base($r)]
        if {$r % 2} { getcell $unit v } else { getcell $unit }
        set n $cell($r,$c)
        foreach g {A B} {
            set contact [lindex $gs($g) [expr {$n eq "" ? 3 : 2}]]
            U $r $c mcon [expr {$DX1 + 0.23}] [lindex $contact 0] [expr {$DX1 + 0.40}] [lindex $contact 1]
        }
        if {$n eq ""} {
            U $r $c li [expr {$XC - 0.115}] 0.0 [expr {$XC + 0.115}] [expr {$H - 0.07}]
            continue
        }
        set ch [expr {$r % 2 ? $r : $r + 1}]
        set t $trk($ch,$n)
        set X [expr {$c * $PX}]
        set yd [lindex $cy(drn) 0]
        if {$r % 2} {
            R li [expr {$X + $DX1 - 0.26}] $t [expr {$X + $DX1 - 0.03}] [expr {$base($r) + $H - $yd}]
            R mcon [expr {$X + $DX1 - 0.23}] [expr {$t + 0.03}] [expr {$X + $DX1 - 0.06}] [expr {$t + 0.20}]
        } else {
            R li [expr {$X + $DX0 + 0.03}] [expr {$base($r) + $yd}] [expr {$X + $DX0 + 0.26}] [expr {$t + 0.23}]
            R mcon [expr {$X + $DX0 + 0.06}] [expr {$t + 0.03}] [expr {$X + $DX0 + 0.23}] [expr {$t + 0.20}]
        }
    }
}

# ---------------------------------------------------------------------------
# Side buses: VSS both sides, VBN and one metal2 bus per group on the left
# ---------------------------------------------------------------------------

set vssL {-3.0 -1.0}; set vssR [list [expr {$xright + 1.0}] [expr {$xright + 3.0}]]
set vbnB {-4.0 -3.4}
set i 0
foreach g $groups {
    set x1 [expr {-4.6 - 0.7 * $i}]
    set busx([lindex $g 2]) [list [expr {$x1 - 0.4}] $x1]
    incr i
}
set xleft [expr {-4.6 - 0.7 * $i - 1.0}]

# a via1 row on a metal1 strip over a metal2 bus, with its metal1 margin
proc via1 {x0 x1 y0 y1} {
    set yc [expr {($y0 + $y1) / 2.0}]
    set v0 [expr {min($y0, $yc - 0.13)}]; set v1 [expr {max($y1, $yc + 0.13)}]
    R m1 [expr {$x0 - 0.03}] $v0 [expr {$x1 + 0.03}] $v1
    R via1 $x0 $v0 $x1 $v1
}
for {set r 0} {$r < $NR} {incr r} {
    foreach yy [list $m1y(vss) $m1y(mid) $m1y(drn) [lindex $gs(A) 1] [lindex $gs(B) 1]] {
        lassign [rowy $r {*}$yy] Y0 Y1
        R m1 [lindex $vssL 0] $Y0 [lindex $vssR 1] $Y1
        via1 [expr {[lindex $vssL 0] + 0.1}] [expr {[lindex $vssL 1] - 0.1}] $Y0 $Y1
        via1 [expr {[lindex $vssR 0] + 0.1}] [expr {[lindex $vssR 1] - 0.1}] $Y0 $Y1
    }
    foreach yy [list [lindex $gs(A) 0] [lindex $gs(B) 0]] {
        lassign [rowy $r {*}$yy] Y0 Y1
        R m1 [lindex $vbnB 0] $Y0 0 $Y1
        via1 [expr {[lindex $vbnB 0] + 0.17}] [expr {[lindex $vbnB 1] - 0.17}] $Y0 $Y1
    }
}
foreach ch [array names chans] {
    foreach n $chans($ch) {
        set t $trk($ch,$n)
        lassign $busx($drainof($n)) b0 b1
        R m1 $b0 $t $xright [expr {$t + 0.23}]
        via1 [expr {$b0 + 0.07}] [expr {$b0 + 0.33}] $t [expr {$t + 0.23}]
    }
}

# ---------------------------------------------------------------------------
# Crossbar: one metal3 track per net under the array
# ---------------------------------------------------------------------------

set nets {VSS}
foreach p $ports { if {$p ni $nets} { lappend nets $p } }
foreach g $groups { if {[lindex $g 2] ni $nets} { lappend nets [lindex $g 2] } }
foreach d $devs { foreach n [lrange $d 5 7] { if {$n ni $nets} { lappend nets $n } } }
set i 0
foreach n $nets { set xb($n) [expr {-2.0 - 0.7 * $i - 0.17}]; incr i }
set ycb [expr {-2.0 - 0.7 * $i}]
set yt [expr {$ycb - 1.2}]

# a metal2 wire from y0 up (or down) to net's track, with its via2; the
# track will span its stubs
proc stub {x net y0} {
    global xb span
    set yc $xb($net)
    lappend span($net) $x
    R m2 [expr {$x - 0.19}] [expr {min($y0, $yc - 0.14)}] [expr {$x + 0.19}] [expr {max($y0, $yc + 0.14)}]
    R via2 [expr {$x - 0.14}] [expr {$yc - 0.14}] [expr {$x + 0.14}] [expr {$yc + 0.14}]
}
stub [expr {[lindex $vssL 0] + 1.0}] VSS $ytop
stub [expr {[lindex $vssR 0] + 1.0}] VSS $ytop
R m2 [lindex $vssL 0] 0 [lindex $vssL 1] $ytop
R m2 [lindex $vssR 0] 0 [lindex $vssR 1] $ytop
R m2 [lindex $vbnB 0] 0 [lindex $vbnB 1] $ytop
stub [expr {[lindex $vbnB 0] + 0.3}] VBN $ytop
foreach g $groups {
    lassign $busx([lindex $g 2]) b0 b1
    R m2 $b0 0 $b1 $ytop
    stub [expr {$b0 + 0.2}] [lindex $g 2] 0
}

# ---------------------------------------------------------------------------
# Peripheral devices in one row under the crossbar
# ---------------------------------------------------------------------------
# Every finger is an island of its own, gate vertical, diffusion top at yt,
# fingers of at most 4 um; source, gate and drain each rise on metal2 to the
# net's track. A tap column (p-tap to VSS, n-tap to VDD in the well) comes
# before any finger that would stand more than 12 um past the last one, so
# every diffusion lies well within the 15 um of the latch-up rules.

set WMAX 4.0
# model: diffusion, contact, gate type
array set kind {
    nfet_01v8     {ndiff ndc nfet}      nfet_01v8_lvt {ndiff ndc nfetlvt}
    pfet_01v8     {pdiff pdc pfet}      pfet_01v8_lvt {pdiff pdc pfetlvt}
    pfet_01v8_hvt {pdiff pdc pfethvt}
}
proc tapcol {x type net} {
    global yt WMAX
    R [expr {$type eq "p" ? "psd" : "nsd"}] $x [expr {$yt - $WMAX}] [expr {$x + 0.5}] $yt
    R [expr {$type eq "p" ? "psc" : "nsc"}] [expr {$x + 0.165}] [expr {$yt - $WMAX + 0.1}] [expr {$x + 0.335}] [expr {$yt - 0.1}]
    R li [expr {$x + 0.165}] [expr {$yt - $WMAX + 0.02}] [expr {$x + 0.335}] [expr {$yt - 0.02}]
    R mcon [expr {$x + 0.165}] [expr {$yt - $WMAX + 0.1}] [expr {$x + 0.335}] [expr {$yt - 0.1}]
    R m1 [expr {$x + 0.09}] [expr {$yt - $WMAX + 0.04}] [expr {$x + 0.41}] [expr {$yt + 0.71}]
    R via1 [expr {$x + 0.12}] [expr {$yt + 0.42}] [expr {$x + 0.38}] [expr {$yt + 0.68}]
    stub [expr {$x + 0.25}] $net [expr {$yt + 0.42}]
    return [expr {$x + 0.9}]
}
proc finger {x model w l d g s} {
    global yt kind
    lassign $kind($model) diff cont fet
    set xg [expr {$x + 0.7 + $l / 2.0}]
    R $diff $x [expr {$yt - $w}] [expr {$x + 1.4 + $l}] $yt
    R poly [expr {$xg - $l / 2.0}] [expr {$yt - $w - 0.13}] [expr {$xg + $l / 2.0}] [expr {$yt + 0.60}]
    R $fet [expr {$xg - $l / 2.0}] [expr {$yt - $w}] [expr {$xg + $l / 2.0}] $yt
    R pc [expr {$xg - 0.085}] [expr {$yt + 0.35}] [expr {$xg + 0.085}] [expr {$yt + 0.52}]
    R li [expr {$xg - 0.085}] [expr {$yt + 0.27}] [expr {$xg + 0.085}] [expr {$yt + 0.60}]
    R mcon [expr {$xg - 0.085}] [expr {$yt + 0.35}] [expr {$xg + 0.085}] [expr {$yt + 0.52}]
    R m1 [expr {$xg - 0.16}] [expr {$yt + 0.29}] [expr {$xg + 0.16}] [expr {$yt + 0.71}]
    R via1 [expr {$xg - 0.13}] [expr {$yt + 0.42}] [expr {$xg + 0.13}] [expr {$yt + 0.68}]
    stub $xg $g [expr {$yt + 0.42}]
    foreach xs [list [expr {$xg - $l / 2.0 - 0.35}] [expr {$xg + $l / 2.0 + 0.35}]] net [list $s $d] {
        R $cont [expr {$xs - 0.085}] [expr {$yt - $w + 0.1}] [expr {$xs + 0.085}] [expr {$yt - 0.1}]
        R li [expr {$xs - 0.085}] [expr {$yt - $w + 0.02}] [expr {$xs + 0.085}] [expr {$yt - 0.02}]
        R mcon [expr {$xs - 0.085}] [expr {$yt - $w + 0.1}] [expr {$xs + 0.085}] [expr {$yt - 0.1}]
        R m1 [expr {$xs - 0.16}] [expr {$yt - $w + 0.04}] [expr {$xs + 0.16}] [expr {$yt + 0.71}]
        R via1 [expr {$xs - 0.13}] [expr {$yt + 0.42}] [expr {$xs + 0.13}] [expr {$yt + 0.68}]
        stub $xs $net [expr {$yt + 0.42}]
    }
    return [expr {$x + 1.4 + $l + 0.4}]
}
proc fingers {x dev} {
    global lasttap
    lassign $dev name model w l mult d g s
    set wt [expr {double($w) * $mult}]
    set n [expr {int(ceil($wt / $::WMAX - 1e-9))}]
    set wf [expr {round($wt / $n * 200.0) / 200.0}]
    set tap [expr {[string match pfet* $model] ? {n VDD} : {p VSS}}]
    for {set k 0} {$k < $n} {incr k} {
        if {$x + 1.4 + $l - $lasttap > 12.0} { set lasttap $x; set x [tapcol $x {*}$tap] }
        set x [finger $x $model $wf $l $d $g $s]
    }
    return $x
}

foreach d $devs {
    lassign $d name model w l mult dn gn sn bn
    if {![info exists kind($model)]} { error "$name: no drawing for $model" }
    set well [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
    if {$bn ne $well} { error "$name: the bulk of an $model must be $well" }
}
set lasttap 1.0
set x [tapcol 1.0 p VSS]
foreach d $devs {
    if {[string match nfet* [lindex $d 1]]} { set x [fingers $x $d] }
}
set x [tapcol $x p VSS]
set xw [expr {$x + 0.6}]
set lasttap [expr {$xw + 0.4}]
set x [tapcol $lasttap n VDD]
foreach d $devs {
    if {[string match pfet* [lindex $d 1]]} { set x [fingers $x $d] }
}
set x [tapcol $x n VDD]
R nwell $xw [expr {$yt - $WMAX - 0.4}] $x [expr {$yt + 0.3}]

# ---------------------------------------------------------------------------
# Net tracks and ports
# ---------------------------------------------------------------------------

# A port's label sits at its track's left end.
foreach n $nets {
    set x0 [expr {[tcl::mathfunc::min {*}$span($n)] - 0.4}]
    set x1 [expr {[tcl::mathfunc::max {*}$span($n)] + 0.4}]
    R m3 $x0 [expr {$xb($n) - 0.185}] [expr {max($x1, $x0 + 1.0)}] [expr {$xb($n) + 0.185}]
    set xl($n) $x0
}
set i 0
foreach p $ports {
    box values [iu $xl($p)] [iu [expr {$xb($p) - 0.17}]] [iu [expr {$xl($p) + 0.6}]] [iu [expr {$xb($p) + 0.17}]]
    label $p c metal3
    port make [incr i]
}
# Every inner net is labelled on its track too, so that an extraction names
# it as the schematic does and a bench can probe it (window.sp reads WK50).
foreach n $nets {
    if {$n in $ports} continue
    box values [iu $xl($n)] [iu [expr {$xb($n) - 0.17}]] [iu [expr {$xl($n) + 0.6}]] [iu [expr {$xb($n) + 0.17}]]
    label $n c metal3
}
set xend [expr {max($x, $xright + 3.0)}]

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------

puts "threshold_array: [llength $groups] groups, $total units, $NR x $NC cells of $PX x $H um, \
      [format %.1f [expr {$xend - $xleft}]] x [format %.1f [expr {$ytop - $yt + $WMAX + 0.4}]] um"
file mkdir build/layout
gds write build/layout/$top.gds
# the placement as text, top row first, a letter a group and . a dummy
set f [open build/layout/$top.placement w]
set i 0
foreach g $groups { set letter([lindex $g 0]) [string index "abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ" $i]; incr i }
foreach g $groups { puts $f "$letter([lindex $g 0]) [lindex $g 0]" }
for {set r [expr {$NR - 1}]} {$r >= 0} {incr r -1} {
    set line ""
    for {set c 0} {$c < $NC} {incr c} { append line [expr {$cell($r,$c) eq "" ? "." : $letter($cell($r,$c))}] }
    puts $f $line
}
close $f
quit -noprompt
