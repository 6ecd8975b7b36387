# =============================================================================
#  nulling_amp.tcl              Magic layout of the nulling amplifier
# =============================================================================
# Runs in Magic's batch mode from the output folder, with the kit's magicrc,
# and writes nulling_amp.gds there (see the Makefile's layout target).  The
# generator's lower gate contact stays on (botc 1), because without it the
# guard ring comes too close to the gate (HV FET spacing to tap).

# -----------------------------------------------------------------------------
#  Device sizes
# -----------------------------------------------------------------------------
# type, finger width (um), length (um), fingers.  The drawn width of each
# device (w times its fingers) must equal the schematic's w, since LVS merges
# the fingers.  XPIN holds both main-pair devices, eight fingers each, and a
# dummy finger at either end; XPAUX holds both aux-pair devices.  The hold
# switches (NSW, PSW, NDUM, PDUM) and the reset switches (XNR) are sized once.

array set size {
    XNREF    {n  4     20    1}
    XNPB     {n  4     20    1}
    XPREF    {p  8     4     1}
    XPCB     {p  4     4     1}
    XNCB     {n  1     16    1}
    XPCL     {p  4     4     1}
    XNCL     {n  1     10    1}
    XNPCB    {n  2     20    1}
    XPPCB    {p  1     40    1}
    XPTAIL   {p  8     4     2}
    XPIN     {p  10    4     18}
    XPATAIL  {p  1     4     1}
    XPAUX    {p  1     40    2}
    XNSNK1   {n  7.4   40    2}
    XNSNK2   {n  7.4   40    2}
    XNCAS1   {n  4     2     1}
    XNCAS2   {n  4     2     1}
    XPDIA    {p  8     44    1}
    XPDIB    {p  8     44    1}
    XPMA     {p  8     44    1}
    XNMA     {n  16    30    2}
    XNMO     {n  16    30    2}
    XNMOC    {n  8     2     1}
    XPMO     {p  8     44    1}
    XPMOC    {p  4     2     1}
    NSW      {n  1     0.45  1}
    PSW      {p  1     0.4   1}
    NDUM     {n  0.5   0.45  1}
    PDUM     {p  0.5   0.4   1}
    XNR      {n  1     0.45  1}
}

# hold capacitor units, two in parallel for each 2.5 pF hold
set cap_side 29.0

# -----------------------------------------------------------------------------
#  Grid
# -----------------------------------------------------------------------------

set wire        0.3
set stub        0.2
set via_box     0.2
set track_pitch 0.8
set spine_pitch 1.2
set device_gap  4.0
set row_margin  1.5
set cap_gap     2.0

# Single-finger strips are stubbed 0.03 um outward, clear of the lower gate pad.
set offset      0.03

# Spines sit left of the rows for the nets named here and right for the rest.
set left_spines {vss azp}

# Hold wiring.  Each pair of holds must see the same wiring capacitance,
# because a mismatch turns the switch charge into offset.  The holds share
# the track next to the row in each channel that they use, with a vss track
# on its far side.  azp and azn come down beside the rows in metal5 over a
# vss shield in metal4, and the tracks to the right-hand spines pass under
# the shield.  The metal4 landing of each hold via is a 0.4 um square, for
# the minimum metal4 area.
set hold_nets      {azp auxp auxn azn}
set shield_width   1.6
set shield_gap     0.45
set pad_size       0.4
set hold_clearance 2.4

# The nulling output carries the charge of its wiring from one phase into
# the next, so its tracks are short and kept clear of their neighbours ("-"
# is a free track).  Below the holds of the switch row, vaux stays between
# the vss and vdd tracks.  nout runs under the inp track, which ends before
# the nout switches, and three free tracks keep it off inn.
array set track_order {
    switches.diffusions {vaux vdd inp nout - - - inn sense}
    mirrors.diffusions  {nout pout mira vdd diodea diodeb nmir vss}
}

# nout drops to the mirror row between the output cascodes, at the middle
# of its terminals there, instead of running to a spine beside the rows.
set local_spines {nout}

