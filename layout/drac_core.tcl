# ============================================================================
# drac_core.tcl   Drawn core, switch array and final drivers
# ============================================================================

# ----------------------------------------------------------------------------
# Sources and floorplan constants
# ----------------------------------------------------------------------------

set top_spice   spice/boxtone.spice
set core_spice  spice/drac_core.spice
set array_spice spice/sw_array.spice
set final_spice build/xschem/drv_final.spice
set out_dir     build/layout

# slices along the drain bus, (segment bit) in order
set slice_order {}
foreach bit {0 1 2 3 4} {
    foreach segment {0 1 2 3} {
        lappend slice_order [list $segment $bit]
    }
}

# um
set grid          0.005
set left_margin   2.0
set right_margin  1.2
set hv_lv_gap     2.0
set drain_width   14.0
set vss_width     6.0
set rail_width    3.0
set cap_gap       4.0
set pad_gap       0.6

# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

# Logical lines with continuations joined and comments dropped
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach raw [split [read $handle] "\n"] {
        set raw [string trim $raw]
        if {$raw eq "" || [string index $raw 0] eq "*"} { continue }
        if {[string index $raw 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $raw 1 end]"
        } else {
            lappend lines $raw
        }
    }
    close $handle

    # no blanks inside braced expressions, so each parameter is one word
    set packed {}
    foreach line $lines {
        set out ""
        set depth 0
        foreach char [split $line ""] {
            if {$char eq "\{"} { incr depth }
            if {$char eq "\}"} { incr depth -1 }
            if {$depth > 0 && [string is space $char]} { continue }
            append out $char
        }
        lappend packed $out
    }
    return $packed
}

proc spice_number {mantissa suffix} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set suffix [string tolower $suffix]
    if {$suffix eq ""} { return $mantissa }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# A parameter expression in a scope of already evaluated names
proc spice_eval {text scope} {
    set text [string map {\{ ( \} )} [string tolower $text]]
    regsub -all {(^|[^a-z0-9_.])([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*} $text \
        {\1[spice_number \2 {\3}]} text
    set text [subst -novariables $text]
    regsub -all {(^|[^a-z0-9_.])([a-z_][a-z0-9_]*)(?![a-z0-9_]*\()} $text {\1[dict get $scope \2]} text
    return [expr [subst -nobackslashes $text]]
}

# name=value words into a dict, evaluated in order
proc spice_params {words scope} {
    set found [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> name value]} {
            dict set found [string tolower $name] [spice_eval $value [dict merge $scope $found]]
        }
    }
    return $found
}

# .param cards inside one subcircuit
proc subckt_body {path name} {
    set body {}
    set inside 0
    foreach line [spice_lines $path] {
        set words [regsub -all {\s*=\s*} $line =]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq $name} {
            set inside 1
            set head $words
            continue
        }
        if {$inside && [string match .ends* $first]} { break }
        if {$inside} { lappend body $words }
    }
    return [list $head $body]
}

proc body_scope {body scope} {
    foreach words $body {
        if {[string tolower [lindex $words 0]] eq ".param"} {
            set scope [dict merge $scope [spice_params [lrange $words 1 end] $scope]]
        }
    }
    return $scope
}

# ----------------------------------------------------------------------------
# Sizes from the sources
# ----------------------------------------------------------------------------

# frozen segment scales
lassign [subckt_body $top_spice boxtone] head body
set scales [spice_params [lrange $head 2 end] {}]

# switches: gate net, lv and hv finger width and count
lassign [subckt_body $array_spice sw_array] head body
set array_scope [body_scope $body $scales]
set switches {}
foreach words $body {
    if {![string match x* [string tolower [lindex $words 0]]]} { continue }
    set params [spice_params [lrange $words 6 end] $array_scope]
    set gate [lindex $words 1]
    set nglv [dict get $params nglv]
    set nghv [dict get $params nghv]
    lappend switches [dict create name [lindex $words 0] gate $gate \
        nglv $nglv wlv [expr {[dict get $params wlv] * 1e6 / $nglv}] \
        nghv $nghv whv [expr {[dict get $params whv] * 1e6 / $nghv}]]
}

# final drivers and decoupling of the core
lassign [subckt_body $core_spice drac_core] core_head core_body
set core_scope [body_scope $core_body $scales]
set drivers [dict create]
set decaps {}
set plates {}
foreach words $core_body {
    set first [string tolower [lindex $words 0]]
    if {[string match xd* $first] && [lsearch -exact $words drv_final] > 0} {
        set at [lsearch -exact $words drv_final]
        set nets [lrange $words 1 [expr {$at - 1}]]
        dict set drivers [lindex $nets 2] [dict create nets $nets \
            params [spice_params [lrange $words [expr {$at + 1}] end] $core_scope]]
    } elseif {[string match cpad_* $first]} {
        lappend plates [dict create net [lindex $words 1] c [expr {[spice_eval [lindex $words 3] {}] * 1e15}]]
    } elseif {[lsearch -exact $words cap_cmim] == 3} {
        set params [spice_params [lrange $words 4 end] $core_scope]
        lappend decaps [dict create top [lindex $words 1] bottom [lindex $words 2] \
            w [expr {[dict get $params w] * 1e6}] l [expr {[dict get $params l] * 1e6}] \
            m [expr {[dict exists $params m] ? [dict get $params m] : 1}]]
    }
}

