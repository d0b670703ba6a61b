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
set strap_right 11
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

# Main array: units of pair site (j, r) are P at column 2j and N at 2j + 1 of the main block.
# Spares sit in the innermost column, where no other unit's wire runs under them.
set centre_j [expr {($main_pairs - 1) / 2}]
set last_row [expr {$rows - 1}]
set special {}
lappend special [list $centre_j [expr {$rows / 2 - 1}]] lsb_dummy
for {set r 0} {$r < 4} {incr r} {lappend special [list $centre_j $r] spares}
lappend special [list $centre_j 4] bridge_spare
set free {}
for {set j 0} {$j < $main_pairs} {incr j} {
    for {set r 0} {$r < $rows / 2} {incr r} {
        if {![dict exists $special [list $j $r]]} {lappend free [list $j $r]}
    }
}
set dealt [deal [distance_sort $free $centre_j [expr {($rows - 1) / 2.0}] [expr {2 * $pitch_x}] 1400] \
    {msb 128 bit_7 64 bit_6 32 bit_5 16 bit_4 8 bit_3 4 redundant 4 bit_2 2 bit_1 1 bridge 7}]
foreach {site kind} $special {lappend dealt [list $site $kind]}

set msb 0
foreach item $dealt {
    lassign $item site kind
    lassign $site j r
    set mirror [list [expr {$main_pairs - 1 - $j}] [expr {$last_row - $r}]]
    foreach side {p n} offset {0 1} {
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
            set g [expr {$cof_columns + 2 * $jj + $offset}]
            dict set role $g,$rr [list $top $net]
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

# TRACKS
# Each row half carries one m2 track for every net in it, under the bottom plates, to its own edge.
# The bridge nodes float during a conversion, so a switched track beside one would couple into its
# top plate through the bridge. Their tracks are kept together between two grounded guard tracks.
proc guard_bridges {nets} {
    set bridges [lsearch -all -inline -glob $nets br_*]
    if {[llength $bridges] == 0} {return $nets}
    set at [lsearch -glob $nets br_*]
    set nets [lsearch -all -inline -not -glob $nets br_*]
    return [linsert $nets $at guard_0 {*}$bridges guard_1]
}

set track_count 0
set tracks [dict create]
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} first [list 0 $half] {
        set nets {}
        for {set g $first} {$g < $first + $half} {incr g} {
            set net [lindex [dict get $role $g,$r] 1]
            if {$net ne "spare" && [lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        set nets [guard_bridges $nets]
        dict set tracks $r,$side $nets
        if {[llength $nets] > $track_count} {set track_count [llength $nets]}
    }
}
set plate_half [expr {max(128, 35 * ($track_count - 1) + 40)}]
set pitch_y [expr {max(368 + $plate_half, 2 * $plate_half + 60)}]
set pitch_y [expr {($pitch_y + 9) / 10 * 10}]
puts "cdac_core: $track_count tracks a row half, pitch [expr {$pitch_x / 200.0}] x [expr {$pitch_y / 200.0}] um"

proc track_y {r t count} {
    global pitch_y track_pitch
    return [expr {$r * $pitch_y + $track_pitch * $t - $track_pitch * ($count - 1) / 2}]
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
    getcell cdac_unit child 0 0
}

# Ties a unit's top plate to its own bottom plate, as LVS drops shorted units.
proc short_unit {x y} {
    rect m4 [expr {$x + 11}] [expr {$y - 61}] [expr {$x + 77}] [expr {$y + 61}]
}

# The extension stays off the capm, which Magic keeps on the metal3 plane.
proc extend_plate {x y} {
    global plate_left plate_right plate_half
    rect m3 [expr {$x + $plate_left}] [expr {$y + 110}] [expr {$x + $plate_right}] [expr {$y + $plate_half}]
    rect m3 [expr {$x + $plate_left}] [expr {$y - $plate_half}] [expr {$x + $plate_right}] [expr {$y - 110}]
}

# ARRAY
for {set r 0} {$r < $rows} {incr r} {
    for {set g 0} {$g < $columns} {incr g} {
        set x [expr {$g * $pitch_x}]
        set y [expr {$r * $pitch_y}]
        place_unit $g $r
        lassign [dict get $role $g,$r] top net
        if {$net eq "spare"} {
            short_unit $x $y
            continue
        }
        extend_plate $x $y
    }
}

# DUMMY RING
set ring_left [expr {-$pitch_x + $plate_left}]
set ring_right [expr {$columns * $pitch_x + $plate_right}]
set ring_bottom [expr {-$pitch_y - $plate_half}]
set ring_top [expr {$rows * $pitch_y + $plate_half}]
for {set g -1} {$g <= $columns} {incr g} {
    foreach r [list -1 $rows] {
        place_unit $g $r
        short_unit [expr {$g * $pitch_x}] [expr {$r * $pitch_y}]
    }
}
for {set r 0} {$r < $rows} {incr r} {
    foreach g [list -1 $columns] {
        place_unit $g $r
        short_unit [expr {$g * $pitch_x}] [expr {$r * $pitch_y}]
    }
}
# The ring rows are wide metal3 (met3.3d), so they step back from the array to 0.4 um.
foreach r [list -1 $rows] inner {-20 20} {
    set low [expr {$r * $pitch_y - $plate_half + max($inner, 0)}]
    set high [expr {$r * $pitch_y + $plate_half + min($inner, 0)}]
    rect m3 $ring_left $low $ring_right $high
}
foreach g [list -1 $columns] {
    rect m3 [expr {$g * $pitch_x + $plate_left}] $ring_bottom [expr {$g * $pitch_x + $plate_right}] $ring_top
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
proc bus_x {side net} {
    global buses ring_left ring_right
    set k [lsearch -exact [dict get $buses $side] $net]
    if {$k < 0} {return ""}
    return [expr {$side eq "left" ? $ring_left - 200 - 120 * $k : $ring_right + 200 + 120 * $k}]
}
proc via1_pad {x y} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
}
proc via2_pad {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
}
proc stack_m4_m1 {x y} {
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
set labelled {}
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} first [list 0 $half] {
        set nets [dict get $tracks $r,$side]
        set count [llength $nets]
        set bridge_far ""
        for {set g $first} {$g < $first + $half} {incr g} {
            if {![string match br_* [lindex [dict get $role $g,$r] 1]]} continue
            set x [expr {$g * $pitch_x + $via2_x}]
            if {$bridge_far eq "" || ($side eq "left" ? $x > $bridge_far : $x < $bridge_far)} {set bridge_far $x}
        }
        foreach net $nets {
            set y [track_y $r [lsearch -exact $nets $net] $count]
            set far ""
            for {set g $first} {$g < $first + $half} {incr g} {
                if {[lindex [dict get $role $g,$r] 1] ne $net} continue
                set x [expr {$g * $pitch_x + $via2_x}]
                via2_pad $x $y
                if {$far eq "" || ($side eq "left" ? $x > $far : $x < $far)} {set far $x}
            }
            if {[string match guard_* $net]} {
                set far [expr {$side eq "left" ? $bridge_far + 100 : $bridge_far - 100}]
                set end [bus_x $side vss]
                rect m2 $far [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
                via1_pad $end $y
                reach $side vss $y
            } elseif {[string match msb_* $net]} {
                set end [expr {$side eq "left" ? $ring_left - 60 : $ring_right + 60}]
                rect m2 $far [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
                set label_x [expr {$side eq "left" ? $end + 30 : $end - 30}]
                box values [expr {$label_x - 14}] [expr {$y - 14}] [expr {$label_x + 14}] [expr {$y + 14}]
                label $net center m2
                port make
            } else {
                set end [bus_x $side $net]
                rect m2 $far [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
                via1_pad $end $y
                reach $side $net $y
            }
        }
    }
}

# TOP-PLATE STRAPS
# Straps run over the units of a column and leave it in the column gap, away from the tracks.
set last_y [expr {($rows - 1) * $pitch_y}]
set top_bus [list [expr {$ring_top + 200}] [expr {$ring_top + 400}]]
set bottom_bus [list [expr {$ring_bottom - 400}] [expr {$ring_bottom - 200}]]
set bus_ends [dict create]
for {set g 0} {$g < $columns} {incr g} {
    set x [expr {$g * $pitch_x}]
    set net [lindex [dict get $role $g,0] 0]
    set upward [expr {$net eq "top_p" || $net eq "br_n"}]
    rect m4 [expr {$x + $strap_left}] -61 [expr {$x + $strap_right}] [expr {$last_y + 61}]
    if {$upward} {
        rect m4 [expr {$x + $strap_left}] [expr {$last_y + 61}] [expr {$x + $strap_right}] [expr {$last_y + 176}]
        rect m4 [expr {$x + $strap_left}] [expr {$last_y + 176}] [expr {$x + 391}] [expr {$last_y + 296}]
        rect m4 [expr {$x + 271}] [expr {$last_y + 176}] [expr {$x + 391}] [lindex $top_bus 1]
    } else {
        rect m4 [expr {$x + $strap_left}] -176 [expr {$x + $strap_right}] -61
        rect m4 [expr {$x + $strap_left}] -296 [expr {$x + 391}] -176
        rect m4 [expr {$x + 271}] [lindex $bottom_bus 0] [expr {$x + 391}] -176
    }
    if {[dict exists $bus_ends $net]} {
        lassign [dict get $bus_ends $net] low high
        dict set bus_ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_ends $net [list $x $x]
    }
}

# STRAP SHIELDS
# A grounded m4 shield runs in each gap between a P and an N strap of the main array, tied to the
# dummy ring at the end where neither strap leaves the array.
proc tie_m4_to_ring {x y} {
    rect m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}
for {set g $cof_columns} {$g < $cof_columns + 2 * $main_pairs - 1} {incr g} {
    set x [expr {$g * $pitch_x + 298}]     ;# midway between a unit's m4 and the next unit's plate
    if {[lindex [dict get $role $g,0] 0] eq "top_p"} {
        rect m4 [expr {$x - 30}] [expr {-$pitch_y}] [expr {$x + 30}] [expr {$last_y + 61}]
        tie_m4_to_ring $x [expr {-$pitch_y}]
    } else {
        rect m4 [expr {$x - 30}] -61 [expr {$x + 30}] [expr {$rows * $pitch_y}]
        tie_m4_to_ring $x [expr {$rows * $pitch_y}]
    }
}

foreach net {top_p top_n br_p br_n} {
    lassign [dict get $bus_ends $net] low high
    lassign [expr {$net eq "top_p" || $net eq "br_n" ? $top_bus : $bottom_bus}] y1 y2
    set x1 [expr {$low + 271}]
    set x2 [expr {$high + 391}]
    if {$net eq "br_p"} {set x1 [expr {[bus_x left br_p] - 50}]}
    if {$net eq "br_n"} {set x2 [expr {[bus_x right br_n] + 50}]}
    rect m4 $x1 $y1 $x2 $y2
    set yc [expr {($y1 + $y2) / 2}]
    if {$net eq "br_p"} {stack_m4_m1 [bus_x left br_p] $yc; reach left br_p $yc}
    if {$net eq "br_n"} {stack_m4_m1 [bus_x right br_n] $yc; reach right br_n $yc}
    box values [expr {($x1 + $x2) / 2 - 50}] [expr {$yc - 50}] [expr {($x1 + $x2) / 2 + 50}] [expr {$yc + 50}]
    label $net center m4
    port make
}

# RING TO VSS
foreach side {left right} g [list -1 $columns] {
    set x [expr {$g * $pitch_x + $via2_x}]
    set end [bus_x $side vss]
    foreach y [list [expr {-$pitch_y}] [expr {$rows * $pitch_y}]] {
        via2_pad $x $y
        rect m2 $x [expr {$y - 30}] $end [expr {$y + 30}]
        via1_pad $end $y
        reach $side vss $y
    }
}

# JOINS
# Nets with a bus on both edges are joined on m2 below the array, clear of the top-plate buses.
set join 0
foreach net [dict get $buses left] {
    if {[bus_x right $net] eq ""} continue
    set y [expr {[lindex $bottom_bus 0] - 200 - 120 * $join}]
    incr join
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