# -----------------------------------------------------------------------------
#  Drawing helpers
# -----------------------------------------------------------------------------

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc paint_via {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width ""}} {
    if {$width eq ""} {set width $::wire}
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc horizontal {layer y x1 x2} {
    set half [expr {$::wire / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Labels, bounding box and grid of a generated cell, read from its .mag file
proc read_cell {def} {
    writeall force $def
    set file [open $def.mag]
    set text [read $file]
    close $file
    set unit 0.01
    set labels [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            dict set labels $name [list $x $y]
        } elseif {[regexp {^string FIXED_BBOX (.*)} $line -> bbox]} {
            set fixed $bbox
        }
    }
    set scaled [dict create]
    dict for {name point} $labels {
        dict set scaled $name [list [expr {[lindex $point 0] * $unit}] \
            [expr {[lindex $point 1] * $unit}]]
    }
    set box {}
    foreach value $fixed {lappend box [expr {$value * $unit}]}
    return [list $scaled $box]
}

# One generated cell per size, reused for every device of that size
array set made {}
proc device_cell {key} {
    global size made
    lassign $size($key) type w l nf
    set id "$type $w $l $nf"
    if {[info exists made($id)]} {return $made($id)}
    set generator [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch w $w l $l nf $nf m 1 \
        guard 1 doports 1 topc 1 botc 1 viagl 100 viagate 50
    set def [instance list celldef scratch]
    select cell scratch
    delete
    lassign [read_cell $def] labels bbox
    if {$nf == 1} {
        set first [dict get $labels D]
        set pitch [expr {[lindex [dict get $labels S] 0] - [lindex $first 0]}]
        set gate_y [lindex [dict get $labels G] 1]
    } else {
        set first [dict get $labels D0]
        set pitch [expr {[lindex [dict get $labels S1] 0] - [lindex $first 0]}]
        set gate_y [lindex [dict get $labels G0] 1]
    }
    set made($id) [list $def $bbox [lindex $first 0] [lindex $first 1] $pitch $gate_y $nf]
    return $made($id)
}

# -----------------------------------------------------------------------------
#  Rows
# -----------------------------------------------------------------------------
# Each entry: size key, nets of the diffusion strips from left to right, nets
# of the gates from left to right, bulk net, and "mirror" for a device drawn
# as the mirror image of its generated cell.  Strips and gates reach metal3
# tracks through metal2 stubs, gates in the channel above the row and
# diffusions and bulk in the channel below it.

# Hold switch of cells/nulling_amp.spice, drawn mirrored on the right half
proc hold_switch {a b on onb mirror} {
    set devices [list \
        [list NSW  [list $a $b] [list $on]  vss] \
        [list NDUM [list $b $b] [list $onb] vss] \
        [list PSW  [list $a $b] [list $onb] vdd] \
        [list PDUM [list $b $b] [list $on]  vdd]]
    if {!$mirror} {return $devices}
    set flipped {}
    foreach device [lreverse $devices] {
        lassign $device key strips gates bulk
        lappend flipped [list $key [lreverse $strips] $gates $bulk mirror]
    }
    return $flipped
}

# main pair: dummy, ABBAABBA by finger pairs, dummy; A is XPIN1, B is XPIN2.
# The dummies are shorted to tail, so LVS drops them.
set pair_strips {tail tail}
set pair_gates  {tail}
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        lappend pair_strips folda tail
        lappend pair_gates inn inn
    } else {
        lappend pair_strips foldb tail
        lappend pair_gates sense sense
    }
}
lappend pair_strips tail
lappend pair_gates tail

# The switch row is mirrored about the same axis, so phi1, phi1b, phi2 and
# phi2b pass the switches of each pair of holds at the same lengths.  Both
# nout switches sit on the right half, above the output cascodes, and both
# vaux switches on the left.
set switch_row [concat \
    [list [list XNR {vaux azp} rst vss]] \
    [hold_switch vaux azp phi1 phi1b 0] \
    [list [list XNR {vaux auxn} rst vss]] \
    [hold_switch vaux auxn phi2 phi2b 0] \
    [hold_switch inn sense phi1 phi1b 0] \
    [hold_switch inp sense phi2 phi2b 1] \
    [hold_switch nout auxp phi2 phi2b 1] \
    [list [list XNR {auxp vaux} rst vss mirror]] \
    [hold_switch nout azn phi1 phi1b 1] \
    [list [list XNR {azn vaux} rst vss mirror]]]

# Each row: name, anchor, devices and, where given, the least height (um).
# An empty anchor centres the row on the axis.  Otherwise the anchor gives
# the device, or the first and last devices, centred on the axis, and may
# add a net, to centre them under that net's outermost terminal in the rows
# above.  The output cascodes end the mirror row, under the outer nout
# switch.  The aux row keeps the height of the 4 um cascode that it held
# before, because the diffusion tracks below it run to the right-hand spines
# under azn only.  At the height of its own devices, azn had 0.5 fF less
# wiring than azp.
set rows [list \
    [list switches {} $switch_row] \
    [list mirrors {4 5 nout} [list \
        {XPMA  {mira vdd}   diodea vdd} \
        {XPDIA {diodea vdd} diodea vdd} \
        {XPDIB {vdd diodeb} diodeb vdd} \
        {XPMO  {vdd pout}   diodeb vdd} \
        {XPMOC {pout nout}  casp   vdd} \
        {XNMOC {nout nmir}  casl   vss}]] \
    [list pair 2 [list \
        {XPPCB  {casp vdd}      casp          vdd} \
        {XPTAIL {tail vdd tail} {pbias pbias} vdd} \
        [list XPIN $pair_strips $pair_gates tail] \
        {XPREF  {pbias vdd}     pbias         vdd} \
        {XPCB   {casn vdd}      pbias         vdd} \
        {XPCL   {casl vdd}      pbias         vdd}]] \
    [list aux 1 [list \
        {XPATAIL {atail vdd}         pbias     vdd} \
        {XPAUX   {foldb atail folda} {azp azn} atail}] 5.18] \
    [list sinks {} [list \
        {XNREF  {ib vss}          ib       vss} \
        {XNPB   {pbias vss}       ib       vss} \
        {XNSNK1 {folda vss folda} {ib ib}  vss} \
        {XNCAS1 {diodea folda}    casn     vss} \
        {XNCAS2 {foldb diodeb}    casn     vss} \
        {XNSNK2 {foldb vss foldb} {ib ib}  vss} \
        {XNPCB  {vss casp}        ib       vss} \
        {XNCB   {vss casn}        casn     vss} \
        {XNCL   {vss casl}        casl     vss}]] \
    [list output {} [list \
        {XNMA {mira vss mira} {mira mira} vss} \
        {XNMO {nmir vss nmir} {mira mira} vss}]]]

# -----------------------------------------------------------------------------
#  Top cell
# -----------------------------------------------------------------------------

load nulling_amp
tech unlock *

# channel -> list of {net x} stub ends and drops; placed rows in order
array set channel_ends {}
set channels {}
set shielded {}
set shield_rows {}

proc add_end {channel net x} {
    global channel_ends
    lappend channel_ends($channel) [list $net $x]
}

# Metal2 from a terminal to its track, ending 0.05 um past the via
proc stub {channel net x y} {
    global track_y stub via_box
    set track [dict get $track_y $channel $net]
    set end [expr {$track + ($track < $y ? -0.05 : 0.05)}]
    vertical metal2 $x $y $end $stub
    paint_via via2 $x $track [expr {$via_box / 2.0}]
    add_end $channel $net $x
}

# Tracks of a channel from the top down, each a list of nets that share it
proc track_groups {channel nets side} {
    global hold_nets track_order
    set holds {}
    set others {}
    foreach net $nets {
        if {$net in $hold_nets} {
            lappend holds $net
        } elseif {$net ne "vss"} {
            lappend others $net
        }
    }
    if {[info exists track_order($channel)]} {
        set listed [expr {$holds eq "" ? $nets : $others}]
        if {[lsort $listed] ne [lsort [lsearch -all -inline -not $track_order($channel) -]]} {
            error "$channel: track order $track_order($channel) for nets $listed"
        }
        set others $track_order($channel)
    } elseif {$holds eq ""} {
        set others $nets
    }
    if {$holds eq ""} {return [lmap net $others {list $net}]}
    set groups [lmap net $others {list $net}]
    if {$side eq "gates"} {return [concat $groups [list vss $holds]]}
    return [concat [list $holds vss] $groups]
}

# -----------------------------------------------------------------------------
#  Hold capacitors
# -----------------------------------------------------------------------------
# Mirrored about x = 0, the axis of the aux pair XPAUX, so the two holds of
# each aux pair see the same coupling to the phase lines.

# The middle two holds take their top plates down 13 um off centre, so that
# the auxp and auxn tracks stop short of the sense switches, which run on
# opposite phases.
set cap_nets   {azp azp auxn auxn auxp auxp azn azn}
set drop_shift {0   0   0    -13  13   0    0   0}
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim scratch w $cap_side l $cap_side
set cap_def [instance list celldef scratch]
select cell scratch
delete
lassign [read_cell $cap_def] cap_labels cap_box
set cap_half [expr {[lindex $cap_box 2]}]
set cap_pitch [expr {2 * $cap_half + $cap_gap}]
set cap_count [llength $cap_nets]
set cap_drops {}
set plate_top [expr {$cap_half + 2.0}]

for {set index 0} {$index < $cap_count} {incr index} {
    set x [expr {($index - ($cap_count - 1) / 2.0) * $cap_pitch}]
    getcell $cap_def child 0 0 parent ${x}um 0um

    # top plate down to metal4, clear of the bottom plate
    set drop [expr {$x + [lindex $drop_shift $index]}]
    paint_box metal6 [expr {$drop - 0.9}] [expr {-$cap_half + 2.0}] \
        [expr {$drop + 0.9}] [expr {-$cap_half - 2.5}]
    paint_via via5 $drop [expr {-$cap_half - 1.6}] 0.5
    paint_box metal5 [expr {$drop - 0.5}] [expr {-$cap_half - 2.1}] \
        [expr {$drop + 0.5}] [expr {-$cap_half - 3.5}]
    paint_via via4 $drop [expr {-$cap_half - 3.2}] 0.1
    lappend cap_drops [list [lindex $cap_nets $index] $drop [expr {-$cap_half - 3.2}]]

    # bottom plates joined above the row
    paint_box metal5 [expr {$x - $cap_half}] [expr {$cap_half - 0.5}] \
        [expr {$x + $cap_half}] $plate_top
}
set cap_left [expr {-($cap_count / 2.0) * $cap_pitch}]
set cap_right [expr {-$cap_left}]
paint_box metal5 [expr {$cap_left + $cap_gap / 2.0}] [expr {$plate_top - 2.0}] \
    [expr {$cap_right - $cap_gap / 2.0}] $plate_top

# -----------------------------------------------------------------------------
#  Device rows
# -----------------------------------------------------------------------------

set y_cursor [expr {-$cap_half - 6.0}]
set row_extent 0

foreach row $rows {
    lassign $row row_name anchor devices least_height

    # horizontal placement, centred on the anchor devices or on the row
    set x 0
    set placed {}
    set height [expr {$least_height eq "" ? 0 : $least_height}]
    foreach device $devices {
        lassign $device key strips gates bulk
        set cell [device_cell $key]
        lassign $cell def bbox
        set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        set height [expr {max($height, [lindex $bbox 3] - [lindex $bbox 1])}]
        lappend placed [list $x $device $cell]
        set x [expr {$x + $width + $device_gap}]
    }
    set row_width [expr {$x - $device_gap}]
    if {$anchor eq ""} {
        set shift [expr {-$row_width / 2.0}]
    } else {
        lassign $anchor first last net
        if {$last eq ""} {set last $first}
        lassign [lindex $placed $first] anchor_x
        lassign [lindex $placed $last] last_x last_device last_cell
        set last_box [lindex $last_cell 1]
        set anchor_end [expr {$last_x + [lindex $last_box 2] - [lindex $last_box 0]}]
        set centre 0
        if {$net ne ""} {
            foreach channel $channels {
                if {![info exists channel_ends($channel)]} {continue}
                foreach end $channel_ends($channel) {
                    lassign $end name x
                    if {$name eq $net && abs($x) > abs($centre)} {set centre $x}
                }
            }
        }
        set shift [expr {$centre - ($anchor_x + $anchor_end) / 2.0}]
    }

    # gate channel above the row, diffusion channel below it
    set gate_nets {}
    set diff_nets {}
    foreach item $placed {
        lassign [lindex $item 1] key strips gates bulk
        foreach net $gates {if {$net ni $gate_nets} {lappend gate_nets $net}}
        foreach net [concat $strips $bulk] {if {$net ni $diff_nets} {lappend diff_nets $net}}
    }
    set gate_channel "$row_name.gates"
    set diff_channel "$row_name.diffusions"
    set gate_tracks [track_groups $gate_channel $gate_nets gates]
    set diff_tracks [track_groups $diff_channel $diff_nets diffusions]
    set gate_top $y_cursor
    set gate_height [expr {[llength $gate_tracks] * $track_pitch + $track_pitch}]
    set row_top [expr {$gate_top - $gate_height - $row_margin}]
    set row_bottom [expr {$row_top - $height}]
    set diff_top [expr {$row_bottom - $row_margin}]
    set diff_height [expr {[llength $diff_tracks] * $track_pitch + $track_pitch}]
    set y_cursor [expr {$diff_top - $diff_height}]

    foreach channel [list $gate_channel $diff_channel] top [list $gate_top $diff_top] \
        tracks [list $gate_tracks $diff_tracks] {
        set index 0
        foreach group $tracks {
            foreach net [lsearch -all -inline -not $group -] {
                dict set track_y $channel $net [expr {$top - $track_pitch * (1 + $index)}]
            }
            if {[llength $group] > 1 || $group in $hold_nets} {
                lappend shielded $channel
            }
            incr index
        }
    }
    lappend channels $gate_channel $diff_channel

    foreach item $placed {
        lassign $item left device cell
        lassign $device key strips gates bulk mirror
        lassign $cell def bbox strip_x strip_y pitch gate_y nf
        set origin_x [expr {$left + $shift - [lindex $bbox 0]}]
        set origin_y [expr {$row_bottom - [lindex $bbox 1]}]
        set low [expr {$origin_x + [lindex $bbox 0]}]
        set high [expr {$origin_x + [lindex $bbox 2]}]
        set row_extent [expr {max($row_extent, abs($low), abs($high))}]
        if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} {
            error "$key: [llength $strips] strips and [llength $gates] gates for $nf fingers"
        }

        # terminal positions of the cell as generated
        set strip_xs {}
        for {set index 0} {$index <= $nf} {incr index} {
            set x [expr {$origin_x + $strip_x + $index * $pitch}]
            if {$nf == 1} {set x [expr {$x + ($index == 0 ? -$offset : $offset)}]}
            lappend strip_xs $x
        }
        set gate_xs {}
        for {set index 0} {$index < $nf} {incr index} {
            lappend gate_xs [expr {$origin_x + $strip_x + ($index + 0.5) * $pitch}]
        }
        set bulk_x $low

        # A mirrored device is the cell flipped about its own centre, so that
        # its guard-ring contact and strips face the axis as on the left.
        if {$mirror eq "mirror"} {
            getcell $def h child 0 0 parent [expr {$low + $high - $origin_x}]um ${origin_y}um
            set strip_xs [lreverse [lmap x $strip_xs {expr {$low + $high - $x}}]]
            set gate_xs [lreverse [lmap x $gate_xs {expr {$low + $high - $x}}]]
            set bulk_x $high
        } else {
            getcell $def child 0 0 parent ${origin_x}um ${origin_y}um
        }

        # diffusion strips and bulk down, gates up
        foreach net $strips x $strip_xs {
            stub $diff_channel $net $x [expr {$origin_y + $strip_y}]
        }
        stub $diff_channel $bulk $bulk_x $origin_y
        foreach net $gates x $gate_xs {
            stub $gate_channel $net $x [expr {$origin_y + $gate_y}]
            paint_box metal2 [expr {$x - $stub / 2.0}] [expr {$origin_y - $gate_y}] \
                [expr {$x + $stub / 2.0}] [expr {$origin_y - $gate_y - 0.6}]
        }
    }
}

# capacitor drops in metal4 to the switch row's diffusion channel
foreach drop $cap_drops {
    lassign $drop net x y
    set track [dict get $track_y switches.diffusions $net]
    vertical metal4 $x $y $track
    paint_via via3 $x $track [expr {$via_box / 2.0}]
    add_end switches.diffusions $net $x
}

# -----------------------------------------------------------------------------
#  Tracks and spines
# -----------------------------------------------------------------------------
# A net on more than one channel gets a spine beside the rows, in metal4 or,
# for a hold, in metal5 over its shield.

set extent [expr {max($row_extent, $cap_right) + 3.0}]
array set uses {}
foreach channel $channels {
    if {![info exists channel_ends($channel)]} {continue}
    foreach end $channel_ends($channel) {
        set net [lindex $end 0]
        if {![info exists uses($net)] || $channel ni $uses($net)} {
            lappend uses($net) $channel
        }
    }
}

# hold spines next to the rows, the others clear of their shields
set left_count 0
set right_count 0
array set spine_x {}
foreach net [lsort [array names uses]] {
    if {[llength $uses($net)] < 2 && $net ne "vss"} {continue}
    if {$net in $local_spines} {
        set xs {}
        foreach end $channel_ends([lindex $uses($net) end]) {
            if {[lindex $end 0] eq $net} {lappend xs [lindex $end 1]}
        }
        set spine_x($net) [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        continue
    }
    set side [expr {$net in $left_spines ? -1 : 1}]
    if {$net in $hold_nets} {
        set spine_x($net) [expr {$side * $extent}]
    } elseif {$side < 0} {
        set spine_x($net) [expr {-$extent - $hold_clearance - $left_count * $spine_pitch}]
        incr left_count
    } else {
        set spine_x($net) [expr {$extent + $hold_clearance + $right_count * $spine_pitch}]
        incr right_count
    }
}
set shield_reach [expr {$extent + $shield_width / 2.0}]

array set spine_span {}
foreach channel $channels {
    if {![info exists channel_ends($channel)]} {continue}
    set hold_spans {}
    foreach net [dict keys [dict get $track_y $channel]] {
        set xs {}
        foreach end $channel_ends($channel) {
            if {[lindex $end 0] eq $net} {lappend xs [lindex $end 1]}
        }
        set y [dict get $track_y $channel $net]
        if {[info exists spine_x($net)]} {
            lappend xs $spine_x($net)
            paint_via via3 $spine_x($net) $y [expr {$via_box / 2.0}]
            lappend spine_span($net) $y
        }
        if {$net eq "vss" && $channel in $shielded} {
            lappend xs -$shield_reach $shield_reach
            lappend shield_rows $y
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        horizontal metal3 $y $low $high
        if {$net in $hold_nets} {
            foreach span $hold_spans {
                if {$low < [lindex $span 1] + $track_pitch && $high > [lindex $span 0] - $track_pitch} {
                    error "$channel: $net overlaps another hold on the shared track"
                }
            }
            lappend hold_spans [list $low $high]
        }
        if {![info exists port_at($net)]} {
            set port_at($net) [list $low $y]
        }
    }
}

# hold spines over their shields, which the vss tracks join
foreach net $hold_nets {
    if {![info exists spine_x($net)]} {continue}
    set x $spine_x($net)
    set ys $spine_span($net)
    set top [tcl::mathfunc::max {*}$ys]
    set bottom [tcl::mathfunc::min {*}$ys]
    vertical metal5 $x $bottom $top
    foreach y $ys {
        paint_via via4 $x $y [expr {$via_box / 2.0}]
        paint_via metal4 $x $y [expr {$pad_size / 2.0}]
    }
    paint_box metal4 [expr {$x - $shield_width / 2.0}] [expr {$bottom + $shield_gap}] \
        [expr {$x + $shield_width / 2.0}] [expr {$top - $shield_gap}]
    foreach y $shield_rows {
        if {$y > $bottom && $y < $top} {paint_via via3 $x $y [expr {$via_box / 2.0}]}
    }
}

# capacitor bottom plates to the vss spine
horizontal metal5 [expr {$plate_top - 1.0}] $spine_x(vss) [expr {$cap_left + $cap_gap}]
paint_box metal5 [expr {$spine_x(vss) - 0.5}] [expr {$plate_top - 2.0}] \
    [expr {$spine_x(vss) + 0.5}] $plate_top
paint_via via4 $spine_x(vss) [expr {$plate_top - 1.0}] 0.1
lappend spine_span(vss) [expr {$plate_top - 1.0}]

foreach net [array names spine_x] {
    if {$net in $hold_nets} {continue}
    set ys $spine_span($net)
    vertical metal4 $spine_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# -----------------------------------------------------------------------------
#  Ports
# -----------------------------------------------------------------------------

set ports {vdd vss inp inn auxp auxn azp azn phi1 phi1b phi2 phi2b vaux ib rst}
set index 1
foreach net $ports {
    lassign $port_at($net) x y

    # hold labels sit on their tracks, which keeps each pair alike
    if {$net in $hold_nets} {
        set x [expr {$x + 0.8}]
    } else {
        horizontal metal3 $y [expr {$x - 1.0}] $x
        set x [expr {$x - 0.8}]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
    port make $index
    incr index
}

# -----------------------------------------------------------------------------
#  Output
# -----------------------------------------------------------------------------

gds write nulling_amp.gds
quit -noprompt
