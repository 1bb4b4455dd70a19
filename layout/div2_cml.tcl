# ------------------------------------------------------------------------
# div2_cml.tcl   Magic drawing of the CML quadrature divider
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/div2_cml.tcl
# Units are um. The master latch is drawn on the left (x < 0) and the slave
# on the right as its mirror image, so each net of the master has a twin
# in the slave: in and qn, ip and qp, clkp and clkn, m_* and s_*. Only the
# order of the track-row base tracks and the crossing between the latches
# differ from a mirror image.

set out build/layout
file mkdir $out
random seed 1

# ------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Manhattan path through the points, of the given width
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
        if {$x1 eq ""} break
        rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
            [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Via stack between two metals (1 to 6), centred on the point
proc via {from to x y {size 0.5}} {
    set half [expr {$size / 2.0}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Metal1 stub from a terminal bar to a track, with no overhang past the bar
proc stub {x y_bar y_track} {
    if {$y_track > $y_bar} {
        rect metal1 [expr {$x - 0.25}] $y_bar [expr {$x + 0.25}] [expr {$y_track + 0.25}]
    } else {
        rect metal1 [expr {$x - 0.25}] [expr {$y_track - 0.25}] [expr {$x + 0.25}] $y_bar
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------
# The HBTs are the kit's own npn13G2 cell, read as it is, because Magic's
# generator draws a transistor that the kit's deck refuses. The rest come
# from Magic's generators, each drawn once and placed as often as needed.
gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

load div2_parts -silent
set x 0
foreach {part generator parameters} {
    ntail   sg13_hv_nmos {w 5 l 1 nf 2}
    nmirror sg13_hv_nmos {w 5 l 1 nf 2}
    pmirror sg13_hv_pmos {w 5 l 1 nf 2 guard 1}
    penable sg13_hv_pmos {w 1 l 1 nf 1 guard 1}
    nswitch sg13_hv_nmos {w 2 l 0.45 nf 1}
    nclock  sg13_hv_nmos {w 5 l 1 nf 1}
    rload   rppd         {w 4 l 5.6 bar 0 guard 0}
    rbias   rppd         {w 0.5 l 9.5 bar 0 guard 0}
    rshift  rppd         {w 1 l 20 bar 0 guard 0}
    ccouple cap_cmim     {w 14 l 14}
    cclock  cap_cmim     {w 18 l 18}
} {
    box values $x 0 $x 0
    set before [cellname list children div2_parts]
    magic::gencell sg13g2::$generator $part {*}$parameters
    foreach child [cellname list children div2_parts] {
        if {$child ni $before} {set drawn([list $generator $parameters]) $child}
    }
    set cell($part) $drawn([list $generator $parameters])
    set x [expr {$x + 40}]
}
set cell(npn) npn13G2

# Terminal offsets from each part's origin, read from the generated cells.
# The mirror devices of the bias block are wired from their own offsets.
array set pin {
    npn,c      {0 1.135}       npn,b      {0 -1.14}      npn,e      {0 0}
    ntail,d0   {-1.38 0}       ntail,s    {0 0}          ntail,d1   {1.38 0}
    penable,d  {-0.69 0}       penable,s  {0.69 0}
    nswitch,d  {-0.415 0}      nswitch,s  {0.415 0}      nswitch,gt {0 1.22}
    nclock,d   {-0.69 0}       nclock,s   {0.69 0}       nclock,gt  {0 2.72}
    rload,r1   {0 3.08}        rload,r2   {0 -3.08}
    rbias,r1   {0 5.03}        rbias,r2   {0 -5.03}
    rshift,r1  {0 10.28}       rshift,r2  {0 -10.28}
}

load div2_cml -silent
array set placed {}

# Place part with its origin at (x, y), mirrored top to bottom when flip is v
proc place {name part x y {flip ""}} {
    global cell placed
    box values $x $y $x $y
    if {$flip eq "v"} {
        getcell $cell($part) v child 0 0
    } else {
        getcell $cell($part) child 0 0
    }
    identify $name
    set placed($name) [list $part $x $y $flip]
}

proc at {name terminal} {
    global placed pin
    lassign $placed($name) part x y flip
    lassign $pin($part,$terminal) dx dy
    if {$flip eq "v"} {set dy [expr {-$dy}]}
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# ------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------
# Each latch has three rows of eight HBTs (track pair, hold pair, clock
# pair), four of each side in the order A B B A A B B A so that both sides
# share one centroid. Between the rows run channels of horizontal Metal3
# tracks. Collector and base stubs in Metal1 reach their track through a
# via stack, emitters are joined by a Metal2 strap through the row.
set pitch     7.1
set columns   {}
for {set i 0} {$i < 8} {incr i} {lappend columns [expr {-61.0 + $pitch * $i}]}
set sides     {A B B A A B B A}

# Channels are built upwards from the clock row, whose place is fixed by
# the tail row and the clock inputs below it. Tracks of a pair are 1.4 um
# apart, which halves their coupling against the minimum pitch. A grounded
# shield in the middle of the TB channel keeps the I tracks from the Q
# tracks there.
set track_width 0.5
set track_pitch 1.4
set row(clock) -24.8
set y(ct_a) [expr {$row(clock) - 4.2}]
set y(ct_b) [expr {$y(ct_a) - $track_pitch}]
set y(hc_d) [expr {$row(clock) + 4.7}]
set y(hc_c) [expr {$y(hc_d) + $track_pitch}]
set y(hc_b) [expr {$y(hc_c) + $track_pitch}]
set y(hc_a) [expr {$y(hc_b) + $track_pitch}]
set row(hold) [expr {$y(hc_a) + 4.6}]
set y(tb_d) [expr {$row(hold) + 4.23}]
set y(tb_c) [expr {$y(tb_d) + $track_pitch}]
set y(shield) [expr {$y(tb_c) + $track_pitch}]
set y(tb_b) [expr {$y(shield) + $track_pitch}]
set y(tb_a) [expr {$y(tb_b) + $track_pitch}]
set row(track) [expr {$y(tb_a) + 4.3}]
set y(t_a) [expr {$row(track) + 4.8}]
set y(t_b) [expr {$y(t_a) + $track_pitch}]

# Master nets by row and side (the slave takes the twin of each)
array set net {
    track,A,c in      track,A,b qn      track,B,c ip      track,B,b qp
    hold,A,c  in      hold,A,b  ip      hold,B,c  ip      hold,B,b  in
    clock,A,c m_track clock,A,b clkp    clock,B,c m_hold  clock,B,b clkn
}
array set twin {
    in qn  ip qp  qn ip  qp in  clkp clkn  clkn clkp
    m_track s_track  m_hold s_hold  m_tail s_tail
}

# Track of each master net in each channel. The slave's twin uses the same
# track, but for the track-row bases, which take the other order so that
# each of the four outputs lies beside the TB channel's shield once.
array set track_of {
    track,c,in t_a        track,c,ip t_b
    track,b,qp tb_a       track,b,qn tb_b
    hold,b,ip  tb_c       hold,b,in  tb_d
    hold,c,in  hc_a       hold,c,ip  hc_b
    clock,c,m_hold hc_c   clock,c,m_track hc_d
    clock,b,clkp ct_a     clock,b,clkn ct_b
}
array set slave_track {track,b,qp tb_b  track,b,qn tb_a}

# ------------------------------------------------------------------------
# HBT rows
# ------------------------------------------------------------------------
# The hold row is flipped so that its bases face the track row's bases:
# both carry cross-coupled outputs and share one channel.
array set letter {track T hold H clock C}
array set reach {}

proc reach_add {net track x} {
    global reach
    lappend reach($net,$track) $x
}

foreach r {track hold clock} {
    set flip [expr {$r eq "hold" ? "v" : ""}]
    foreach half {master slave} {
        set count(A) 0
        set count(B) 0
        set xs {}
        foreach column $columns side $sides {
            set x [expr {$half eq "master" ? $column : -$column}]
            lappend xs $x
            if {$r eq "clock"} {
                set kind [expr {$side eq "A" ? "T" : "H"}]
            } else {
                set kind [expr {$side eq "A" ? "P" : "N"}]
            }
            set name Q[expr {$half eq "master" ? "M" : "S"}]$letter($r)$kind[incr count($side)]
            place $name npn $x $row($r) $flip

            foreach terminal {c b} {
                set master_net $net($r,$side,$terminal)
                set track $track_of($r,$terminal,$master_net)
                if {$half eq "slave" && [info exists slave_track($r,$terminal,$master_net)]} {
                    set track $slave_track($r,$terminal,$master_net)
                }
                set wire [expr {$half eq "master" ? $master_net : $twin($master_net)}]
                lassign [at $name $terminal] px py
                stub $px $py $y($track)
                via 1 3 $px $y($track)
                reach_add $wire $track $px
            }
        }

        # Emitter strap through the row
        set strap_net [dict get {track m_track hold m_hold clock m_tail} $r]
        if {$half eq "slave"} {set strap_net $twin($strap_net)}
        set strap($strap_net) [list [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] $row($r)]
    }
}

# ------------------------------------------------------------------------
# Outer spines
# ------------------------------------------------------------------------
# Metal4 verticals beyond the outer column join each latch's own outputs
# and its emitter nodes. The slave's spine is the mirror of the master's.
set spine {in -66.0 ip -67.4 m_track -68.8 m_hold -70.2}
foreach half {master slave} {
    set sign [expr {$half eq "master" ? 1 : -1}]
    foreach {master_net x} $spine {
        set wire [expr {$half eq "master" ? $master_net : $twin($master_net)}]
        set xx [expr {$sign * $x}]
        set ys {}
        foreach key [array names reach $wire,*] {
            if {$sign * [lindex $reach($key) 0] > 0} continue
            set track [lindex [split $key ,] 1]
            lappend reach($key) $xx
            via 3 4 $xx $y($track)
            lappend ys $y($track)
        }
        if {[info exists strap($wire)]} {
            lassign $strap($wire) x0 x1 ystrap
            set strap($wire) [list [expr {min($x0, $xx)}] [expr {max($x1, $xx)}] $ystrap]
            via 2 4 $xx $ystrap
            lappend ys $ystrap
        }
        path metal4 0.5 $xx [tcl::mathfunc::min {*}$ys] $xx [tcl::mathfunc::max {*}$ys]
    }
}

# ------------------------------------------------------------------------
# Cross-coupling between the latches
# ------------------------------------------------------------------------
# Each latch's outputs drive the other's track bases, and the mapping
# between the two channels is a cycle of four nets, so no mirror-image
# drawing exists. Each net leaves its track on a Metal4 vertical, crosses
# the centre on its own Metal5 line and lands on its track on the far
# side. Twins (ip and qp, in and qn) get mirror-image verticals and equal
# Metal5 lengths, so I and Q see the same wire.
foreach {wire from to x_from x_to y_cross} [list \
    ip tb_c tb_a -1.0  5.0 [expr {($y(tb_a) + $y(tb_b)) / 2}] \
    qp tb_c tb_a  1.0 -5.0 [expr {($y(tb_b) + $y(shield)) / 2}] \
    in tb_d tb_b -3.0  7.0 [expr {($y(shield) + $y(tb_c)) / 2}] \
    qn tb_d tb_b  3.0 -7.0 [expr {($y(tb_c) + $y(tb_d)) / 2}] \
] {
    reach_add $wire $from $x_from
    reach_add $wire $to $x_to
    via 3 4 $x_from $y($from)
    via 3 4 $x_to $y($to)
    via 4 5 $x_from $y_cross
    via 4 5 $x_to $y_cross
    path metal4 0.5 $x_from $y($from) $x_from $y_cross
    path metal4 0.5 $x_to $y($to) $x_to $y_cross
    path metal5 0.5 $x_from $y_cross $x_to $y_cross
}

# ------------------------------------------------------------------------
# Loads and outputs
# ------------------------------------------------------------------------
# Each load sits above its latch, placed symmetrically about the latch's
# centre. The outputs leave upwards on Metal4 next to the centre line.
set load_y    [expr {$y(t_b) + 5.0}]
set top_bus   [expr {$load_y + 5.0}]
set top_edge  [expr {$top_bus + 3.0}]
set load_x  [lindex $columns 3]
set load_xn [lindex $columns 4]
foreach {name wire x} [list RMP ip $load_x  RMN in $load_xn  RSP qp [expr {-$load_x}]  RSN qn [expr {-$load_xn}]] {
    place $name rload $x $load_y
    lassign [at $name r2] px py
    set track [expr {$wire in {ip qp} ? "t_b" : "t_a"}]
    via 2 4 $px $py
    path metal4 0.5 $px $py $px $y($track)
    via 3 4 $px $y($track)
    reach_add $wire $track $px
    lassign [at $name r1] px py
    via 2 3 $px $py
    path metal3 0.5 $px $py $px $top_bus
}

foreach {wire x} {in -9.0  ip -10.2  qn 9.0  qp 10.2} {
    set track [expr {$wire in {ip qp} ? "t_b" : "t_a"}]
    reach_add $wire $track $x
    via 3 4 $x $y($track)
    path metal4 0.5 $x $y($track) $x $top_edge
    port_label $wire metal4 [expr {$x - 0.25}] [expr {$top_edge - 0.5}] [expr {$x + 0.25}] $top_edge
}

# ------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------
# Both tails share one row of sixteen units, A B B A repeated, so that a
# gradient along the row moves both currents alike.
set tail_y  -35.0
set bus(vss)    -36.6
set bus(m_tail) -35.0
set bus(s_tail) -33.4
set count(A) 0
set count(B) 0
for {set k 0} {$k < 16} {incr k} {
    set x [expr {-30.0 + 4.0 * $k}]
    set side [expr {($k % 4 == 0 || $k % 4 == 3) ? "A" : "B"}]
    set wire [expr {$side eq "A" ? "m_tail" : "s_tail"}]
    set name [expr {$side eq "A" ? "MMT" : "MST"}][incr count($side)]
    place $name ntail $x $tail_y
    foreach terminal {d0 d1} {
        lassign [at $name $terminal] px py
        via 2 3 $px $bus($wire)
    }
    lassign [at $name s] px py
    via 2 3 $px $bus(vss)
}
foreach wire {vss m_tail s_tail} {
    path metal3 0.6 -32.0 $bus($wire) 32.0 $bus($wire)
}

# Gate lines above and below the row
rect metal1 -31.6 [expr {$tail_y + 2.615}] 31.6 [expr {$tail_y + 3.0}]
rect metal1 -32.5 [expr {$tail_y - 3.0}] 32.5 [expr {$tail_y - 2.615}]
set nbias_y -39.0
foreach x {-32.2 32.2} {
    path metal1 0.5 $x [expr {$tail_y - 2.8}] $x $nbias_y
    via 1 3 $x $nbias_y
}

# Clock row emitters down to their tail bus
set drop_a [expr {([lindex $columns 4] + [lindex $columns 5]) / 2.0}]
set drop_b [expr {([lindex $columns 6] + [lindex $columns 7]) / 2.0}]
foreach {wire x} [list m_tail $drop_a  m_tail $drop_b  s_tail [expr {-$drop_a}]  s_tail [expr {-$drop_b}]] {
    via 2 4 $x $row(clock)
    path metal4 0.5 $x $row(clock) $x $bus($wire)
    via 3 4 $x $bus($wire)
}

# ------------------------------------------------------------------------
# Clock inputs
# ------------------------------------------------------------------------
# The coupling capacitors and bias resistors of the two clock phases are
# mirror images. Each phase drives one clock track in each latch. Its two
# Metal4 drops and its Metal5 feed are the other phase's mirrored left to
# right, with the feed one track lower.
set feed(clkp) -41.6
set feed(clkn) -42.8
foreach {wire track x} {clkp ct_a -3.0  clkp ct_b 6.0  clkn ct_a 3.0  clkn ct_b -6.0} {
    reach_add $wire $track $x
    via 3 4 $x $y($track)
    path metal4 0.5 $x $y($track) $x $feed($wire)
    via 4 5 $x $feed($wire)
}
place CCP ccouple -22.0 -49.0
place CCN ccouple  22.0 -49.0
path metal5 0.6 -15.0 $feed(clkp) 6.0 $feed(clkp)
path metal5 0.6 -6.0 $feed(clkn) 15.0 $feed(clkn)
port_label ckp metal6 -25.0 -52.0 -19.0 -46.0
port_label ckn metal6 19.0 -52.0 25.0 -46.0

place RBP rbias -10.0 -48.0
place RBN rbias  10.0 -48.0
set vclk_y -54.0
foreach {name wire} {RBP clkp RBN clkn} {
    lassign [at $name r1] px py
    via 2 5 $px $py
    path metal5 0.6 $px $py $px $feed($wire)
    lassign [at $name r2] px py
    via 2 3 $px $py
    path metal3 0.5 $px $py $px $vclk_y
}

# Clock bias, a diode drop from vdd_cml filtered by CD
place CD cclock 0.0 -66.0
path metal3 0.6 -10.0 $vclk_y 34.5 $vclk_y
rect metal3 -0.5 -55.5 0.5 [expr {$vclk_y + 0.3}]
via 3 6 0.0 -55.0 1.0
rect metal6 -1.0 -57.5 1.0 -54.0
rect metal5 9.0 -75.6 12.0 -73.0
via 3 5 11.2 -74.0 0.8

place MNC nclock 36.0 -62.0
lassign [at MNC d] px py
via 2 3 $px $py
path metal3 0.5 34.5 $vclk_y 34.5 $py $px $py
lassign [at MNC s] px py
via 2 4 $px $py
set vss_y -80.0
path metal4 0.5 $px $py $px $vss_y
via 3 4 $px $vss_y
lassign [at MNC gt] px py
via 2 4 $px $py
path metal4 0.5 $px $py $px $nbias_y
via 3 4 $px $nbias_y

place QB npn 46.0 -46.0
place RS rshift 54.0 -58.0
lassign [at QB e] ex ey
lassign [at RS r1] rx ry
path metal2 0.6 $ex $ey $rx $ey $rx $ry
lassign [at RS r2] rx ry
via 2 3 $rx $ry
path metal3 0.5 $rx $ry 34.5 $ry 34.5 -62.0
lassign [at QB c] cx cy
lassign [at QB b] bx by
stub $cx $cy -42.5
stub $bx $by -49.0
via 1 3 $cx -42.5
via 1 3 $bx -49.0
path metal3 0.5 $bx -49.0 42.0 -49.0 42.0 -42.5 72.0 -42.5

# ------------------------------------------------------------------------
# Bias mirror and enable
# ------------------------------------------------------------------------
# XMP0 takes iref, XMP1 and XMN0 give nbias for both tails and MNC. When
# en is low, XMPE pulls off high and XMNK shorts nbias to vss.
set p_y    -47.0
set n_y    -59.0
set vdd_y  -42.0
set iref_y -51.0
set vss_b  -64.0
set off_y  -55.5
place XMP0 pmirror -64.0 $p_y
place XMP1 pmirror -56.0 $p_y
place XMPE penable -49.0 $p_y
place XMN0 nmirror -64.0 $n_y
place XMNK nswitch -57.0 $n_y
place XMNE nswitch -51.0 $n_y

# Mirror pmos: source up to vdd, well ring to vdd, drains joined in Metal3,
# gates joined in Metal1 below the fingers
foreach name {XMP0 XMP1} {
    lassign $placed($name) part x
    via 2 3 $x [expr {$p_y + 1.2}]
    path metal3 0.5 $x [expr {$p_y + 1.2}] $x $vdd_y
    via 1 3 [expr {$x - 1.89}] [expr {$p_y + 3.09}]
    path metal3 0.5 [expr {$x - 1.89}] [expr {$p_y + 3.09}] [expr {$x - 1.89}] $vdd_y
    via 2 3 [expr {$x - 1.38}] $p_y
    via 2 3 [expr {$x + 1.38}] $p_y
    path metal3 0.5 [expr {$x - 1.38}] $p_y [expr {$x + 1.38}] $p_y
    rect metal1 [expr {$x - 1.13}] [expr {$p_y - 2.825}] [expr {$x + 1.13}] [expr {$p_y - 2.615}]
    via 2 3 [expr {$x - 0.69}] [expr {$p_y - 2.72}]
    path metal3 0.5 [expr {$x - 0.69}] [expr {$p_y - 2.72}] [expr {$x - 0.69}] $iref_y
}
path metal3 0.5 -64.69 $p_y -64.69 [expr {$p_y - 2.72}]
path metal3 0.5 -54.62 $p_y -53.0 $p_y
via 3 4 -53.0 $p_y
path metal4 0.5 -53.0 $p_y -53.0 $nbias_y
via 3 4 -53.0 $nbias_y

lassign [at XMPE s] px py
via 2 3 $px $py
path metal3 0.5 $px $py -46.5 $py -46.5 $vdd_y
via 1 3 -47.8 [expr {$p_y + 1.09}]
path metal3 0.5 -47.8 [expr {$p_y + 1.09}] -47.8 $vdd_y
lassign [at XMPE d] px py
via 2 4 $px $py
path metal4 0.5 $px $py $px $off_y -57.0 $off_y
via 2 3 -49.0 [expr {$p_y - 0.72}] 0.2
path metal3 0.3 -49.0 [expr {$p_y - 0.72}] -49.0 $iref_y
path metal3 0.5 -74.5 $iref_y -48.85 $iref_y
port_label iref metal3 -74.5 [expr {$iref_y - 0.25}] -74.0 [expr {$iref_y + 0.25}]
path metal3 0.5 -72.0 $vdd_y -46.25 $vdd_y

# Mirror nmos: gates joined in Metal1 above the fingers, drains to nbias
rect metal1 -65.13 [expr {$n_y + 2.615}] -62.87 [expr {$n_y + 2.825}]
via 2 3 -64.69 [expr {$n_y + 2.72}]
path metal3 0.5 -64.69 [expr {$n_y + 2.72}] -64.69 $n_y
via 2 3 -65.38 $n_y
via 2 3 -62.62 $n_y
via 2 3 -64.0 [expr {$n_y - 1.2}]
path metal3 0.5 -64.0 [expr {$n_y - 1.2}] -64.0 $vss_b
lassign [at XMNK d] px py
via 2 3 $px $py
path metal3 0.5 -65.38 $n_y $px $py
via 3 4 -60.5 $n_y
path metal4 0.5 -60.5 $n_y -60.5 $nbias_y
via 3 4 -60.5 $nbias_y

lassign [at XMNK s] px py
via 2 3 $px $py
path metal3 0.5 $px $py $px $vss_b
# The generator's gate pads on these short devices are under the Metal2
# minimum area, so each is lengthened away from the fingers
foreach name {XMNK XMNE} {
    lassign [at $name gt] px py
    rect metal2 [expr {$px - 0.115}] [expr {$py - 0.145}] [expr {$px + 0.115}] [expr {$py + 0.545}]
    rect metal2 [expr {$px - 0.115}] [expr {$py - 2.985}] [expr {$px + 0.115}] [expr {$py - 2.295}]
}
lassign [at XMNK gt] px py
via 2 3 $px $py 0.2
path metal3 0.3 $px $py $px $off_y
via 3 4 $px $off_y 0.3

lassign [at XMNE d] px py
via 2 4 $px $py
path metal4 0.5 $px $py $px $off_y
lassign [at XMNE s] px py
via 2 3 $px $py
path metal3 0.5 $px $py $px $vss_b
lassign [at XMNE gt] px py
via 2 3 $px $py 0.2
path metal3 0.3 $px $py $px -56.5 -46.0 -56.5
via 3 4 -46.0 -56.5
path metal4 0.5 -46.0 -56.5 -46.0 -79.0
port_label en metal4 -46.25 -79.0 -45.75 -78.5
path metal3 0.5 -76.0 $vss_b -50.335 $vss_b
via 1 3 -76.0 $vss_b

# Substrate tie under the bias nmos row, on vss_b. The ring alone leaves
# XMNE's diffusion 20.35 um from the nearest tie, past the 20 um that
# latch-up rule LU.b allows for every part of N+Activ outside NWell; the
# strip brings every part of this row within 6.9 um.
rect psd -66.0 [expr {$vss_b - 0.6}] -50.5 [expr {$vss_b + 0.6}]
rect psc -65.65 [expr {$vss_b - 0.25}] -50.85 [expr {$vss_b + 0.25}]
rect metal1 -66.0 [expr {$vss_b - 0.6}] -50.5 [expr {$vss_b + 0.6}]
foreach x {-65.0 -58.0 -51.5} {
    via 1 3 $x $vss_b
}

# nbias across the block
path metal3 0.5 -66.0 $nbias_y 36.25 $nbias_y

# ------------------------------------------------------------------------
# Supplies and substrate ring
# ------------------------------------------------------------------------
set ring [list -76.6 -80.6 76.6 [expr {$top_edge + 1.6}]]
lassign $ring rx0 ry0 rx1 ry1
foreach layer {psd psc} inset {0.0 0.35} {
    set a [expr {$rx0 + $inset}]
    set b [expr {$ry0 + $inset}]
    set c [expr {$rx1 - $inset}]
    set d [expr {$ry1 - $inset}]
    set w [expr {1.2 - 2 * $inset}]
    rect $layer $a $b $c [expr {$b + $w}]
    rect $layer $a [expr {$d - $w}] $c $d
    rect $layer $a $b [expr {$a + $w}] $d
    rect $layer [expr {$c - $w}] $b $c $d
}
rect metal1 $rx0 $ry0 $rx1 [expr {$ry0 + 1.2}]
rect metal1 $rx0 [expr {$ry1 - 1.2}] $rx1 $ry1
rect metal1 $rx0 $ry0 [expr {$rx0 + 1.2}] $ry1
rect metal1 [expr {$rx1 - 1.2}] $ry0 $rx1 $ry1

path metal3 0.8 -76.0 $vss_y 76.0 $vss_y
foreach x {-70.0 -50.0 -30.0 -10.0 10.0 30.0 50.0 70.0} {
    via 1 3 $x $vss_y
}
foreach x {-31.5 31.5} {
    via 3 4 $x $bus(vss)
    path metal4 0.5 $x $bus(vss) $x $vss_y
    via 3 4 $x $vss_y
}
path metal3 0.5 11.2 -74.0 11.2 $vss_y
port_label vss metal3 -2.0 [expr {$vss_y - 0.4}] 2.0 [expr {$vss_y + 0.4}]

path metal3 1.0 -72.25 $top_bus 72.25 $top_bus
foreach {x y_low} {-72.0 -42.0  72.0 -42.5} {
    via 3 4 $x $top_bus
    path metal4 0.5 $x $top_bus $x $y_low
    via 3 4 $x $y_low
}
port_label vdd_cml metal3 -2.0 [expr {$top_bus - 0.5}] 2.0 [expr {$top_bus + 0.5}]

path metal3 $track_width -76.0 $y(shield) 76.0 $y(shield)
via 1 3 -76.0 $y(shield)
via 1 3 76.0 $y(shield)

# ------------------------------------------------------------------------
# Straps and tracks
# ------------------------------------------------------------------------
foreach wire [array names strap] {
    lassign $strap($wire) x0 x1 ystrap
    rect metal2 $x0 [expr {$ystrap - 0.6}] $x1 [expr {$ystrap + 0.6}]
}
foreach key [lsort [array names reach]] {
    lassign [split $key ,] wire track
    set xs $reach($key)
    path metal3 $track_width [tcl::mathfunc::min {*}$xs] $y($track) [tcl::mathfunc::max {*}$xs] $y($track)
}

# ------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------
select top cell

gds write $out/div2_cml.gds
puts "div2_cml: wrote $out/div2_cml.gds"
quit -noprompt