# Wiring pads: cap_cmim with its bottom plate on the net and its top plate
# on vss, or for a pad under the smallest cap_cmim a bare Metal5 plate under
# the vss band. A plate is sized from these fF per um2 and per um of edge.
set plate_area_cap 0.06
set plate_edge_cap 0.08
set pads [dict create]
set tallest_pad 0
foreach decap $decaps {
    if {[dict get $decap top] ne "vss"} { continue }
    dict set pads [dict get $decap bottom] [dict merge $decap {kind cmim}]
    set tallest_pad [expr {max($tallest_pad, [dict get $decap l])}]
}
foreach plate $plates {
    set c [dict get $plate c]
    set w 1.6
    set l [expr {($c - 2 * $plate_edge_cap * $w) / ($plate_area_cap * $w + 2 * $plate_edge_cap)}]
    if {$l > 8.0} {
        set l 8.0
        set w [expr {($c - 2 * $plate_edge_cap * $l) / ($plate_area_cap * $l + 2 * $plate_edge_cap)}]
    }
    set l [expr {max(0.5, $l)}]
    dict set pads [dict get $plate net] [dict create kind plate w [format %.2f $w] l [format %.2f $l]]
    set tallest_pad [expr {max($tallest_pad, $l)}]
}

# drv_final devices, widths still as expressions
lassign [subckt_body $final_spice drv_final] final_head final_body
set final_ports {}
foreach word [lrange $final_head 2 end] {
    if {[string first = $word] < 0} { lappend final_ports $word }
}
set final_defaults [lsearch -all -inline -glob [lrange $final_head 2 end] *=*]
set final_devices {}
foreach words $final_body {
    if {![string match x* [string tolower [lindex $words 0]]]} { continue }
    lassign [lrange $words 1 5] drain gate source bulk model
    set expressions [dict create]
    foreach word [lrange $words 6 end] {
        if {[regexp {^([a-z]+)=(.*)$} [string tolower $word] -> key value]} { dict set expressions $key $value }
    }
    lappend final_devices [dict create name [lindex $words 0] drain $drain gate $gate \
        source $source bulk $bulk model $model expressions $expressions]
}

# one driver's devices with numeric sizes, nets renamed to the core's
proc driver_devices {net} {
    global drivers final_ports final_defaults final_devices
    set driver [dict get $drivers $net]
    set scope [dict merge [spice_params $final_defaults {}] [dict get $driver params]]
    set map [dict create]
    foreach port $final_ports outer [dict get $driver nets] { dict set map $port $outer }
    set found {}
    foreach device $final_devices {
        set expressions [dict merge {ng 1 m 1} [dict get $device expressions]]
        set per_device [expr {round([spice_eval [dict get $expressions ng] $scope])}]
        set copies [expr {round([spice_eval [dict get $expressions m] $scope])}]
        set fingers [expr {$per_device * $copies}]
        set width [expr {[spice_eval [dict get $expressions w] $scope] * 1e6 / $per_device}]
        set length [expr {[spice_eval [dict get $device expressions l] $scope] * 1e6}]
        set entry [dict create model [dict get $device model] nf $fingers w $width l $length]
        foreach key {drain gate source bulk} {
            set inner [dict get $device $key]
            dict set entry $key [expr {[dict exists $map $inner] ? [dict get $map $inner] : "$net.$inner"}]
        }
        lappend found $entry
    }
    return $found
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
        [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

# via stack between two metal levels, with landing pads wider than the cuts
proc stack {x0 y0 x1 y1 from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x0 - 0.1}] [expr {$y0 - 0.1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc mark {net layer x0 y0 x1 y1} {
    box values [on_grid $x0] [on_grid $y0] [on_grid $x1] [on_grid $y1]
    label $net c $layer
}

# One generator cell with its gate centred on cx cy, gates contacted at both ends
set device_count 0
proc generate {model cx cy w l nf} {
    global device_count
    set name [format d%04d [incr device_count]]
    box values 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf $nf \
        topc 1 botc 1 conn_gates 1 viagate 0 guard 0

    # Generated cell names can collide across sizes, and a later device
    # would then redraw an earlier one, so every device gets its own cell.
    cellname rename [instance list celldef $name] ${model}_$name
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set x [on_grid [expr {$cx - ($bx1 - $bx0) / 2.0}]]
    set y [on_grid [expr {$cy - ($by1 - $by0) / 2.0}]]
    move to $x $y
    select clear
    set pitch [expr {$l + 0.38}]
    set cx [expr {$x + ($bx1 - $bx0) / 2.0}]
    set cy [expr {$y + ($by1 - $by0) / 2.0}]
    set half [expr {$nf * $pitch / 2.0}]

    # a single finger's bars and a narrow finger's strips are under the
    # Metal1 minimum area, so both are lengthened up to the Metal1 spacing
    set reach [expr {max($half, 0.3)}]
    foreach y [list [expr {$cy + $w / 2.0 + 0.14}] [expr {$cy - $w / 2.0 - 0.30}]] {
        rect metal1 [expr {$cx - $reach}] $y [expr {$cx + $reach}] [expr {$y + 0.16}]
    }
    if {$w < 1.0} {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$x - 0.16}] [expr {$cy - $w / 2.0 + 0.04}] [expr {$x + 0.16}] [expr {$cy + $w / 2.0 - 0.04}]
        }
    }
    return [list [expr {$cx - $half}] $nf [expr {$y + $by1 - $by0}]]
}

