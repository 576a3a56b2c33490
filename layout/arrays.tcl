# main_dac and cal_dac capacitor arrays, drawn from the kit's cap_cmim generator
# (make layout runs it in Magic and writes build/layout/main_dac.gds and cal_dac.gds)

# Unit sizes come from the schematics, so that LVS compares like with like.
proc spice_param {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.param $name=(\[0-9.\]+)u\$" $text -> value]} {
        error "$path has no .param $name"
    }
    return $value
}
set cu_side [spice_param spice/main_dac.spice cu_side]
set cb_side [spice_param spice/main_dac.spice cb_side]
set u_side [spice_param spice/cal_dac.spice u_side]

set out build/layout
file mkdir $out
cd $out

# Magic would load and draw over the cells of an earlier run
foreach old [glob -nocomplain *.mag] { file delete $old }

# Every unit sits in a column whose top plates share one TopMetal2 strap, which runs north to the
# top-plate buses on TopMetal1. Each unit's bottom plate takes a Metal5 tab east into the channel
# beside its column and drops to one of the channel's Metal4 lines, which run south to the Metal3
# bottom-plate buses, so top-plate and bottom-plate lines never cross. The bit lines of a channel
# run between two vss lines, and a TopMetal1 vss shield runs along the channel between the top
# plates of neighbouring columns. A dummy has both plates on vss, so LVS drops it.

# channel geometry in um, measured from the east edge of a column's plates
set channel 5.6
set line_first 0.6
set line_pitch 0.6
set line_half 0.1
set via_half 0.15
set shield_width 1.64
set bus_line_pitch 1.0
set bus_width 2.0
set bus_space 4.0

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc via6_at {x y} {
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

proc unit_cell {name side} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    save $name
}

