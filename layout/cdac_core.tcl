drc off
set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir
file delete -force cdac_unit.mag cdac_core.mag cdac_core.gds

# UNIT
# The generator's 2 um floor is lowered to the kit's capm.1 width. end_spacing brings the
# generator's bottom-plate contact next to the plate, which sets the column pitch.
load cdac_unit
set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 1 l 1 wmin 1 lmin 1}]
set params [sky130::sky130_fd_pr__cap_mim_m3_1_check $params]
set params [dict merge $params {end_spacing 0.1 bot_surround 0.14}]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
drc style drc(full)
drc on
select top cell
drc check
drc catchup
set unit_errors [drc list count total]
drc off
if {$unit_errors != 0} {
    puts stderr "cdac_unit: $unit_errors DRC errors"
    puts stderr [drc listall why]
    quit -noprompt
    exit 1
}
save cdac_unit

# UNIT OUTLINE
# Coordinates are in Magic's internal units of 5 nm, 200 to the um.
set plate_left -178
set plate_right 177
set strap_left -111
set strap_width 60
set contact_right 173
set via2_x 100

# FLOORPLAN
set rows 32
set main_pairs 17                   ;# columns of P units, each with its N unit on the right
set cof_columns 8
set columns [expr {2 * $cof_columns + 2 * $main_pairs}]
set half [expr {$columns / 2}]
set pitch_x 600                     ;# capm.11 from a plate to the next unit's capm
set track_pitch 70
set track_width 28

# SITE ROLES
proc distance_sort {sites centre_x centre_y scale_x scale_y} {
    set keyed {}
    foreach site $sites {
        lassign $site x y
        set dx [expr {($x - $centre_x) * $scale_x}]
        set dy [expr {($y - $centre_y) * $scale_y}]
        lappend keyed [list [expr {$dx * $dx + $dy * $dy}] $x $y $site]
    }
    set sorted {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 [lsort -integer -index 2 $keyed]]] {
        lappend sorted [lindex $item 3]
    }
    return $sorted
}

# Deal pairs of sites to groups so that every group is spread from the centre outwards.
proc deal {pairs groups} {
    set given {}
    foreach {name count} $groups {dict set given $name 0}
    set result {}
    foreach pair $pairs {
        set best ""
        foreach {name count} $groups {
            set share [expr {([dict get $given $name] + 0.5) / double($count)}]
            if {[dict get $given $name] < $count && ($best eq "" || $share < $best_share)} {
                set best $name
                set best_share $share
            }
        }
        dict incr given $best
        lappend result [list $pair $best]
    }
    return $result
}

set role [dict create]

# Main array: pair site (j, r) holds its P and N units side by side in columns 2j and 2j + 1 of
# the main block, P on the left in even pairs and on the right in odd ones. Same-side columns
# are then neighbours, and a P strap meets an N strap only inside a pair.
proc main_column {j side} {
    global cof_columns
    return [expr {$cof_columns + 2 * $j + (($j % 2 == 1) == ($side eq "p"))}]
}

# Units of the right-hand column of each pair, and of the P bank, are mirrored, so that every
# strap sits on the outer side of its pair, the last bank strap faces the first main strap, and
# the N half is the P half reflected.
proc flipped {g} {
    global cof_columns main_pairs columns
    if {$g == -1 || $g == $columns} {return [expr {$g == $columns}]}
    if {$g < $cof_columns} {return 1}
    if {$g >= $cof_columns + 2 * $main_pairs} {return 0}
    return [expr {($g - $cof_columns) % 2}]
}

proc via_x {g} {
    global pitch_x via2_x
    return [expr {$g * $pitch_x + ([flipped $g] ? -$via2_x : $via2_x)}]
}