# Device of nf fingers of width w centred on cx cy. The generator draws a
# finger width only on the 10 nm grid, which on a finger under 0.5 um can
# miss by more than the 1 % that LVS allows, so such a device is drawn as two
# cells side by side, one a step narrower than the other, whose fingers add
# up to the width wanted.
proc device {model cx cy w l nf} {
    set pitch [expr {$l + 0.38}]
    set low [expr {floor($w * 100.0 + 1e-6) / 100.0}]
    set high [expr {$low + 0.01}]
    set wide [expr {round($nf * ($w - $low) / 0.01)}]
    set near [expr {round($w * 100.0) / 100.0}]
    if {abs($near - $w) < 0.004 * $w || $wide == 0 || $wide == $nf} {
        set groups [list [list [format %.2f $near] $nf]]
        set width $nf
    } else {
        set groups [list [list [format %.2f $low] [expr {$nf - $wide}]] [list [format %.2f $high] $wide]]
        set width [expr {$nf + 1}]
    }

    # the second cell starts one pitch after the first one's last strip
    set half [expr {$width * $pitch / 2.0}]
    set x [expr {$cx - $half}]
    set parts {}
    set top -1e9
    foreach group $groups {
        lassign $group finger count
        set centre [expr {$x + $count * $pitch / 2.0}]
        lassign [generate $model $centre $cy $finger $l $count] first count by1
        lappend parts [list $first $count]
        set top [expr {max($top, $by1)}]
        set x [expr {$x + ($count + 1) * $pitch}]
    }
    # gate bars are taken at the wider cell's, the nearer ones to the channel
    set w [lindex $groups end 0]
    return [dict create cx $cx cy $cy pitch $pitch nf $nf w $w parts $parts \
        x0 [expr {$cx - $half - 0.15}] x1 [expr {$cx + $half + 0.15}] \
        y0 [expr {$cy - $w / 2.0}] y1 [expr {$cy + $w / 2.0}] by1 $top]
}

# x centres of the source/drain strips of one parity, 0 for the outer ones
proc strips {dev parity} {
    set found {}
    foreach part [dict get $dev parts] {
        lassign $part first count
        for {set i $parity} {$i <= $count} {incr i 2} {
            lappend found [expr {$first + $i * [dict get $dev pitch]}]
        }
    }
    return $found
}

proc strip_vias {dev parity y0 y1} {
    foreach x [strips $dev $parity] {
        rect via2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
    }
}

# Metal2 on short strips up to the minimum area
proc widen_strips {dev parity} {
    if {[dict get $dev w] > 0.9} { return }
    set cy [dict get $dev cy]
    foreach x [strips $dev $parity] {
        rect metal2 [expr {$x - 0.1}] [expr {$cy - 0.4}] [expr {$x + 0.1}] [expr {$cy + 0.4}]
    }
}

# Metal2 out of the strips of one parity past the diffusion end, 1 up or -1 down
proc strip_tails {dev parity side length} {
    set edge [expr {$side > 0 ? [dict get $dev y1] - 0.3 : [dict get $dev y0] + 0.3}]
    set end [expr {$edge + $side * (0.3 + $length)}]
    foreach x [strips $dev $parity] {
        rect metal2 [expr {$x - 0.1}] $edge [expr {$x + 0.1}] $end
    }
}

# gate bar of a generator device, top or bottom, as (y0 y1)
proc bar {dev side} {
    set w2 [expr {[dict get $dev w] / 2.0}]
    set cy [dict get $dev cy]
    if {$side eq "top"} {
        return [list [expr {$cy + $w2 + 0.14}] [expr {$cy + $w2 + 0.30}]]
    }
    return [list [expr {$cy - $w2 - 0.30}] [expr {$cy - $w2 - 0.14}]]
}

# Metal1 from a gate bar out to a side zone, with a via stack to Metal3 there
proc bar_out {dev side x0 x1} {
    lassign [bar $dev $side] y0 y1
    set inner [expr {$x0 < [dict get $dev cx] ? $x1 : $x0}]
    set edge [expr {$x0 < [dict get $dev cx] ? [dict get $dev x0] + 0.15 : [dict get $dev x1] - 0.15}]
    rect metal1 $edge [expr {$y0 - 0.02}] $inner [expr {$y1 + 0.02}]
    rect metal1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    stack [expr {$x0 + 0.1}] [expr {$y0 - 0.05}] [expr {$x1 - 0.1}] [expr {$y1 + 0.05}] 1 3
}

proc ptap_strip {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    if {$x1 - $x0 < $y1 - $y0} {
        rect psc [expr {$x0 + 0.08}] [expr {$y0 + 0.2}] [expr {$x1 - 0.08}] [expr {$y1 - 0.2}]
    } else {
        rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.08}] [expr {$x1 - 0.2}] [expr {$y1 - 0.08}]
    }
}

# A tie strip that runs into the bus tap keeps its contacts out of the bus,
# because Magic cuts each contact tile on its own grid and two grids that
# meet can land closer than Cnt.b allows.
proc tap_column {x0 y0 x1 y1} {
    global tap_y0 tap_y1
    rect psd $x0 $y0 $x1 $y1
    set spans [list [list [expr {$y0 + 0.2}] [expr {min($y1 - 0.2, $tap_y0 - 0.25)}]] \
                    [list [expr {max($y0 + 0.2, $tap_y1 + 0.25)}] [expr {$y1 - 0.2}]]]
    foreach span $spans {
        lassign $span c0 c1
        if {$c1 - $c0 >= 0.4} { rect psc [expr {$x0 + 0.08}] $c0 [expr {$x1 - 0.08}] $c1 }
    }
}

proc ntap_strip {x0 y0 x1 y1} {
    rect nsd $x0 $y0 $x1 $y1
    rect nsc [expr {$x0 + 0.2}] [expr {$y0 + 0.08}] [expr {$x1 - 0.2}] [expr {$y1 - 0.08}]
}

# ----------------------------------------------------------------------------
# Column sizes
# ----------------------------------------------------------------------------

proc diffusion_width {nf l} {
    return [expr {$nf * ($l + 0.38) + 0.3}]
}

proc switch_body {sw} {
    return [expr {max([diffusion_width [dict get $sw nglv] 0.13], [diffusion_width [dict get $sw nghv] 0.45])}]
}