# One array. columns: active columns west to east, each {top_net {bottom nets south to north}},
# with vss for a dummy. north_buses: top-plate nets that get a bus, south to north, with "vss"
# for a shield; other top nets end in a label on their strap. south_buses: bottom-plate nets,
# vss first.
proc draw_array {cell unit side columns north_buses south_buses} {
    global channel line_first line_pitch line_half via_half shield_width bus_line_pitch
    global bus_width bus_space

    load $cell -silent
    select top cell

    set plate [expr {$side + 1.2}]
    set pitch [expr {$plate + $channel}]
    set row_pitch [expr {$plate + 0.6}]
    set rows [expr {[llength [lindex $columns 0 1]] + 2}]
    set ncol [expr {[llength $columns] + 2}]
    set width [expr {$ncol * $pitch}]
    set north_edge [expr {($rows - 1) * $row_pitch + $plate}]
    set shield_west [expr {($channel - $shield_width) / 2.0}]
    set shield_east [expr {($channel + $shield_width) / 2.0}]

    # ring of dummies
    set ring [lrepeat $rows vss]
    set grid [list [list vss $ring]]
    foreach column $columns {
        lassign $column top nets
        lappend grid [list $top [concat vss $nets vss]]
    }
    lappend grid [list vss $ring]

    # units, plate tabs, channel lines and shields
    set straps {}
    set lines {}
    for {set c 0} {$c < $ncol} {incr c} {
        lassign [lindex $grid $c] top nets
        set xc [expr {$c * $pitch + $plate / 2.0}]
        set east [expr {$xc + $plate / 2.0}]

        set used {}
        foreach net [lrange $south_buses 1 end] {
            if {$net in $nets} { lappend used $net }
        }
        set channel_nets [concat vss $used vss]

        set lowest {}
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$r * $row_pitch + $plate / 2.0}]
            box values ${xc}um ${yc}um ${xc}um ${yc}um
            getcell $unit child 0 0
            set net [lindex $nets $r]
            set xl [expr {$east + $line_first + [lsearch -exact $channel_nets $net] * $line_pitch}]
            rect m5 [expr {$east - 0.2}] [expr {$yc - 0.3}] [expr {$xl + 0.2}] [expr {$yc + 0.3}]
            rect via4 [expr {$xl - $via_half}] [expr {$yc - $via_half}] [expr {$xl + $via_half}] [expr {$yc + $via_half}]
            if {$net eq "vss"} {
                # dummy: the top plate joins the channel's vss shield
                rect m6 [expr {$east - 1.0}] [expr {$yc - 0.82}] [expr {$east + $shield_west + 0.2}] [expr {$yc + 0.82}]
            } else {
                via6_at $xc $yc
                if {$lowest eq ""} { set lowest $yc }
            }
            dict set highest $net $yc
        }
        if {$lowest ne ""} { lappend straps [list $top $xc $lowest] }

        for {set k 0} {$k < [llength $channel_nets]} {incr k} {
            set net [lindex $channel_nets $k]
            lappend lines [list $net [expr {$east + $line_first + $k * $line_pitch}] [dict get $highest $net]]
        }
        unset highest

        # shield, tied to the first vss line below the south ring
        rect m6 [expr {$east + $shield_west}] -3.0 [expr {$east + $shield_east}] [expr {$north_edge + 3.0}]
        set xv [expr {$east + $line_first}]
        set xs [expr {$east + $channel / 2.0}]
        rect m5 [expr {$xv - 0.15}] -2.8 [expr {$xs + 0.5}] -1.2
        rect via4 [expr {$xv - $via_half}] -2.15 [expr {$xv + $via_half}] -1.85
        rect via5 [expr {$xs - 0.31}] -2.31 [expr {$xs + 0.31}] -1.69
    }

    # Bottom-plate buses on Metal3, each spanning only its own lines. A floated cal capacitor
    # keeps its bottom-plate wiring in series, so every fF saved here is trim range.
    for {set i 0} {$i < [llength $south_buses]} {incr i} {
        set net [lindex $south_buses $i]
        set yb [expr {-5.0 - $i * $bus_line_pitch}]
        set xs {}
        foreach line $lines {
            if {[lindex $line 0] eq $net} { lappend xs [lindex $line 1] }
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 1.5}]
        rect m3 $x1 [expr {$yb - $via_half}] [expr {[lindex $xs end] + $via_half}] [expr {$yb + $via_half}]
        port_label $net m3 $x1 [expr {$yb - $via_half}] [expr {$x1 + 1.0}] [expr {$yb + $via_half}]
        dict set bus_y $net $yb
    }
    foreach line $lines {
        lassign $line net xl ytop
        set yb [dict get $bus_y $net]
        rect m4 [expr {$xl - $line_half}] [expr {$yb - $via_half}] [expr {$xl + $line_half}] $ytop
        rect via3 [expr {$xl - $via_half}] [expr {$yb - $via_half}] [expr {$xl + $via_half}] [expr {$yb + $via_half}]
    }

    # Top-plate buses on TopMetal1. Each spans only its own straps, so that it faces its
    # neighbours over the shortest run; the vss shields join a spine in the east.
    set spine [expr {$width + 1.0}]
    set y0 [expr {$north_edge + 1.0}]
    rect m6 -6.0 $y0 [expr {$spine + $bus_width}] [expr {$y0 + $bus_width}]
    set y [expr {$y0 + $bus_width + $bus_space}]
    set top_bus {}
    foreach net $north_buses {
        if {$net eq "vss"} {
            rect m6 -6.0 $y [expr {$spine + $bus_width}] [expr {$y + $bus_width}]
        } else {
            set xs {}
            foreach strap $straps {
                if {[lindex $strap 0] eq $net} { lappend xs [lindex $strap 1] }
            }
            set xs [lsort -real $xs]
            set x1 [expr {[lindex $xs 0] - 5.0}]
            set x2 [expr {[lindex $xs end] + 1.0}]
            rect m6 $x1 $y $x2 [expr {$y + $bus_width}]
            port_label $net m6 $x1 $y [expr {$x1 + 2.0}] [expr {$y + $bus_width}]
            dict set top_bus $net [expr {$y + $bus_width / 2.0}]
        }
        set bus_top [expr {$y + $bus_width}]
        set y [expr {$y + $bus_width + $bus_space}]
    }
    rect m6 $spine $y0 [expr {$spine + $bus_width}] $bus_top

    # column straps on TopMetal2; a net with no bus keeps its strap open for the caller
    set open {}
    foreach strap $straps {
        lassign $strap net xc ylow
        if {[dict exists $top_bus $net]} {
            set yb [dict get $top_bus $net]
            rect m7 [expr {$xc - 1.0}] [expr {$ylow - 1.0}] [expr {$xc + 1.0}] [expr {$yb + 1.0}]
            via6_at $xc $yb
        } else {
            lappend open $strap
        }
    }
    return [dict create pitch $pitch plate $plate width $width bus_top $bus_top top_bus $top_bus open $open]
}

proc finish {cell} {
    load $cell
    select top cell
    save $cell
    gds write $cell
}

# main_dac
unit_cell cu_main $cu_side
unit_cell cb_main $cb_side

# Unit patterns south to north, "d" for a dummy. The spare places of the MSB group, one of them
# facing b5, hold dummies.
set msb_columns {
    {9 8 9 7 9 8 9 d}
    {8 9 6 5 d 7 9 8}
    {8 9 7 9 d 6 9 8}
    {d 9 8 9 7 9 8 9}
}
set lsb_columns {
    {4 3 4 2 4 3 4 4}
    {3 4 1 0 4 2 4 3}
    {3 4 2 4 t 1 4 3}
    {4 4 3 4 2 4 3 4}
}
set cmp_column {d d d 9 9 9 d d}

proc bottom_nets {tokens side} {
    set nets {}
    foreach token $tokens {
        switch -- $token {
            d { lappend nets vss }
            t { lappend nets term_$side }
            default { lappend nets b$side$token }
        }
    }
    return $nets
}