# Spares sit in the innermost column, where no other unit's wire runs under them. The bridge
# units take the outermost pair column on each side, so that their tracks to the edges are short.
set centre_j [expr {($main_pairs - 1) / 2}]
set last_row [expr {$rows - 1}]
set special {}
lappend special [list $centre_j [expr {$rows / 2 - 1}]] lsb_dummy
for {set r 0} {$r < 4} {incr r} {lappend special [list $centre_j $r] spares}
lappend special [list $centre_j 4] bridge_spare
foreach r {1 3 5 7 9 11 13} {lappend special [list 0 $r] bridge}
set free {}
for {set j 0} {$j < $main_pairs} {incr j} {
    for {set r 0} {$r < $rows / 2} {incr r} {
        if {![dict exists $special [list $j $r]]} {lappend free [list $j $r]}
    }
}
set dealt [deal [distance_sort $free $centre_j [expr {($rows - 1) / 2.0}] [expr {2 * $pitch_x}] 1400] \
    {msb 128 bit_7 64 bit_6 32 bit_5 16 bit_4 8 bit_3 4 redundant 4 bit_2 2 bit_1 1}]
foreach {site kind} $special {lappend dealt [list $site $kind]}

set msb 0
foreach item $dealt {
    lassign $item site kind
    lassign $site j r
    set mirror [list [expr {$main_pairs - 1 - $j}] [expr {$last_row - $r}]]
    foreach side {p n} {
        set top top_$side
        switch $kind {
            msb {set nets [list msb_${side}_$msb msb_${side}_[expr {$msb + 1}]]}
            lsb_dummy {set nets [list bit_${side}_0 dum_$side]}
            spares {set nets {spare spare}}
            bridge_spare {set nets [list br_$side spare]}
            bridge {set nets [list br_$side br_$side]}
            redundant {set nets [list redundant_$side redundant_$side]}
            default {set net [string map [list bit_ bit_${side}_] $kind]; set nets [list $net $net]}
        }
        foreach place [list $site $mirror] net $nets {
            lassign $place jj rr
            dict set role [main_column $jj $side],$rr [list $top $net]
        }
    }
    if {$kind eq "msb"} {incr msb 2}
}

# Offset banks: the N bank is the P bank reflected about the array's centre line.
set free {}
for {set c 0} {$c < $cof_columns} {incr c} {
    for {set r 0} {$r < $rows / 2} {incr r} {lappend free [list $c $r]}
}
set free [distance_sort $free [expr {($cof_columns - 1) / 2.0}] [expr {($rows - 1) / 2.0}] $pitch_x 1400]
set dealt [list [list [lindex $free 0] terminal]]
set dealt [concat $dealt [deal [lrange $free 1 end] {cof_7 64 cof_6 32 cof_5 16 cof_4 8 cof_3 4 cof_2 2 cof_1 1}]]
foreach item $dealt {
    lassign $item site kind
    lassign $site c r
    set mirror [list [expr {$cof_columns - 1 - $c}] [expr {$last_row - $r}]]
    foreach side {p n} {
        if {$kind eq "terminal"} {
            set nets [list cof_${side}_0 vss]
        } else {
            set net [string map [list cof_ cof_${side}_] $kind]
            set nets [list $net $net]
        }
        foreach place [list $site $mirror] net $nets {
            lassign $place cc rr
            set g [expr {$side eq "p" ? $cc : $columns - 1 - $cc}]
            dict set role $g,$rr [list br_$side $net]
        }
    }
}
if {[dict size $role] != $columns * $rows} {
    puts stderr "cdac_core: [dict size $role] sites given roles, expected [expr {$columns * $rows}]"
    exit 1
}

# STRAP RUNS
# Neighbouring columns with the same top-plate net share one exit, through the column gap
# between them, or beside the strap of a column on its own.
set runs {}
for {set g 0} {$g < $columns} {incr g} {
    set net [lindex [dict get $role $g,0] 0]
    if {[llength $runs] > 0 && [lindex $runs end 0] eq $net} {
        lset runs end 2 $g
    } else {
        lappend runs [list $net $g $g]
    }
}

proc exit_gap {first last} {
    if {$first == $last} {
        return [expr {[flipped $first] ? $first : $first - 1}]
    }
    return [expr {($first + $last - 1) / 2}]
}

