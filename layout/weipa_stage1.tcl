# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/weipa_stage1.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
file mkdir $build
cd $build
snap internal
drc off

set netlists [list \
    $root/build/spice/weipa_sampler.spice $root/build/spice/weipa_ota_a.spice \
    $root/build/spice/weipa_mdac_a.spice $root/build/spice/weipa_cmp_q.spice \
    $root/spice/weipa_stage_a.spice $root/spice/weipa_stage1.spice]
set top weipa_stage1

# grid and rules (um)
set grid 0.005
set track_pitch 0.7
set track_width 0.34
set stub_width 0.2
set jumper_pitch 0.9
set mim_keepout 1.34

proc on_grid {v} { return [format %.3f [expr {round($v / $::grid) * $::grid}]] }

proc draw {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc stop_with {message} {
    puts stderr "weipa_stage1.tcl: $message"
    exit 1
}

# netlist reading
proc read_netlists {files} {
    set cells [dict create]
    foreach file $files {
        if {![file exists $file]} { stop_with "missing netlist $file (run make netlists)" }
        set handle [open $file]
        set text [read $handle]
        close $handle
        set lines {}
        foreach line [split $text \n] {
            if {[string match "+*" $line] && [llength $lines]} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        set cell ""
        foreach line $lines {
            set line [string trim $line]
            if {$line eq "" || [string match "\\**" $line]} continue
            set words [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $words 0]]
            if {$head eq ".subckt"} {
                set cell [lindex $words 1]
                dict set cells $cell ports [lrange $words 2 end]
                dict set cells $cell elements {}
            } elseif {$head eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [string match {[xX]*} $head]} {
                # a bus-expanded instance (XMIP[4], XTFBP[1]N) is read as XMIP4, XTFBP1N: the floorplan names
                # devices that way, and a bracket in a glob pattern is a character class
                regsub {^([^\s\[]*)\[([0-9]+)\]} $line {\1\2} line
                dict with cells $cell { lappend elements $line }
            }
        }
    }
    return $cells
}

proc size_of {line name} {
    if {[regexp -nocase "\\m$name=(\[0-9.eE+-\]+)" $line -> value]} { return [expr {double($value)}] }
    return ""
}

# flatten into devices: {path kind model w l nf nets}; nets by terminal order D G S B, c0 c1, P M B
proc expand_cell {cells cell prefix netmap} {
    set devices {}
    foreach line [dict get $cells $cell elements] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set model ""
        set position 0
        foreach word [lrange $words 1 end] {
            incr position
            if {[string match sky130_fd_pr__* $word] || [dict exists $cells $word]} { set model $word; break }
        }
        if {$model eq ""} { stop_with "no model in: $line" }
        set nets {}
        foreach net [lrange $words 1 [expr {$position - 1}]] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } elseif {$prefix eq ""} {
                lappend nets $net
            } else {
                lappend nets "$prefix/$net"
            }
        }
        set path [expr {$prefix eq "" ? $name : "$prefix/$name"}]
        if {[dict exists $cells $model]} {
            set map [dict create]
            foreach port [dict get $cells $model ports] net $nets { dict set map $port $net }
            set devices [concat $devices [expand_cell $cells $model $path $map]]
            continue
        }
        set base [string range $model 14 end]
        if {[string match *fet* $base]} {
            set kind [expr {[string match pfet* $base] ? "pfet" : "nfet"}]
            set nf [size_of $line nf]
            if {$nf eq ""} { set nf 1 }
            lappend devices [list $path $kind $base [size_of $line W] [size_of $line L] [expr {int($nf)}] $nets]
        } elseif {[string match cap_mim* $base]} {
            lappend devices [list $path cap $base [size_of $line W] [size_of $line L] 1 $nets]
        } elseif {[string match res_* $base]} {
            lappend devices [list $path res $base 0.35 [size_of $line L] 1 $nets]
        } else {
            stop_with "unknown device $model in $path"
        }
    }
    return $devices
}

set cells [read_netlists $netlists]
set ports [dict get $cells $top ports]
set netmap [dict create]
foreach port $ports { dict set netmap $port $port }
set devices [expand_cell $cells $top "" $netmap]
foreach device $devices { dict set device_of [lindex $device 0] $device }
puts "weipa_stage1.tcl: [llength $devices] devices"