# Column pairs west to east. P leads in the west half and N in the east half, so that each group
# of four columns of either side is point-symmetric about the array's centre. Every bit of two or
# more units has its centroid there, and the single units and the comparator-side pair sit near it.
set order {lsb msb lsb msb cmp msb lsb msb lsb}
set next [dict create lsb 0 msb 0]
set columns {}
for {set pair 0} {$pair < 9} {incr pair} {
    set kind [lindex $order $pair]
    if {$kind eq "cmp"} {
        set tokens $cmp_column
        set top cmp
    } else {
        set tokens [lindex [set ${kind}_columns] [dict get $next $kind]]
        dict incr next $kind
        set top [expr {$kind eq "lsb" ? "lsb" : "top"}]
    }
    set p [list ${top}_p [bottom_nets $tokens p]]
    set n [list ${top}_n [bottom_nets $tokens n]]
    if {$pair <= 4} { lappend columns $p $n } else { lappend columns $n $p }
}

set south {vss bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 term_p bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 term_n}
set main [draw_array main_dac cu_main $cu_side $columns {top_p top_n vss lsb_p lsb_n vss} $south]

# comparator-side straps run past the buses to their labels at the north edge
set north [expr {[dict get $main bus_top] + 18.0}]
foreach strap [dict get $main open] {
    lassign $strap net xc ylow
    rect m7 [expr {$xc - 1.0}] [expr {$ylow - 1.0}] [expr {$xc + 1.0}] $north
    port_label $net m7 [expr {$xc - 1.0}] [expr {$north - 2.0}] [expr {$xc + 1.0}] $north
}

# Bridges north of the buses, mirrored about the centre line. The top plate drops on a strap to
# its top bus, and the Metal5 bottom plate climbs through TopVia1 to a second strap to its LSB bus.
# Both straps stay inside the gap between two column straps.
set pitch [dict get $main pitch]
set plate [dict get $main plate]
set top_bus [dict get $main top_bus]
set centre [expr {[dict get $main width] / 2.0 - $channel / 2.0}]
set gap_p [expr {5.5 * $pitch + $plate / 2.0 + 0.6}]
# A bridge larger than 6.19 um moves up by its growth, so its lower edge keeps its space to the
# bottom-plate tap below it.
set yt [expr {[dict get $main bus_top] + 11.5}]
set yc [expr {$yt + max(0.0, $cb_side / 2.0 - 3.095)}]
foreach {side xc mirror} [list p $gap_p 1 n [expr {2 * $centre - $gap_p}] -1] {
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell cb_main child 0 0

    set xt [expr {$xc + $mirror * 1.4}]
    via6_at $xt $yc
    set yb [dict get $top_bus top_$side]
    rect m7 [expr {$xt - 1.0}] [expr {$yb - 1.0}] [expr {$xt + 1.0}] [expr {$yc + 1.0}]
    via6_at $xt $yb

    set xb [expr {$xc - $mirror * 2.6}]
    rect m5 [expr {$xb - 1.2}] [expr {$yt - 6.0}] [expr {$xb + 1.2}] [expr {$yt - 3.0}]
    rect via5 [expr {$xb - 0.31}] [expr {$yt - 5.8}] [expr {$xb + 0.31}] [expr {$yt - 5.18}]
    rect m6 [expr {$xb - 1.2}] [expr {$yt - 9.8}] [expr {$xb + 1.2}] [expr {$yt - 4.6}]
    via6_at $xb [expr {$yt - 8.55}]
    set yb [dict get $top_bus lsb_$side]
    rect m7 [expr {$xb - 1.0}] [expr {$yb - 1.0}] [expr {$xb + 1.0}] [expr {$yt - 7.55}]
    via6_at $xb $yb
}
finish main_dac

# cal_dac
unit_cell cu_cal $u_side

# wider line spacing, because the cal bottom plates float when trimmed away
set channel 7.4
set line_pitch 1.0
set bus_line_pitch 2.0

set cal_columns {
    {4 3 4 2 4 3 4 4}
    {3 4 1 0 4 2 4 3}
    {3 4 2 4 d 1 4 3}
    {4 4 3 4 2 4 3 4}
}
set columns {}
for {set pair 0} {$pair < 4} {incr pair} {
    set tokens [lindex $cal_columns $pair]
    foreach side {p n} {
        set nets {}
        foreach token $tokens {
            lappend nets [expr {$token eq "d" ? "vss" : "cal$side$token"}]
        }
        set column($side) [list lsb_$side $nets]
    }
    if {$pair < 2} { lappend columns $column(p) $column(n) } else { lappend columns $column(n) $column(p) }
}
set south {vss calp4 calp3 calp2 calp1 calp0 caln4 caln3 caln2 caln1 caln0}
draw_array cal_dac cu_cal $u_side $columns {lsb_p lsb_n vss} $south
finish cal_dac

quit -noprompt