# Driver columns in chain order: {nmos pmos gate out}, either device may be absent
proc driver_columns {devices} {
    set columns {}
    set used {}
    foreach device $devices {
        if {[lsearch -exact $used $device] >= 0} { continue }
        set partner {}
        foreach other $devices {
            if {$other ne $device && [lsearch -exact $used $other] < 0
                && [dict get $other gate] eq [dict get $device gate]
                && [dict get $other drain] eq [dict get $device drain]} {
                set partner $other
            }
        }
        lappend used $device
        if {$partner ne ""} { lappend used $partner }
        set nmos {}
        set pmos {}
        foreach one [list $device $partner] {
            if {$one eq ""} { continue }
            if {[string match *pmos [dict get $one model]]} { set pmos $one } else { set nmos $one }
        }
        set out [dict get $device drain]
        if {$out eq [dict get $device source]} { set out "" }
        lappend columns [dict create nmos $nmos pmos $pmos gate [dict get $device gate] out $out]
    }

    # each stage next to the one that drives it
    set ordered {}
    while {[llength $columns]} {
        set start 0
        foreach column $columns {
            set driven 0
            foreach other $columns {
                if {[dict get $other out] eq [dict get $column gate]} { set driven 1 }
            }
            if {!$driven} { break }
            incr start
        }
        set column [lindex $columns $start]
        set columns [lreplace $columns $start $start]
        lappend ordered $column
        while {1} {
            set found -1
            set index 0
            foreach other $columns {
                if {$found < 0 && [dict get $column out] ne "" && [dict get $other gate] eq [dict get $column out]} {
                    set found $index
                }
                incr index
            }
            if {$found < 0} { break }
            set column [lindex $columns $found]
            set columns [lreplace $columns $found $found]
            lappend ordered $column
        }
    }
    return $ordered
}

proc column_body {column} {
    set width 0
    foreach kind {nmos pmos} {
        set dev [dict get $column $kind]
        if {$dev ne ""} {
            set width [expr {max($width, [diffusion_width [expr {[dict get $dev nf] + 1}] [dict get $dev l]])}]
        }
    }
    return $width
}

# ----------------------------------------------------------------------------
# Cell and slices
# ----------------------------------------------------------------------------

random seed 1
drc off
load drac_core
units microns