# floorplan: rows from the bottom; an entry is a device path (glob), {path units index} for one of a
# device's identical units of nf/units fingers, or {pattern merge} for identical devices drawn as the fingers
# of one device; {at x} goes on at x um from the row's left edge
set o xs/xota
set m xs/xmdac
set quad_top [list [list $o/XM1 2 0] [list $o/XM2 2 0]]
set quad_bottom [list [list $o/XM2 2 1] [list $o/XM1 2 1]]
set array {
    {XCD1 XCD2 XCD3 XCD4 XCD5 XCD6}
    {XCD7 XCFP1 XCAP1 XCFN1 XCBN1 XCD8}
    {XCD9 XCFN2 XCBP1 XCFP2 XCAN1 XCD10}
    {XCD11 XCAN2 XCFP3 XCBP2 XCFN3 XCD12}
    {XCD13 XCBN2 XCFN4 XCAP2 XCFP4 XCD14}
    {XCD15 XCD16 XCD17 XCD18 XCD19 XCD20}
}
set rows {}
foreach side {xchi xclo} {
    lappend rows [list nfet [concat xs/$side/XMT xs/$side/XMIP1 xs/$side/XMIN1 xs/$side/XMIN2 xs/$side/XMIP2 \
        xs/$side/XMIP3 xs/$side/XMIN3 xs/$side/XMIN4 xs/$side/XMIP4 xs/$side/XMRP1 xs/$side/XMRN1 xs/$side/XM*]]
}
lappend rows [list pfet [concat xs/xchi/XM* xs/xclo/XM*]]
# each sampler's break-before-make gate and its OFF logic sit at the right end of the rows, so that the
# decoder's digit and reference wiring keeps its length
set boost_n {XM1 XM4 XM6 XM6G XM3C XM3}
set boost_p {XM2 XM5 XM7 XM8 XM9}
set gate_n {XMTN XMIN XMON1 XMON2}
set gate_p {XMTP XMIP XMOP1 XMOP2}
proc in_sampler {side names} { return [lmap name $names { string cat $side / $name }] }
lappend rows [list nfet [concat xsp/XMSF xsp/XMSA xsp/XMSB [in_sampler xsp $boost_n] xsn/XMSF xsn/XMSA xsn/XMSB \
    [in_sampler xsn $boost_n] $m/XMNC* $m/XNN* $m/XON* [in_sampler xsp $gate_n] [in_sampler xsn $gate_n]]]
lappend rows [list pfet [concat [in_sampler xsp $boost_p] [in_sampler xsn $boost_p] $m/XMPC* $m/XNP* $m/XOP* \
    [in_sampler xsp $gate_p] [in_sampler xsn $gate_p]]]
lappend rows [list cap [list xsp/XCB xsn/XCB]]
foreach line $array {
    set entries {}
    foreach unit $line { lappend entries $m/$unit }
    lappend rows [list cap $entries]
}
# The opamp's rows keep G1P and G1N within four rows, as their wiring costs the most phase margin: the fold
# sources in the row next to the NMOS row, the output NMOS and its drain switch in the NMOS row, the CM sense
# capacitors above it, then the sense resistors (both ends down) and the nulling resistors (G1 end down).
# The quad sits in the middle, each side's fold devices on its own side of it. The output stage follows;
# each side's PMOS gate units are the fingers of one device in one n-well on the output node, as thirteen
# wells of their own put about 40 fF on each output.
lappend rows [list pfet [concat $o/XMPB $o/XMSB {{at 13}} $quad_top $o/XMT $o/XMST]]
lappend rows [list pfet [concat $o/XMUP $o/XMSUP {{at 13}} $quad_bottom $o/XMSUN $o/XMUN]]
lappend rows [list nfet [list $m/XMRP $m/XMRN $o/XMKP $o/XMSKP $o/XMCP $o/XSNP $o/XMNP $o/XMDB $o/XMSBN $o/XMNN \
    $o/XSNN $o/XMCN $o/XMSKN $o/XMKN]]