set open_gaps [dict create top {} bottom {}]
foreach run $runs {
    lassign $run net first last
    dict lappend open_gaps [expr {$net eq "top_p" || $net eq "br_n" ? "top" : "bottom"}] [exit_gap $first $last]
}

# TRACKS
# Each row half carries one m2 track for every net in it, under the bottom plates, to its own edge.
# The bridge nodes float during a conversion, so a switched track beside one would couple into its
# top plate through the bridge, and the two bridge nodes beside each other would couple the banks.
# Their tracks are kept together, with a grounded guard track on each side of each one.
proc guard_bridges {nets} {
    set bridges [lsearch -all -inline -glob $nets br_*]
    if {[llength $bridges] == 0} {return $nets}
    set at [lsearch -glob $nets br_*]
    set nets [lsearch -all -inline -not -glob $nets br_*]
    set group [list guard_0]
    foreach bridge $bridges {lappend group $bridge guard_[llength $group]}
    return [linsert $nets $at {*}$group]
}

proc track_kind {net} {
    if {[string match msb_p_* $net]} {return msb_p}
    if {[string match msb_n_* $net]} {return msb_n}
    if {[regexp {^(bit|redundant|dum)_} $net]} {return step}
    return held
}

# Cost of two neighbouring tracks in a conversion. The MSB lines of one side fall together and a
# held line moves for neither, so only a pair that moves apart draws charge through the coupling.
proc neighbour_weight {a b} {
    set ka [track_kind $a]
    set kb [track_kind $b]
    if {$ka eq $kb && $ka ne "step"} {return 0.0}
    if {$ka eq "held" || $kb eq "held"} {return 0.5}
    return 1.0
}

# Order of one row half's tracks, from the bottom of the row. Each side's MSB lines form a block
# at one end of the row, so that the rows meet MSB block to MSB block of one side, and the held
# lines are dealt between the step lines in the middle.
proc order_tracks {nets lengths upward} {
    set longest_first {}
    foreach net $nets {lappend longest_first [list [dict get $lengths $net] $net]}
    set longest_first [lmap item [lsort -real -decreasing -index 0 $longest_first] {lindex $item 1}]

    set msb_p {}
    set msb_n {}
    set steps {}
    set held {}
    foreach net $longest_first {
        switch [track_kind $net] {
            msb_p {lappend msb_p $net}
            msb_n {lappend msb_n $net}
            step {lappend steps $net}
            default {if {![regexp {^(br|guard)_} $net]} {lappend held [list $net]}}
        }
    }
    set bridge_group [lsearch -all -inline -regexp $nets {^(br|guard)_}]
    if {[llength $bridge_group] > 0} {set held [linsert $held 0 $bridge_group]}

    set middle {}
    while {[llength $held] > 0 || [llength $steps] > 0} {
        if {[llength $held] > 0} {
            lappend middle {*}[lindex $held 0]
            set held [lrange $held 1 end]
        }
        if {[llength $steps] > 0 && ([llength $held] > 0 || [llength $steps] == 1)} {
            lappend middle [lindex $steps 0]
            set steps [lrange $steps 1 end]
        } elseif {[llength $held] == 0} {
            lappend middle {*}$steps
            set steps {}
        }
    }
    set order [concat $msb_p $middle [lreverse $msb_n]]
    return [expr {$upward ? $order : [lreverse $order]}]
}