set slices {}
foreach entry $slice_order {
    lassign $entry segment bit
    set gate g[expr {$segment * 5 + $bit}]
    set group {}
    foreach sw $switches {
        if {[dict get $sw gate] eq $gate} { lappend group $sw }
    }
    set devices [driver_devices $gate]
    foreach device $devices {
        if {[string match *pmos [dict get $device model]] && [dict get $device bulk] ne [dict get $device source]} {
            error "[dict get $device model] on $gate has its bulk off its source"
        }
    }
    lappend slices [dict create gate $gate switches $group columns [driver_columns $devices]]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set vcas_y0  0.6
set vcas_y1  1.6
set drain_y0 2.4
set drain_y1 [expr {$drain_y0 + $drain_width}]

set lowest 0
foreach slice $slices {
    foreach sw [dict get $slice switches] {
        set depth [expr {[dict get $sw whv] + 0.74 + $hv_lv_gap + [dict get $sw wlv] + 0.74 + 1.2}]
        set lowest [expr {min($lowest, -$depth)}]
    }
}
set vss_y1 [on_grid [expr {$lowest - 1.0}]]
set vss_y0 [on_grid [expr {$vss_y1 - $vss_width}]]
set tap_y0 [expr {$vss_y0 + 2.0}]
set tap_y1 [expr {$vss_y1 - 2.0}]

set tallest 0
foreach slice $slices {
    foreach column [dict get $slice columns] {
        set nmos [dict get $column nmos]
        if {$nmos ne ""} { set tallest [expr {max($tallest, [dict get $nmos w] + 0.74)}] }
    }
}
set join_y [on_grid [expr {$vss_y0 - 1.5 - $tallest - 0.6}]]

# ----------------------------------------------------------------------------
# Switch columns
# ----------------------------------------------------------------------------

proc switch_column {sw x0} {
    global left_margin right_margin hv_lv_gap vcas_y0 vcas_y1 drain_y0 drain_y1 tap_y0 tap_y1 lowest
    set body [switch_body $sw]
    set cx [expr {$x0 + $left_margin + $body / 2.0}]
    set bx0 [expr {$cx - $body / 2.0}]
    set bx1 [expr {$cx + $body / 2.0}]
    set whv [dict get $sw whv]
    set wlv [dict get $sw wlv]

    # Every switch sits on the deepest one's floor, so that the gate run up
    # from the driver row is as short in every segment as in the last. The
    # longer drain bands add about 80 fF to the drain.
    set drop [expr {-$lowest - ($whv + 0.74 + $hv_lv_gap + $wlv + 0.74 + 1.2)}]
    set hv [device sg13_hv_nmos $cx [expr {-($whv / 2.0 + 0.37) - $drop}] $whv 0.45 [dict get $sw nghv]]
    set lv_cy [expr {-($whv + 0.74) - $hv_lv_gap - ($wlv / 2.0 + 0.37) - $drop}]
    set lv [device sg13_lv_nmos $cx $lv_cy $wlv 0.13 [dict get $sw nglv]]
    set hv_cy [dict get $hv cy]
    set lv_cy [dict get $lv cy]

    # drain, mid node and source bands
    strip_vias $hv 0 [expr {$hv_cy + 0.4}] [expr {$hv_cy + $whv / 2.0 - 0.15}]
    rect metal3 $bx0 [expr {$hv_cy + 0.3}] $bx1 [expr {$drain_y1 - 0.5}]
    rect via3 [expr {$bx0 + 0.2}] [expr {$drain_y0 + 0.3}] [expr {$bx1 - 0.2}] [expr {$drain_y1 - 0.8}]

    strip_vias $hv 1 [expr {$hv_cy - $whv / 2.0 + 0.15}] [expr {$hv_cy - 0.4}]
    strip_vias $lv 1 [expr {$lv_cy + 0.4}] [expr {$lv_cy + $wlv / 2.0 - 0.15}]
    rect metal3 $bx0 [expr {$lv_cy + 0.3}] $bx1 [expr {$hv_cy - 0.3}]

    strip_vias $lv 0 [expr {$lv_cy - $wlv / 2.0 + 0.15}] [expr {$lv_cy - 0.4}]
    rect metal3 $bx0 [expr {$tap_y0 + 0.5}] $bx1 [expr {$lv_cy - 0.3}]

    # hv gates strapped at both ends and on both sides
    set gate_y1 [expr {[lindex [bar $lv bottom] 0] - 0.5}]
    set gate_y0 [expr {$gate_y1 - 0.6}]
    foreach {zx0 zx1} [list [expr {$bx0 - 1.1}] [expr {$bx0 - 0.7}] [expr {$bx1 + 0.7}] [expr {$bx1 + 1.1}]] {
        bar_out $hv top $zx0 $zx1
        bar_out $hv bottom $zx0 $zx1
        rect metal3 $zx0 [expr {[lindex [bar $hv bottom] 0] - 0.15}] $zx1 $vcas_y1
        rect via2 [expr {$zx0 + 0.1}] [expr {$vcas_y0 + 0.1}] [expr {$zx1 - 0.1}] [expr {$vcas_y1 - 0.1}]

        # lv gates strapped at both ends on the left side only, because a
        # strap on the right adds the same capacitance to a gate of any width
        if {$zx0 > $bx1} { continue }
        bar_out $lv top $zx0 $zx1
        bar_out $lv bottom $zx0 $zx1
        rect metal3 $zx0 $gate_y0 $zx1 [expr {[lindex [bar $lv top] 1] + 0.15}]
        rect via2 [expr {$zx0 + 0.1}] [expr {$gate_y0 + 0.1}] [expr {$zx1 - 0.1}] [expr {$gate_y1 - 0.1}]
    }

    # substrate ties on the left
    tap_column [expr {$x0 + 0.15}] [expr {$tap_y0 + 0.1}] [expr {$x0 + 0.55}] 0.0
    rect metal1 [expr {$x0 + 0.15}] [expr {$tap_y0 + 0.1}] [expr {$x0 + 0.55}] 0.0

    return [dict create x1 [expr {$bx1 + $right_margin}] gate_y0 $gate_y0 gate_y1 $gate_y1 \
        side0 [expr {$bx0 - 1.1}] side1 [expr {$bx0 - 0.7}] right [expr {$bx1 + 1.1}]]
}

# ----------------------------------------------------------------------------
# Driver columns
# ----------------------------------------------------------------------------

# Returns the column's right edge and the centre of its output band. An
# output that no net in loads names (a dummy's drain) gets no Metal4 pad, so
# a stage run can pass over it.
proc driver_column {column x0 ports loads} {
    global left_margin right_margin join_y tap_y0 vss_y0 rails
    set body [column_body $column]
    set cx [expr {$x0 + $left_margin + $body / 2.0}]
    set nmos [dict get $column nmos]
    set pmos [dict get $column pmos]
    set half 1e9
    set out_y0 $join_y
    set out_y1 $join_y

    if {$nmos ne ""} {
        set w [dict get $nmos w]
        set n [device sg13_lv_nmos $cx [expr {$join_y + 0.6 + $w / 2.0 + 0.37}] $w 0.13 [dict get $nmos nf]]
        set cy [dict get $n cy]
        set reach [expr {max(0.1, $w / 2.0 - 0.25)}]
        set half [expr {min($half, ([dict get $n x1] - [dict get $n x0] - 0.3) / 2.0)}]
        if {[dict get $column out] ne ""} {
            strip_vias $n 1 [expr {$cy - $reach}] [expr {$cy + $reach}]
            widen_strips $n 1
            set out_y1 [expr {$cy + max(0.15, $w / 2.0 - 0.15)}]
            set parities {0}
        } else {
            set parities {0 1}
        }
        set supply_y [expr {$cy + max($w / 2.0 + 0.5, 0.8)}]
        foreach parity $parities {
            strip_tails $n $parity 1 1.3
            strip_vias $n $parity [expr {$supply_y + 0.1}] [expr {[dict get $n y1] + 1.2}]
        }
        rect metal3 [expr {$cx - $body / 2.0}] $supply_y [expr {$cx + $body / 2.0}] [expr {$tap_y0 + 0.5}]
        lassign [bar $n bottom] bar_y0 bar_y1
        rect metal1 [expr {$cx - $half + 0.05}] $join_y [expr {$cx + $half - 0.05}] $bar_y1

        tap_column [expr {$x0 + 0.15}] [expr {$join_y + 0.8}] [expr {$x0 + 0.55}] [expr {$tap_y0 + 0.1}]
        rect metal1 [expr {$x0 + 0.15}] [expr {$join_y + 0.8}] [expr {$x0 + 0.55}] [expr {$tap_y0 + 0.1}]
    }

    set bottom $join_y
    if {$pmos ne ""} {
        set w [dict get $pmos w]
        set p [device sg13_lv_pmos $cx [expr {$join_y - 0.6 - $w / 2.0 - 0.37}] $w 0.13 [dict get $pmos nf]]
        set cy [dict get $p cy]
        set reach [expr {max(0.1, $w / 2.0 - 0.25)}]
        # a pmos wider than its nmos (a dummy's pull-up drawn as two cells)
        # keeps its own width, so the bar joins the gates of both cells
        set half [expr {([dict get $p x1] - [dict get $p x0] - 0.3) / 2.0}]
        strip_vias $p 1 [expr {$cy - $reach}] [expr {$cy + $reach}]
        widen_strips $p 1
        set out_y0 [expr {$cy - max(0.15, $w / 2.0 - 0.15)}]
        set supply_y [expr {$cy - max($w / 2.0 + 0.5, 0.8)}]
        strip_tails $p 0 -1 1.3
        strip_vias $p 0 [expr {[dict get $p y0] - 1.2}] [expr {$supply_y - 0.1}]
        lassign [bar $p top] bar_y0 bar_y1
        rect metal1 [expr {$cx - $half + 0.05}] $bar_y0 [expr {$cx + $half - 0.05}] $join_y

        # well tie under the device, on the source net
        set px0 [dict get $p x0]
        set px1 [dict get $p x1]
        set tie_y1 [expr {[dict get $p y0] - 1.9}]
        set tie_y0 [expr {$tie_y1 - 0.6}]
        ntap_strip [expr {$px0 - 0.1}] $tie_y0 [expr {$px1 + 0.1}] $tie_y1
        stack [expr {$px0 + 0.1}] [expr {$tie_y0 + 0.1}] [expr {$px1 - 0.1}] [expr {$tie_y1 - 0.1}] 1 3
        rect nwell [expr {$px0 - 0.5}] [expr {$tie_y0 - 0.4}] [expr {$px1 + 0.5}] [dict get $p by1]

        set rail [dict get $rails [dict get $pmos source]]
        rect metal3 [expr {$cx - $body / 2.0}] [expr {[lindex $rail 0] + 0.2}] [expr {$cx + $body / 2.0}] $supply_y
        rect via3 [expr {$cx - $body / 2.0 + 0.2}] [expr {[lindex $rail 0] + 0.4}] [expr {$cx + $body / 2.0 - 0.2}] [expr {[lindex $rail 1] - 0.4}]
    }

    # input at the left margin
    rect metal1 [expr {$x0 + 0.3}] [expr {$join_y - 0.2}] $cx [expr {$join_y + 0.2}]
    stack [expr {$x0 + 0.4}] [expr {$join_y - 0.15}] [expr {$x0 + 0.8}] [expr {$join_y + 0.15}] 1 4
    if {[lsearch -exact $ports [dict get $column gate]] >= 0} {
        mark [dict get $column gate] metal2 [expr {$x0 + 0.3}] [expr {$join_y - 0.25}] [expr {$x0 + 0.9}] [expr {$join_y + 0.25}]
    }

    if {[dict get $column out] ne ""} {
        rect metal3 [expr {$cx - $body / 2.0}] $out_y0 [expr {$cx + $body / 2.0}] $out_y1
    }
    if {[lsearch -exact $loads [dict get $column out]] >= 0} {
        rect via3 [expr {$cx - 0.15}] [expr {$join_y - 0.15}] [expr {$cx + 0.15}] [expr {$join_y + 0.15}]
        rect metal4 [expr {$cx - 0.25}] [expr {$join_y - 0.25}] [expr {$cx + 0.25}] [expr {$join_y + 0.25}]
    }
    return [list [expr {$cx + $body / 2.0 + $right_margin}] $cx]
}

# ----------------------------------------------------------------------------
# Supply rails under the drivers
# ----------------------------------------------------------------------------

set deepest 0
foreach slice $slices {
    foreach column [dict get $slice columns] {
        set pmos [dict get $column pmos]
        if {$pmos ne ""} { set deepest [expr {max($deepest, [dict get $pmos w] + 0.74)}] }
    }
}
set pad_top [on_grid [expr {$join_y - 1.8}]]
set rail_top [on_grid [expr {min($join_y - 0.6 - $deepest - 4.0, $pad_top - $tallest_pad + 2.0)}]]
set rails [dict create]
foreach net {vdd vrail} {
    dict set rails $net [list [expr {$rail_top - $rail_width}] $rail_top]
    set rail_top [expr {$rail_top - $rail_width - 1.0}]
}

# ----------------------------------------------------------------------------
# Slices
# ----------------------------------------------------------------------------

set core_ports {}
foreach word [lrange $core_head 2 end] {
    if {[string first = $word] < 0} { lappend core_ports $word }
}

set x 2.0
set pad_sites {}
foreach slice $slices {
    set gate [dict get $slice gate]

    set sx $x
    set placed {}
    set units 0
    foreach sw [dict get $slice switches] {
        set column [switch_column $sw $sx]
        lappend placed $column
        set sx [dict get $column x1]
        set units [expr {$units + [dict get $sw nglv] / 2}]
    }
    set first [lindex $placed 0]
    rect metal2 [dict get $first side0] [dict get $first gate_y0] [dict get [lindex $placed end] right] [dict get $first gate_y1]

    set loads [list $gate]
    foreach column [dict get $slice columns] { lappend loads [dict get $column gate] }

    set dx $x
    set centres {}
    foreach column [dict get $slice columns] {
        lassign [driver_column $column $dx $core_ports $loads] next centre
        lappend centres $centre
        set dx $next
    }

    # stage to stage on Metal4, the last stage up to the gate line on Metal5
    set columns [dict get $slice columns]
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set out [dict get [lindex $columns $i] out]
        set cx [lindex $centres $i]
        if {$out eq $gate} {
            set zx [expr {([dict get $first side0] + [dict get $first side1]) / 2.0}]
            set gy [expr {([dict get $first gate_y0] + [dict get $first gate_y1]) / 2.0}]
            rect via4 [expr {$cx - 0.15}] [expr {$join_y - 0.15}] [expr {$cx + 0.15}] [expr {$join_y + 0.15}]
            # Fringe sets most of the run's capacitance whatever its width,
            # so the run is drawn 0.3 um wide a switch unit, up to 1 um.
            set half [expr {min(0.5, 0.15 * $units)}]
            rect metal5 [expr {$cx - 0.5}] [expr {$join_y - 0.5}] [expr {$cx + 0.5}] [expr {$join_y + 0.5}]
            rect metal5 [expr {$cx - $half}] $join_y [expr {$cx + $half}] [expr {$gy + $half}]
            rect metal5 [expr {min($cx, $zx) - $half}] [expr {$gy - $half}] [expr {max($cx, $zx) + $half}] [expr {$gy + $half}]
            stack [expr {$zx - 0.1}] [expr {$gy - 0.15}] [expr {$zx + 0.1}] [expr {$gy + 0.15}] 3 5
        } elseif {$out ne "" && $i + 1 < [llength $columns] && [dict get [lindex $columns [expr {$i + 1}]] gate] eq $out} {
            # one run over every following stage on the same input
            set last [expr {$i + 1}]
            while {$last + 1 < [llength $columns] && [dict get [lindex $columns [expr {$last + 1}]] gate] eq $out} {
                incr last
            }
            set next_x0 [expr {[lindex $centres $last] - [column_body [lindex $columns $last]] / 2.0 - $left_margin}]
            rect metal4 [expr {$cx - 0.25}] [expr {$join_y - 0.25}] [expr {$next_x0 + 0.9}] [expr {$join_y + 0.25}]
        } elseif {$out ne "" && [lsearch -exact $loads $out] >= 0} {
            error "$gate: stage output $out is not the next stage's input"
        }
    }

    # Each padded net is reached where it already has Metal4 at join_y: the
    # input stack of the first stage it drives, or the output of the stage
    # that drives the switch gate.
    set drops {}
    set seen {}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        set column [lindex $columns $i]
        set column_x0 [expr {[lindex $centres $i] - [column_body $column] / 2.0 - $left_margin}]
        set net [dict get $column gate]
        if {[lsearch -exact $seen $net] < 0} {
            lappend seen $net
            lappend drops [list [expr {$column_x0 + 0.6}] $net]
        }
    }
    foreach column $columns centre $centres {
        set net [dict get $column out]
        if {$net ne "" && [lsearch -exact $seen $net] < 0} {
            lappend seen $net
            lappend drops [list $centre $net]
        }
    }

    # Plates are packed left to right, each under its own strap and clear
    # of its neighbours' straps.
    set padded {}
    foreach entry [lsort -real -index 0 $drops] {
        if {[dict exists $pads [lindex $entry 1]]} { lappend padded $entry }
    }
    set free $x
    for {set i 0} {$i < [llength $padded]} {incr i} {
        lassign [lindex $padded $i] drop net
        set span [dict get $pads $net w]
        if {[dict get $pads $net kind] eq "cmim"} { set span [expr {$span + 1.2}] }
        set left [expr {max($free, $drop + 0.35 - $span)}]
        if {$i > 0} { set left [expr {max($left, [lindex $padded [expr {$i - 1}] 0] + 0.25 + $pad_gap)}] }
        if {$i + 1 < [llength $padded]} {
            set limit [expr {[lindex $padded [expr {$i + 1}] 0] - 0.25 - $pad_gap}]
        } else {
            set limit [expr {max($sx, $dx) - $pad_gap}]
        }
        if {$left > $drop - 0.35 || $left + $span > $limit} {
            error "pad on $net needs [format %.2f $span] um, has [format %.2f [expr {$limit - $left}]] um"
        }
        lappend pad_sites [list $net $drop $left]
        set free [expr {$left + $span + $pad_gap}]
    }

    set x [expr {max($sx, $dx) + 1.0}]
}
set width [expr {$x + 1.0}]