lappend rows [list cap [list $o/XCKP $o/XCB $o/XCKN]]
lappend rows [list res [list $o/XRCP $o/XRZP $o/XRZN $o/XRCN]]
lappend rows [list cap [list $o/XCCP $o/XCMP $o/XCMN $o/XCCN]]
lappend rows [list nfet [list $o/XT*P?N $o/XSRCN $o/XT*N?N $o/XSRN]]
lappend rows [list pfet [list $o/XMPP $o/XSPP [list $o/XT*P?P merge] $o/XSRP $o/XSRCP $o/XMPN $o/XSPN \
    [list $o/XT*N?P merge]]]

# the transmission-gate NMOS units go without rings of their own, so that each side's row of them stays short;
# their bodies are the substrate, tied by the rings beside them
set unguarded [list $o/XT*N]
proc guarded {path} {
    foreach pattern $::unguarded { if {[string match $pattern $path]} { return 0 } }
    return 1
}

# The summing nodes, the opamp's high-impedance and held nodes, its bias line and its outputs get an empty
# track beside theirs and keep other jumpers 3 um away; the summing nodes' jumpers pass the capacitor array
# on opposite sides. A clock beside VCN or VBP kicks the held bias and moves the output CM at the end of
# the phase by several mV.
set quiet [list XP XN $o/VC $o/G1P $o/G1N $o/CMS $o/VCN VBP $o/OUTP $o/OUTN]
# The summing nodes float while the stage amplifies, so a clock edge beside them is a charge error at the
# output: 6.9 fF from AMPB to XN gave 47 mV of output offset. Their jumpers pass the array on opposite sides
# with each side's plates beside them, mirrored about the array's centre, and the amplification clocks keep
# their jumpers beyond the supplies on the right.
set jumper_start [dict create XP -1.5 XN 55.5 CFP -4.5 CAP -6 CBP -7.5 CFN 58.5 CAN 60 CBN 61.5 \
    AMP 70 AMPB 71.5]
# In a channel the summing nodes lie between VSS shields, on the side away from the row that feeds it, and
# each runs over its own span and the mirror image of the other's about the middle of their jumpers, so that
# both see the same shields and the same crossings. A VSS line beside each jumper, on its outer side, keeps
# the plates' jumpers off it.
set summing [list XP XN]

# Identical devices that share gate, source and bulk become the fingers of one device. Fingers pair about a
# shared drain strip, so a drain net with an odd count of fingers can only be the last one.
proc merge_devices {pattern kind} {
    set groups [dict create]
    set first ""
    foreach device $::devices {
        lassign $device path device_kind model w l nf nets
        if {$device_kind ne $kind || ![string match $pattern $path] || [dict exists $::placed $path]} continue
        lassign $nets drain gate source bulk
        set shape [list $model $w $l $nf $gate $source $bulk]
        if {$first eq ""} { set first $shape } elseif {$shape ne $first} { stop_with "$path differs from the others of $pattern" }
        dict lappend groups $drain $path
        dict set ::placed $path 1
    }
    if {$first eq ""} { stop_with "no device $pattern" }
    lassign $first model w l nf gate source bulk
    set even {}
    set odd {}
    dict for {drain paths} $groups {
        if {[llength $paths] % 2} { lappend odd $drain } else { lappend even $drain }
    }
    if {[llength $odd] > 1} { stop_with "$pattern has more than one drain net of an odd finger count" }
    set strips {}
    set fingers 0
    foreach drain [concat $even $odd] {
        set count [llength [dict get $groups $drain]]
        incr fingers $count
        for {set k 0} {$k < $count} {incr k 2} { lappend strips $drain }
    }
    set device [list $pattern $kind $model [expr {$w * $fingers}] $l [expr {$nf * $fingers}] \
        [list $strips $gate $source $bulk]]
    dict set ::device_of $pattern $device
    return $pattern
}

# assign devices to rows, in row order; what no row names goes to a row of its kind at the top
set placed [dict create]
set layout_rows {}
foreach row $rows {
    lassign $row kind entries
    set members {}
    foreach entry $entries {
        lassign $entry pattern units index
        if {$pattern eq "at"} {
            lappend members [list "" $units 0]
            continue
        }
        if {$units eq "merge"} {
            lappend members [list [merge_devices $pattern $kind] 1 0]
            continue
        }
        if {$units ne ""} {
            if {![dict exists $device_of $pattern]} { stop_with "no device $pattern" }
            lappend members [list $pattern $units $index]
            dict set placed $pattern 1
            continue
        }
        foreach device $devices {
            set path [lindex $device 0]
            if {[dict exists $placed $path] || [lindex $device 1] ne $kind} continue
            if {[string match $pattern $path]} {
                lappend members [list $path 1 0]
                dict set placed $path 1
            }
        }
    }
    lappend layout_rows [list $kind $members]
}
foreach kind {nfet pfet cap res} {
    set members {}
    foreach device $devices {
        set path [lindex $device 0]
        if {![dict exists $placed $path] && [lindex $device 1] eq $kind} {
            lappend members [list $path 1 0]
            dict set placed $path 1
        }
    }
    if {[llength $members]} {
        puts "weipa_stage1.tcl: [llength $members] $kind devices in an extra row"
        lappend layout_rows [list $kind $members]
    }
}