# Track offsets from the row's centre. Neighbours that cost nothing, and the guarded bridge
# group, sit at the minimum pitch, and the rest of the plate's height goes to the costly gaps in
# proportion to the square root of their cost, which gives the least total coupling for a
# coupling that falls as 1 / (spacing + 0.15 um).
proc track_offsets {order lengths span} {
    global track_pitch
    set costs {}
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        set fixed [expr {[regexp {^(br|guard)_} $a] && [regexp {^(br|guard)_} $b]}]
        set overlap [expr {min([dict get $lengths $a], [dict get $lengths $b])}]
        lappend costs [expr {$fixed ? 0.0 : [neighbour_weight $a $b] * $overlap}]
    }
    set low 0.0
    set high 1000.0
    for {set step 0} {$step < 40} {incr step} {
        set scale [expr {($low + $high) / 2}]
        set total 0
        foreach cost $costs {set total [expr {$total + max($track_pitch, $scale * sqrt($cost) - 2)}]}
        if {$total > $span} {set high $scale} else {set low $scale}
    }
    set gaps [lmap cost $costs {expr {max($track_pitch, int($low * sqrt($cost) - 2))}}]
    set total 0
    foreach gap $gaps {incr total $gap}
    set y [expr {-$total / 2}]
    set offsets [dict create [lindex $order 0] $y]
    foreach net [lrange $order 1 end] gap $gaps {
        incr y $gap
        dict set offsets $net $y
    }
    return $offsets
}

set track_count 0
set tracks [dict create]
set track_lengths [dict create]
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} first [list 0 $half] {
        set nets {}
        set lengths [dict create]
        for {set g $first} {$g < $first + $half} {incr g} {
            set net [lindex [dict get $role $g,$r] 1]
            if {$net eq "spare"} continue
            set x [via_x $g]
            set length [expr {$side eq "left" ? $x + $pitch_x : $columns * $pitch_x - $x}]
            if {[lsearch -exact $nets $net] < 0} {
                lappend nets $net
                dict set lengths $net $length
            } elseif {$length > [dict get $lengths $net]} {
                dict set lengths $net $length
            }
        }
        set nets [guard_bridges $nets]
        foreach net $nets {
            if {[string match guard_* $net]} {
                dict set lengths $net [tcl::mathfunc::max {*}[lmap bridge [lsearch -all -inline -glob $nets br_*] {dict get $lengths $bridge}]]
            }
        }
        dict set tracks $r,$side $nets
        dict set track_lengths $r,$side $lengths
        if {[llength $nets] > $track_count} {set track_count [llength $nets]}
    }
}
set plate_half [expr {max(128, 35 * ($track_count - 1) + 40)}]
set pitch_y [expr {max(368 + $plate_half, 2 * $plate_half + 60)}]
set pitch_y [expr {($pitch_y + 9) / 10 * 10}]
puts "cdac_core: $track_count tracks a row half, pitch [expr {$pitch_x / 200.0}] x [expr {$pitch_y / 200.0}] um"

set offsets [dict create]
dict for {key nets} $tracks {
    lassign [split $key ,] r side
    set lengths [dict get $track_lengths $key]
    set order [order_tracks $nets $lengths [expr {$r % 2 == 0}]]
    dict set tracks $key $order
    dict set offsets $key [track_offsets $order $lengths [expr {$track_pitch * ($track_count - 1)}]]
}