# ----------------------------------------------------------------------------
# Buses
# ----------------------------------------------------------------------------

rect metal2 0 $vcas_y0 $width $vcas_y1
mark vcas metal2 0.2 $vcas_y0 1.2 $vcas_y1

# TopMetal1 carries most of the drain current, and keeps clear of the vcas
# strap at the left edge
rect metal4 0 $drain_y0 $width $drain_y1
rect metal5 0 $drain_y0 $width $drain_y1
rect via4 0.3 [expr {$drain_y0 + 0.3}] [expr {$width - 0.3}] [expr {$drain_y1 - 0.3}]
rect metal6 3.5 $drain_y0 $width $drain_y1
rect via5 4.0 [expr {$drain_y0 + 0.5}] [expr {$width - 0.5}] [expr {$drain_y1 - 0.5}]
mark drain metal5 0.2 $drain_y0 2.0 $drain_y1

ptap_strip 0.5 $tap_y0 [expr {$width - 0.5}] $tap_y1
stack 0.7 [expr {$tap_y0 + 0.2}] [expr {$width - 0.7}] [expr {$tap_y1 - 0.2}] 1 4
rect metal4 0 $vss_y0 $width $vss_y1
mark vss metal4 0.2 $vss_y0 2.0 $vss_y1

foreach net {vdd vrail} {
    lassign [dict get $rails $net] y0 y1
    rect metal4 2.2 $y0 [expr {$width - 2.2}] $y1
    mark $net metal4 2.4 $y0 4.0 $y1
}