# start from an empty cell: a saved one would come back with its devices
file delete -force $top.mag $top.gds
load $top -silent

# kit devices, sizes from the netlist
# a long resistor snakes in an even count of segments of up to 80 um, so both its ends face the rows below
proc snake_segments {l} {
    set segments [expr {int(ceil($l / 80.0))}]
    return [expr {$segments + $segments % 2}]
}
set count 0
proc make_device {device units} {
    lassign $device path kind model w l nf nets
    set name d[incr ::count]
    # each new device starts at a place of its own: Magic refuses an exact copy on top of another
    box [expr {$::count * 100}]um -2000um [expr {$::count * 100}]um -2000um
    switch $kind {
        nfet - pfet {
            set fingers [expr {$nf / $units}]
            set finger_width [expr {double($w) / $nf}]
            magic::gencell sky130::sky130_fd_pr__$model $name w $finger_width l $l nf $fingers \
                guard [guarded $path] topc 0 botc 1 full_metal 0
        }
        cap { magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l }
        res {
            if {$l > 20} {
                set segments [snake_segments $l]
                magic::gencell sky130::sky130_fd_pr__$model $name l [expr {$l / $segments}] nx $segments snake 1
            } else {
                magic::gencell sky130::sky130_fd_pr__$model $name l $l
            }
        }
    }
    select clear
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list $name [expr {($x2 - $x1) * $::grid / 2}] [expr {($y2 - $y1) * $::grid / 2}]]
}

# Pins in the device's own frame (origin at its centre) are {net x y direction from reach}. Source and drain
# stubs (metal2) rise to a channel of metal3 tracks above the row, gate stubs fall to one below; the via stack
# starts on metal1, a guard ring or resistor end (li), a plate's metal3 or a top plate's metal4.
proc local_pins {device units half_width half_height} {
    lassign $device path kind model w l nf nets
    set pins {}
    set ring [expr {$half_width - 0.265}]
    set bulk_y [expr {$half_height - 0.865}]
    switch $kind {
        nfet - pfet {
            lassign $nets drain gate source bulk
            set fingers [expr {$nf / $units}]
            set finger_width [expr {double($w) / $nf}]
            set pitch [expr {$l + 0.29}]
            set shift [expr {$kind eq "nfet" ? 0.155 : 0.18}]
            set gate_gap [expr {$kind eq "nfet" ? 0.275 : 0.32}]
            set strip_top [expr {$shift + $finger_width / 2}]
            for {set k 0} {$k <= $fingers} {incr k} {
                set x [expr {($k - $fingers / 2.0) * $pitch}]
                set net [expr {$k % 2 ? [lindex $drain [expr {[llength $drain] > 1 ? $k / 2 : 0}]] : $source}]
                lappend pins [list $net $x [expr {$strip_top - 0.16}] up m1]
            }
            set gate_y [expr {$shift - $finger_width / 2 - $gate_gap}]
            for {set k 0} {$k < $fingers} {incr k} {
                set x [expr {($k - ($fingers - 1) / 2.0) * $pitch}]
                lappend pins [list $gate $x $gate_y down gate]
            }
            if {[guarded $path]} { lappend pins [list $bulk [expr {-$ring}] $bulk_y up ring] }
        }
        cap {
            lassign $nets plate bottom
            set plate_y [expr {$l / 2 + $::mim_keepout + 0.3}]
            lappend pins [list $plate [expr {-0.53}] $plate_y up m4 [expr {$l / 2 - 0.3}]]
            lappend pins [list $bottom 0 [expr {-$l / 2 - 0.6}] down m3 [expr {-$l / 2 - 0.1}]]
        }
        res {
            lassign $nets first second bulk
            # a straight resistor comes with metal1 on its ends, a snake with local interconnect only
            if {$l > 20} {
                set segments [snake_segments $l]
                set length [expr {$l / $segments}]
                set x [expr {($segments - 1) / 2.0 * 0.83}]
                lappend pins [list $first [expr {-$x}] [expr {-$length / 2 + 0.3}] down li]
                lappend pins [list $second $x [expr {-$length / 2 + 0.3}] down li]
            } else {
                # a straight resistor is symmetric: the nulling resistors turn their G1 end down
                if {[string match */XRZ? $path]} { lassign [list $second $first] first second }
                lappend pins [list $first 0 [expr {-$l / 2 - 1.78}] down m1]
                lappend pins [list $second 0 [expr {$l / 2 + 1.78}] up m1]
            }
            lappend pins [list $bulk [expr {-$ring}] $bulk_y up ring]
        }
    }
    return $pins
}