proc track_y {r side net} {
    global pitch_y offsets
    return [expr {$r * $pitch_y + [dict get $offsets $r,$side $net]}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# TOP CELL
load cdac_core
box values 0 0 0 0

proc place_unit {g r} {
    global pitch_x pitch_y
    box values [expr {$g * $pitch_x}] [expr {$r * $pitch_y}] [expr {$g * $pitch_x}] [expr {$r * $pitch_y}]
    if {[flipped $g]} {
        getcell cdac_unit h child 0 0
    } else {
        getcell cdac_unit child 0 0
    }
}

# x1 and x2 measured from the centre of an unflipped unit of column g
proc unit_rect {layer g y1 y2 x1 x2} {
    global pitch_x
    set x [expr {$g * $pitch_x}]
    if {[flipped $g]} {
        rect $layer [expr {$x - $x1}] $y1 [expr {$x - $x2}] $y2
    } else {
        rect $layer [expr {$x + $x1}] $y1 [expr {$x + $x2}] $y2
    }
}

# Ties a unit's top plate to its own bottom plate, as LVS drops shorted units.
proc short_unit {g r} {
    global pitch_y
    set y [expr {$r * $pitch_y}]
    unit_rect m4 $g [expr {$y - 61}] [expr {$y + 61}] 11 77
}

# The extension stays off the capm, which Magic keeps on the metal3 plane. In the main array it
# reaches to 0.3 um from the next pair's plate on the strap side, so that the strap's fringe lands
# on its own bottom plate rather than on the substrate through the column gap. The wide part keeps
# 1.34 um from the next unit's capm (capm.11), so it starts 1.65 um from the row's centre.
proc extend_plate {g r} {
    global plate_left plate_right plate_half pitch_x pitch_y cof_columns main_pairs
    set y [expr {$r * $pitch_y}]
    unit_rect m3 $g [expr {$y + 110}] [expr {$y + $plate_half}] $plate_left $plate_right
    unit_rect m3 $g [expr {$y - $plate_half}] [expr {$y - 110}] $plate_left $plate_right
    if {$g >= $cof_columns && $g < $cof_columns + 2 * $main_pairs} {
        set wide_left [expr {-$pitch_x / 2 + 30}]
        unit_rect m3 $g [expr {$y + 330}] [expr {$y + $plate_half}] $wide_left $plate_left
        unit_rect m3 $g [expr {$y - $plate_half}] [expr {$y - 330}] $wide_left $plate_left
    }
}

# Magic couples parallel m4 edges up to 8 um apart, so a P strap would see the N strap of its
# pair along the whole column. The bottom plate's own m4 contact is drawn up the whole row
# instead, between the two, so that each strap faces its own unit and the coupling is signal.
proc bottom_plate_bar {g r} {
    global plate_half pitch_y
    set y [expr {$r * $pitch_y}]
    unit_rect m4 $g [expr {$y - $plate_half}] [expr {$y + $plate_half}] 77 173
}

# The strap's fringe reaches the substrate through the hole in metal3 beside the unit's capm,
# where the plate cannot widen (capm.11). A metal2 floor under that half of the hole, tied to the
# unit's own bottom plate, takes it in parallel with the unit instead. Bridge units are left bare,
# as the floor would add to the bridge.
proc hole_floor {g r} {
    global pitch_x pitch_y
    set y [expr {$r * $pitch_y}]
    unit_rect m2 $g [expr {$y - 340}] [expr {$y + 340}] -286 -140
    set x [expr {$g * $pitch_x + ([flipped $g] ? 135 : -135)}]
    set yv [expr {$y + 153}]
    rect via2 [expr {$x - 28}] [expr {$yv - 28}] [expr {$x + 28}] [expr {$yv + 28}]
    rect m2 [expr {$x - 37}] [expr {$yv - 28}] [expr {$x + 37}] [expr {$yv + 28}]
}

# ARRAY
for {set r 0} {$r < $rows} {incr r} {
    for {set g 0} {$g < $columns} {incr g} {
        place_unit $g $r
        lassign [dict get $role $g,$r] top net
        if {$net eq "spare"} {
            short_unit $g $r
            continue
        }
        extend_plate $g $r
        if {[string match top_* $top]} {bottom_plate_bar $g $r}
        if {[string match top_* $top] && ![string match br_* $net]} {hole_floor $g $r}
    }
}

# DUMMY RING
set ring_left [expr {-$pitch_x + $plate_left}]
set ring_right [expr {$columns * $pitch_x - $plate_left}]
set ring_bottom [expr {-$pitch_y - 128}]
set ring_top [expr {$rows * $pitch_y + 128}]
for {set g -1} {$g <= $columns} {incr g} {
    foreach r [list -1 $rows] {
        place_unit $g $r
        short_unit $g $r
    }
}
for {set r 0} {$r < $rows} {incr r} {
    foreach g [list -1 $columns] {
        place_unit $g $r
        short_unit $g $r
    }
}
# The ring rows reach only the dummies' own plates on their outer side, which keeps the strap
# exits across them short. They are wide metal3 (met3.3d), so they step back from the array to
# 0.4 um. They leave the column gaps open where straps cross them, and an m2 line under each row
# ties every piece to vss.
foreach r [list -1 $rows] end {bottom top} {
    if {$r < 0} {
        set low $ring_bottom
        set high [expr {$r * $pitch_y + $plate_half - 20}]
    } else {
        set low [expr {$r * $pitch_y - $plate_half + 20}]
        set high $ring_top
    }
    set x $ring_left
    foreach gap [lsort -integer [dict get $open_gaps $end]] {
        rect m3 $x $low [expr {$gap * $pitch_x + 180}] $high
        set x [expr {($gap + 1) * $pitch_x - 180}]
    }
    rect m3 $x $low $ring_right $high
}
foreach g [list -1 $columns] {
    unit_rect m3 $g $ring_bottom $ring_top $plate_left $plate_right
}

# EDGE BUSES
# Every net but an MSB line gets a vertical m1 bus beyond the ring on each edge it reaches.
# The bridge node's bus is innermost, so its tie to the m4 bus crosses no other bus. The other
# bridge node's bus comes next, between the vss bus and a grounded guard bus, and so does its join.
foreach side {left right} bridge {br_p br_n} other {br_n br_p} {
    set nets {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach net [dict get $tracks $r,$side] {
            if {[string match guard_* $net]} continue
            if {![string match msb_* $net] && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    set nets [lsort $nets]
    set leading [list $bridge vss]
    if {[lsearch -exact $nets $other] >= 0} {lappend leading $other guard}
    foreach first $leading {
        set nets [lsearch -all -inline -not -exact $nets $first]
    }
    dict set buses $side [concat $leading $nets]
}
# The floating bridge nodes keep 2.1 um from their neighbours, on the buses and on the joins,
# because their capacitance to ground divides the C_OF step.
proc spaced_offset {names name} {
    set offset 0
    set previous ""
    foreach item $names {
        if {$previous ne ""} {
            incr offset 120
            if {[string match br_* $item] || [string match br_* $previous]} {incr offset 360}
        }
        if {$item eq $name} {return $offset}
        set previous $item
    }
    return ""
}
proc bus_x {side net} {
    global buses ring_left ring_right
    set k [spaced_offset [dict get $buses $side] $net]
    if {$k eq ""} {return ""}
    return [expr {$side eq "left" ? $ring_left - 200 - $k : $ring_right + 200 + $k}]
}
proc via1_pad {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}

# A track's own metal1 is too narrow for via.5a, so the pad is widened along the track.
proc via1_track_pad {x y} {
    via1_pad $x $y
    rect m1 [expr {$x - 43}] [expr {$y - 26}] [expr {$x + 43}] [expr {$y + 26}]
}
proc via2_pad {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
}
proc stack_m4_m1 {x y} {
    rect m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    via2_pad $x $y
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
set bus_span [dict create]
proc reach {side net y} {
    global bus_span
    if {[dict exists $bus_span $side,$net]} {
        lassign [dict get $bus_span $side,$net] low high
        dict set bus_span $side,$net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set bus_span $side,$net [list $y $y]
    }
}

# TRACK WIRING
# Tracks run on metal1 under the array, where they see less of the plates above them, and rise to
# metal2 beyond the ring to cross the buses. Neighbours rise at staggered points, as two via pads
# side by side would break metal1 spacing.
proc track_wire {side far end y index} {
    global ring_left ring_right track_width
    set rise [expr {$side eq "left" ? $ring_left - 60 + 140 * ($index % 2) : $ring_right + 60 - 140 * ($index % 2)}]
    rect m1 $far [expr {$y - $track_width / 2}] $rise [expr {$y + $track_width / 2}]
    via1_track_pad $rise $y
    rect m2 $rise [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
}

set labelled {}
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} first [list 0 $half] {
        set nets [dict get $tracks $r,$side]
        set count [llength $nets]
        set bridge_far ""
        for {set g $first} {$g < $first + $half} {incr g} {
            if {![string match br_* [lindex [dict get $role $g,$r] 1]]} continue
            set x [via_x $g]
            if {$bridge_far eq "" || ($side eq "left" ? $x > $bridge_far : $x < $bridge_far)} {set bridge_far $x}
        }
        set t 0
        foreach net $nets {
            set y [track_y $r $side $net]
            set far ""
            for {set g $first} {$g < $first + $half} {incr g} {
                if {[lindex [dict get $role $g,$r] 1] ne $net} continue
                set x [via_x $g]
                via2_pad $x $y
                if {$far eq "" || ($side eq "left" ? $x > $far : $x < $far)} {set far $x}
            }
            if {[string match guard_* $net]} {
                set far [expr {$side eq "left" ? $bridge_far + 100 : $bridge_far - 100}]
                set end [bus_x $side vss]
                track_wire $side $far $end $y $t
                via1_pad $end $y
                reach $side vss $y
            } elseif {[string match msb_* $net]} {
                set end [expr {$side eq "left" ? $ring_left - 60 : $ring_right + 60}]
                track_wire $side $far $end $y $t
                set label_x [expr {$side eq "left" ? $end + 30 : $end - 30}]
                box values [expr {$label_x - 14}] [expr {$y - 14}] [expr {$label_x + 14}] [expr {$y + 14}]
                label $net center m2
                port make
            } else {
                set end [bus_x $side $net]
                track_wire $side $far $end $y $t
                via1_pad $end $y
                reach $side $net $y
            }
            for {set g $first} {$g < $first + $half} {incr g} {
                if {[lindex [dict get $role $g,$r] 1] eq $net} {via1_track_pad [via_x $g] $y}
            }
            incr t
        }
    }
}

# TOP-PLATE STRAPS
# Each strap is a minimum-width m4 line over its own units' bottom plates, on the outer side of
# its pair. Same-side neighbours are joined in the row gap beyond the last row, where no track
# runs, and leave the array together through the column gap between them, over the ring.
set last_y [expr {($rows - 1) * $pitch_y}]
set top_bus [list [expr {$ring_top + 240}] [expr {$ring_top + 300}]]
set bottom_bus [list [expr {$ring_bottom - 300}] [expr {$ring_bottom - 240}]]
set top_joiner [list [expr {$last_y + $plate_half + 10}] [expr {$rows * $pitch_y - $plate_half + 10}]]
set bottom_joiner [list [expr {-$pitch_y + $plate_half - 10}] [expr {-$plate_half - 10}]]

proc strap_x {g} {
    global pitch_x strap_left strap_width cof_columns columns plate_left
    set x [expr {$g * $pitch_x}]

    # The bank column beside the main array has its strap widened to the plate's edge. The first
    # main strap's fringe then lands on the bridge node rather than on C_OF bottom plates, where
    # it would add to those bits past the bridge, 5 to 10 % of bits 6 and 7.
    if {$g == $cof_columns - 1} {
        return [list [expr {$x - $strap_left - $strap_width}] [expr {$x - $plate_left}]]
    }
    if {$g == $columns - $cof_columns} {
        return [list [expr {$x + $plate_left}] [expr {$x + $strap_left + $strap_width}]]
    }
    if {[flipped $g]} {
        return [list [expr {$x - $strap_left - $strap_width}] [expr {$x - $strap_left}]]
    }
    return [list [expr {$x + $strap_left}] [expr {$x + $strap_left + $strap_width}]]
}


set exits [dict create]
foreach run $runs {
    lassign $run net first last
    set upward [expr {$net eq "top_p" || $net eq "br_n"}]
    lassign [expr {$upward ? $top_joiner : $bottom_joiner}] jy1 jy2
    set gap [exit_gap $first $last]
    set exit_x [expr {$gap * $pitch_x + $pitch_x / 2}]
    set low $exit_x
    set high $exit_x
    for {set g $first} {$g <= $last} {incr g} {
        lassign [strap_x $g] x1 x2
        if {$upward} {
            rect m4 $x1 [expr {-$plate_half}] $x2 $jy2
        } else {
            rect m4 $x1 $jy1 $x2 [expr {$last_y + $plate_half}]
        }
        set low [expr {min($low, $x1)}]
        set high [expr {max($high, $x2)}]
    }
    rect m4 $low $jy1 $high $jy2
    if {$upward} {
        rect m4 [expr {$exit_x - 30}] $jy1 [expr {$exit_x + 30}] [lindex $top_bus 1]
    } else {
        rect m4 [expr {$exit_x - 30}] [lindex $bottom_bus 0] [expr {$exit_x + 30}] $jy2
    }
    dict lappend exits $net $exit_x
}

foreach net {top_p top_n br_p br_n} {
    set xs [lsort -integer [dict get $exits $net]]
    lassign [expr {$net eq "top_p" || $net eq "br_n" ? $top_bus : $bottom_bus}] y1 y2
    set x1 [expr {[lindex $xs 0] - 30}]
    set x2 [expr {[lindex $xs end] + 30}]
    set yc [expr {($y1 + $y2) / 2}]
    if {$net eq "br_p"} {
        set x1 [expr {[bus_x left br_p] - 30}]
        stack_m4_m1 [bus_x left br_p] $yc
        reach left br_p $yc
    }
    if {$net eq "br_n"} {
        set x2 [expr {[bus_x right br_n] + 30}]
        stack_m4_m1 [bus_x right br_n] $yc
        reach right br_n $yc
    }
    rect m4 $x1 $y1 $x2 $y2
    box values [expr {($x1 + $x2) / 2 - 30}] $y1 [expr {($x1 + $x2) / 2 + 30}] $y2
    label $net center m4
    port make
}

# RING TO VSS
foreach y [list [expr {-$pitch_y}] [expr {$rows * $pitch_y}]] {
    for {set g -1} {$g <= $columns} {incr g} {via2_pad [via_x $g] $y}
    rect m2 [bus_x left vss] [expr {$y - 30}] [bus_x right vss] [expr {$y + 30}]
    foreach side {left right} {
        via1_pad [bus_x $side vss] $y
        reach $side vss $y
    }
}

# JOINS
# Nets with a bus on both edges are joined on m2 below the array, clear of the top-plate buses.
set joined {}
foreach net [dict get $buses left] {
    if {[bus_x right $net] ne ""} {lappend joined $net}
}
foreach net $joined {
    set y [expr {[lindex $bottom_bus 0] - 200 - [spaced_offset $joined $net]}]
    rect m2 [bus_x left $net] [expr {$y - 30}] [bus_x right $net] [expr {$y + 30}]
    foreach side {left right} {
        via1_pad [bus_x $side $net] $y
        reach $side $net $y
        if {$net eq "guard"} {
            via1_pad [bus_x $side vss] $y
            reach $side vss $y
        }
    }
}
if {([bus_x left guard] eq "") != ([bus_x right guard] eq "")} {
    puts stderr "cdac_core: a guard bus on one edge only would have no join to vss"
    exit 1
}
foreach side {left right} other {br_n br_p} {
    if {[bus_x $side guard] eq ""} continue
    foreach y [dict get $bus_span $side,$other] {reach $side guard $y}
}

# BUSES AND LABELS
dict for {key span} $bus_span {
    lassign [split $key ,] side net
    lassign $span low high
    set x [bus_x $side $net]
    rect m1 [expr {$x - 30}] [expr {$low - 40}] [expr {$x + 30}] [expr {$high + 40}]
    if {$net ne "guard" && [lsearch -exact $labelled $net] < 0} {
        lappend labelled $net
        box values [expr {$x - 30}] [expr {$high - 20}] [expr {$x + 30}] [expr {$high + 40}]
        label $net center m1
        port make
    }
}

# OUTPUT
select top cell
puts "cdac_core: [dict size $role] array units, [expr {2 * ($columns + 2) + 2 * $rows}] ring units, bounding box [box values]"
save cdac_core
gds write cdac_core.gds
quit -noprompt