# ----------------------------------------------------------------------------
# Decoupling under the rails
# ----------------------------------------------------------------------------

set cap_top [expr {[lindex [dict get $rails vrail] 0] - $cap_gap}]
set longest 0
foreach decap $decaps { set longest [expr {max($longest, [dict get $decap l])}] }
set cap_y0 [expr {$cap_top - $longest - 1.2}]
set cap_bottom [expr {$cap_y0 - 2.3}]
set cx 2.2
set spans [dict create]
foreach net {vcas vrail} {
    foreach decap $decaps {
        if {[dict get $decap top] ne $net} { continue }
        if {[dict get $decap bottom] ne "vss"} { error "decoupling of $net is not to vss" }
        set w [dict get $decap w]
        set l [dict get $decap l]
        set first $cx
        for {set i 0} {$i < [dict get $decap m]} {incr i} {
            box values [on_grid $cx] [on_grid $cap_y0] [on_grid $cx] [on_grid $cap_y0]
            set name [format c%04d [incr device_count]]
            magic::gencell sg13g2::cap_cmim $name w $w l $l wmax $w lmax $l
            cellname rename [instance list celldef $name] cap_cmim_$name

            # bottom plate down to the vss plane
            rect metal5 $cx [expr {$cap_y0 - 2.0}] [expr {$cx + $w + 1.2}] [expr {$cap_y0 + 0.3}]
            rect via4 [expr {$cx + 0.3}] [expr {$cap_y0 - 1.7}] [expr {$cx + $w + 0.9}] [expr {$cap_y0 - 0.3}]
            set cx [expr {$cx + $w + 1.2 + 3.0}]
        }
        dict set spans $net [list $first [expr {$cx - 3.0}] $l]
    }
}
if {$cx > $width} { error "decoupling row is wider than the core" }