# via stacks up to metal2
proc via12 {x y} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via23 {x y} {
    draw metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    draw via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via34 {x y} {
    draw metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    draw metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc pin_stack {pin} {
    lassign $pin net x y direction from reach
    switch $from {
        m1 { via12 $x $y }
        gate {
            draw metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.115}]
            draw metal2 [expr {$x - 0.13}] [expr {$y - 0.175}] [expr {$x + 0.13}] [expr {$y + 0.145}]
            draw via1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.115}]
        }
        ring - li {
            draw mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            draw metal1 [expr {$x - 0.15}] [expr {$y - 0.17}] [expr {$x + 0.15}] [expr {$y + 0.17}]
            via12 $x $y
        }
        m3 {
            draw metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $reach
            via23 $x $y
        }
        m4 {
            draw metal4 [expr {$x - 0.25}] $reach [expr {$x + 0.25}] [expr {$y + 0.2}]
            draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            via34 $x $y
            via23 $x $y
        }
    }
}

# devices of each row side by side; pins relative to the row's bottom edge
set gap_of [dict create nfet 0.2 pfet 1.3 cap 1.6 res 0.6]
set bare_gap 0.34
set rows_placed {}
set width 0
foreach row $layout_rows {
    lassign $row kind members
    set items {}
    set height 0
    foreach member $members {
        lassign $member path units index
        if {$path eq ""} {
            lappend items [list "" $units]
            continue
        }
        lassign [make_device [dict get $device_of $path] $units] name half_width half_height
        lappend items [list $path $units $name $half_width $half_height]
        set height [expr {max($height, 2 * $half_height)}]
    }
    set x 0
    set pins {}
    set lowest 0
    set highest $height
    set blocked {}
    set placed_items {}
    foreach item $items {
        lassign $item path units name half_width half_height
        if {$path eq ""} {
            if {$x > $units} { stop_with "a row runs past x = $units um" }
            set x $units
            continue
        }
        set cx [expr {$x + $half_width}]
        foreach pin [local_pins [dict get $device_of $path] $units $half_width $half_height] {
            lassign $pin net px py direction from reach
            set py [expr {$half_height + $py}]
            if {$reach ne ""} { set reach [expr {$half_height + $reach}] }
            lappend pins [list $net [expr {$cx + $px}] $py $direction $from $reach]
            if {$direction eq "up"} {
                set highest [expr {max($highest, $py + 0.4)}]
            } else {
                set lowest [expr {min($lowest, $py - 0.4)}]
            }
        }
        lappend placed_items [list $name [expr {$cx - $half_width}] $half_height]
        if {$kind eq "cap"} { lappend blocked [list [expr {$x - 0.6}] [expr {$x + 2 * $half_width + 0.6}]] }
        set next [lindex $items [expr {[lsearch -exact $items $item] + 1}] 0]
        set gap [dict get $gap_of $kind]
        if {$next ne "" && ![guarded $path] && ![guarded $next]} { set gap $bare_gap }
        set x [expr {$x + 2 * $half_width + $gap}]
        # PMOS whose wells share a net abut, so their n-wells merge
        if {$kind eq "pfet" && $next ne "" && [lindex [dict get $device_of $path] 6 3] eq [lindex [dict get $device_of $next] 6 3]} {
            set x [expr {$x - [dict get $gap_of $kind]}]
        }
    }
    if {$kind eq "cap"} { set lowest [expr {min($lowest, -$mim_keepout - 0.3)}] }
    set width [expr {max($width, $x)}]
    lappend rows_placed [list $kind $placed_items $pins $lowest $highest $blocked]
}

# channel 2r lies below row r, 2r+1 above it; net spans per channel
set channel_count [expr {2 * [llength $rows_placed]}]
for {set c 0} {$c < $channel_count} {incr c} { set span($c) [dict create] }
set net_channels [dict create]
set net_xs [dict create]
set r 0
foreach row $rows_placed {
    foreach pin [lindex $row 2] {
        lassign $pin net x y direction
        set c [expr {2 * $r + ($direction eq "up")}]
        if {[dict exists $span($c) $net]} {
            lassign [dict get $span($c) $net] x1 x2
            dict set span($c) $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
        } else {
            dict set span($c) $net [list $x $x]
            dict lappend net_channels $net $c
        }
        dict lappend net_xs $net $x
    }
    incr r
}

# one metal4 jumper per net that reaches more than one channel, near the middle of its pins, clear of the
# jumpers that share its channels and of the capacitors of the rows it crosses
set jumpers [dict create]
set taken {}
set shield_lines {}
set order $quiet
foreach net [lsort [dict keys $net_channels]] { if {$net ni $quiet} { lappend order $net } }
foreach net $order {
    if {![dict exists $net_channels $net]} continue
    set list [dict get $net_channels $net]
    if {[llength $list] < 2} continue
    set first [tcl::mathfunc::min {*}$list]
    set last [tcl::mathfunc::max {*}$list]
    set xs [lsort -real [dict get $net_xs $net]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    if {[dict exists $jumper_start $net]} { set middle [dict get $jumper_start $net] }
    set blocked {}
    set r 0
    foreach row $rows_placed {
        if {2 * $r >= $first && 2 * $r + 1 <= $last} { set blocked [concat $blocked [lindex $row 5]] }
        incr r
    }
    set choice ""
    for {set step 0} {$step < 4000 && $choice eq ""} {incr step} {
        set candidate [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.45}]
        if {$candidate < -20} continue
        set clear 1
        foreach used $taken {
            lassign $used ux ufirst ulast unet
            set pitch [expr {($net in $quiet || $unet in $quiet) ? 3.0 : $jumper_pitch}]
            if {abs($ux - $candidate) < $pitch && $ufirst <= $last && $ulast >= $first} { set clear 0; break }
        }
        foreach range $blocked {
            lassign $range bx1 bx2
            if {$candidate > $bx1 && $candidate < $bx2} { set clear 0; break }
        }
        if {$clear} { set choice $candidate }
    }
    if {$choice eq ""} { stop_with "no place for the jumper of $net" }
    dict set jumpers $net [list $choice $first $last]
    lappend taken [list $choice $first $last $net]
    if {$net in $summing} {
        set side [expr {$net eq [lindex $summing 0] ? -1.5 : 1.5}]
        lappend shield_lines [expr {$choice + $side}]
        lappend taken [list [expr {$choice + $side}] $first $last VSS]
    }
    foreach c $list {
        lassign [dict get $span($c) $net] x1 x2
        dict set span($c) $net [list [expr {min($x1, $choice)}] [expr {max($x2, $choice)}]]
    }
}

# A clock track that passes under one summing-node jumper runs on under the other, so that their kicks match.
# In a channel with the summing nodes the clocks take the far side, behind a VSS shield: with the summing
# nodes no longer between them, AMPB ran 1.4 um from the opamp's bias line VBP and coupled 5 fF to it.
set clocks {AMP AMPB RST P1 P1B LAT}
lassign [dict get $jumpers [lindex $summing 0]] left first last
lassign [dict get $jumpers [lindex $summing 1]] right
for {set c $first} {$c <= $last} {incr c} {
    foreach net $clocks {
        if {![dict exists $span($c) $net]} continue
        lassign [dict get $span($c) $net] x1 x2
        set under_left [expr {$x1 < $left && $x2 > $left}]
        set under_right [expr {$x1 < $right && $x2 > $right}]
        if {$under_left && !$under_right} { set x2 [expr {[lindex $shield_lines 1] + 0.6}] }
        if {$under_right && !$under_left} { set x1 [expr {[lindex $shield_lines 0] - 0.6}] }
        dict set span($c) $net [list $x1 $x2]
    }
}