rect metal4 0 $cap_bottom $width [expr {$cap_bottom + 2.3}]
foreach x0 [list 0 [expr {$width - 1.6}]] {
    rect metal4 $x0 $cap_bottom [expr {$x0 + 1.6}] $vss_y1
}

# top plates of the vrail bank joined on TopMetal1 and dropped onto the rail
lassign [dict get $spans vrail] x0 x1 l
lassign [dict get $rails vrail] y0 y1
rect metal5 $x0 $y0 $x1 $y1
rect via4 [expr {$x0 + 0.3}] [expr {$y0 + 0.3}] [expr {$x1 - 0.3}] [expr {$y1 - 0.3}]
rect via5 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x1 - 0.5}] [expr {$y1 - 0.5}]
rect metal6 $x0 [expr {$cap_y0 + 1.0}] $x1 $y1

# top plates of the vcas bank up the left edge to the vcas line
lassign [dict get $spans vcas] x0 x1 l
rect metal6 0 [expr {$cap_y0 + 1.0}] $x1 [expr {$cap_y0 + $l + 0.4}]
rect metal6 0 [expr {$cap_y0 + 1.0}] 1.8 1.6
rect metal2 0 -4.0 1.6 $vcas_y1
stack 0.3 -3.7 1.3 1.3 2 5
rect via5 0.4 -3.6 1.2 1.2
rect metal6 0 -4.0 1.8 1.6

# ----------------------------------------------------------------------------
# Wiring pads
# ----------------------------------------------------------------------------

# One row between the drivers and the rails, MIM tops aligned at pad_top.
# The bottom plate hangs from its net on a Metal5 strap, and one TopMetal1
# band over the whole row joins the top plates to vss at the right edge.
set pad_left $width
foreach site $pad_sites {
    lassign $site net drop x0
    set pad [dict get $pads $net]
    set w [dict get $pad w]
    set l [dict get $pad l]
    set pad_left [expr {min($pad_left, $x0)}]
    if {[dict get $pad kind] eq "cmim"} {
        box values [on_grid $x0] [on_grid [expr {$pad_top - $l - 0.6}]] [on_grid $x0] [on_grid [expr {$pad_top - $l - 0.6}]]
        set name [format c%04d [incr device_count]]
        magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.6 lmin 1.6 wmax $w lmax $l
        cellname rename [instance list celldef $name] cap_cmim_$name
    } else {
        rect metal5 $x0 [expr {$pad_top + 0.6 - $l}] [expr {$x0 + $w}] [expr {$pad_top + 0.6}]
    }
    rect metal5 [expr {$drop - 0.25}] [expr {$pad_top + 0.3}] [expr {$drop + 0.25}] [expr {$join_y + 0.25}]
    rect via4 [expr {$drop - 0.15}] [expr {$join_y - 0.15}] [expr {$drop + 0.15}] [expr {$join_y + 0.15}]
}

if {[llength $pad_sites]} {
    set band_y0 [expr {$pad_top - $tallest_pad - 0.3}]
    set band_y1 [expr {$pad_top + 0.3}]
    if {$pad_left < 3.8} { error "pad row reaches the vcas strap" }
    if {$band_y0 < [lindex [dict get $rails vrail] 1] + 1.7} { error "pad row reaches the vrail bank" }
    rect metal6 [expr {$pad_left - 0.3}] $band_y0 $width $band_y1
    rect metal5 [expr {$width - 1.6}] $band_y0 [expr {$width - 0.1}] $band_y1
    rect via5 [expr {$width - 1.2}] [expr {$band_y0 + 0.5}] [expr {$width - 0.45}] [expr {$band_y1 - 0.5}]
    rect via4 [expr {$width - 1.4}] [expr {$band_y0 + 0.3}] [expr {$width - 0.3}] [expr {$band_y1 - 0.3}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

file mkdir $out_dir
select top cell
gds write $out_dir/drac_core.gds
for {set i 1} {$i <= [feedback count]} {incr i} { puts "feedback: [feedback find $i] [box values]" }
puts "drac_core: [format %.1f $width] um wide, [llength $switches] switch devices"
quit -noprompt