# tracks by the left-edge rule
set mirror [expr {$left + $right}]
set shield_x [lindex [dict get $jumpers VSS] 0]
for {set c 0} {$c < $channel_count} {incr c} {
    set segments {}
    set stack {}
    set clocked {}
    set has_stack 0
    foreach net $summing { if {[dict exists $span($c) $net]} { set has_stack 1 } }
    dict for {net range} $span($c) {
        lassign $range x1 x2
        if {$net in $summing} {
            lappend stack [list $net [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
            continue
        }
        if {$has_stack && $net in $clocks} {
            lappend clocked [list $net [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
            continue
        }
        lappend segments [list $net [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]]
    }
    set track_ends {}
    set track($c) [dict create]
    foreach segment $segments {
        lassign $segment net x1 x2
        if {$net ni $quiet} continue
        dict set track($c) $net [list [llength $track_ends] $x1 $x2]
        lappend track_ends 1e9 1e9
    }
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        if {$net in $quiet} continue
        set chosen -1
        set t 0
        foreach end $track_ends {
            if {$end + 0.4 < $x1} { set chosen $t; break }
            incr t
        }
        if {$chosen < 0} {
            set chosen [llength $track_ends]
            lappend track_ends $x2
        } else {
            lset track_ends $chosen $x2
        }
        dict set track($c) $net [list $chosen $x1 $x2]
    }
    set tracks($c) [llength $track_ends]
    set shields($c) {}
    if {![llength $stack]} continue
    set x1 [tcl::mathfunc::min {*}[lmap segment $stack {lindex $segment 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap segment $stack {lindex $segment 2}]]
    set x1 [expr {min($x1, [lindex $shield_lines 0]) - 0.6}]
    set x1 [expr {min($x1, $shield_x - 0.2)}]
    set x2 [expr {max($x2, [lindex $shield_lines 1]) + 0.6}]
    set x2 [expr {max($x2, $shield_x + 0.2)}]
    set stacked [list [list "" $x1 $x2] {}]
    set own [dict create]
    foreach segment $stack { dict set own [lindex $segment 0] [lrange $segment 1 2] }
    foreach net [lsort $summing] other [lsort -decreasing $summing] {
        set sx1 1e9
        set sx2 -1e9
        if {[dict exists $own $net]} { lassign [dict get $own $net] sx1 sx2 }
        if {[dict exists $own $other]} {
            lassign [dict get $own $other] ox1 ox2
            set sx1 [expr {min($sx1, $mirror - $ox2)}]
            set sx2 [expr {max($sx2, $mirror - $ox1)}]
        }
        lappend stacked [list $net $sx1 $sx2] {} [list "" $x1 $x2] {}
    }
    set stacked [lrange $stacked 0 end-1]
    set outer {}
    if {[llength $clocked]} {
        set cx1 [expr {min([tcl::mathfunc::min {*}[lmap segment $clocked {lindex $segment 1}]], $shield_x - 0.2)}]
        set cx2 [expr {max([tcl::mathfunc::max {*}[lmap segment $clocked {lindex $segment 2}]], $shield_x + 0.2)}]
        set outer [concat [list {} [list "" $cx1 $cx2] {}] $clocked]
    }
    if {$c % 2} {
        set shift [llength $outer]
        set base [expr {$tracks($c) + $shift}]
        set outer [lreverse $outer]
    } else {
        set shift [llength $stacked]
        set base 0
    }
    dict for {net entry} $track($c) { dict set track($c) $net [lreplace $entry 0 0 [expr {[lindex $entry 0] + $shift}]] }
    set t [expr {$c % 2 ? 0 : $tracks($c) + $shift}]
    foreach segment $outer {
        lassign $segment net sx1 sx2
        if {$net ne ""} { dict set track($c) $net [list $t $sx1 $sx2] } elseif {[llength $segment]} { lappend shields($c) [list $t $sx1 $sx2] }
        incr t
    }
    incr tracks($c) [llength $outer]
    set size [llength $stacked]
    set t $base
    foreach segment $stacked {
        if {![llength $segment]} { incr t; continue }
        lassign $segment net sx1 sx2
        if {$net eq ""} { lappend shields($c) [list $t $sx1 $sx2] } else { dict set track($c) $net [list $t $sx1 $sx2] }
        incr t
    }
    incr tracks($c) $size
}

# vertical positions
set y 0
set r 0
foreach row $rows_placed {
    lassign $row kind items pins lowest highest
    set c [expr {2 * $r}]
    set channel_y($c) $y
    set y [expr {$y + 0.8 + max(0, $tracks($c) - 1) * $track_pitch}]
    set row_y($r) [expr {$y - $lowest + 0.2}]
    set y [expr {$row_y($r) + $highest + 0.2}]
    incr c
    set channel_y($c) $y
    set y [expr {$y + 0.8 + max(0, $tracks($c) - 1) * $track_pitch}]
    incr r
}
set height $y
proc track_y {c t} { return [expr {$::channel_y($c) + 0.4 + $t * $::track_pitch}] }

# devices
set r 0
foreach row $rows_placed {
    foreach item [lindex $row 1] {
        lassign $item name x half_height
        select clear
        select cell $name
        move to [on_grid $x]um [on_grid $row_y($r)]um
    }
    incr r
}
select clear

# pins, stubs and tracks
set r 0
foreach row $rows_placed {
    foreach pin [lindex $row 2] {
        lassign $pin net x py direction from reach
        set c [expr {2 * $r + ($direction eq "up")}]
        set pin_y [expr {$row_y($r) + $py}]
        if {$reach ne ""} { set reach [expr {$row_y($r) + $reach}] }
        pin_stack [list $net $x $pin_y $direction $from $reach]
        set ty [track_y $c [lindex [dict get $track($c) $net] 0]]
        draw metal2 [expr {$x - $stub_width / 2}] [expr {min($pin_y, $ty)}] [expr {$x + $stub_width / 2}] [expr {max($pin_y, $ty)}]
        via23 $x $ty
    }
    incr r
}
for {set c 0} {$c < $channel_count} {incr c} {
    dict for {net entry} $track($c) {
        lassign $entry t x1 x2
        set ty [track_y $c $t]
        draw metal3 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
    }
}
for {set c 0} {$c < $channel_count} {incr c} {
    foreach shield $shields($c) {
        lassign $shield t x1 x2
        set ty [track_y $c $t]
        draw metal3 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
        via34 $shield_x $ty
        foreach x $shield_lines { via34 $x $ty }
    }
}
lassign [dict get $jumpers [lindex $summing 0]] x first last
foreach x $shield_lines {
    draw metal4 [expr {$x - 0.2}] [expr {[track_y $first [lindex $shields($first) 0 0]] - 0.2}] \
        [expr {$x + 0.2}] [expr {[track_y $last [lindex $shields($last) end 0]] + 0.2}]
}
dict for {net jumper} $jumpers {
    lassign $jumper x first last
    set y1 [track_y $first [lindex [dict get $track($first) $net] 0]]
    set y2 [track_y $last [lindex [dict get $track($last) $net] 0]]
    draw metal4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    foreach c [dict get $net_channels $net] {
        via34 $x [track_y $c [lindex [dict get $track($c) $net] 0]]
    }
}

# ports, labelled on their first track; a port that no device uses (VBN: the opamp takes its bias from VBP
# alone) gets a piece of metal3 of its own
set spare_y [expr {$height + 1}]
foreach port $ports {
    if {![dict exists $net_channels $port]} {
        box 0um [on_grid $spare_y]um 1.0um [on_grid [expr {$spare_y + 0.34}]]um
        paint metal3
        label $port c metal3
        port make
        set spare_y [expr {$spare_y + 0.8}]
        continue
    }
    set c [lindex [dict get $net_channels $port] 0]
    lassign [dict get $track($c) $port] t x1 x2
    set ty [track_y $c $t]
    box [on_grid $x1]um [on_grid [expr {$ty - 0.17}]]um [on_grid [expr {$x1 + 0.6}]]um [on_grid [expr {$ty + 0.17}]]um
    label $port c metal3
    port make
}

puts "weipa_stage1.tcl: [format %.1f $width] x [format %.1f $height] um, [llength $rows_placed] rows, [dict size $jumpers] jumpers"
select top cell
save $top
gds write $top.gds
quit -noprompt
