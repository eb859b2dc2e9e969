# Floorplan of the preamplifier

namespace eval floorplan {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Spacings in um
    variable spacing 2.0
    variable channel 4.0
    variable ring_width 0.5

    # Lengths of mos_fingers, and those at which a longer device is drawn
    variable l_max 20.0
    variable l_short 10.0
    variable l_check 15.0
    variable finger_min 0.15
    variable finger_max 15.0
    variable l_min 0.13

    # Resistor strips: body length of one strip, and the kit's rules
    variable strip_body 10.0
    variable strip_rules {
        poly_space 0.18
        salblock_to_contact 0.20
        contact 0.16
        poly_over_contact 0.07
        implant_over_poly 0.18
        salblock_over_poly 0.20
    }

    # Capacitor units as cap_array draws them
    variable capacitors {
        CF  {w 5.72 l 5.72 rows 2 columns 2 ring 1}
        CC  {w 5.72 l 5.72 rows 1 columns 1 ring 0}
        CG  {w 22.31 l 22.31 rows 4 columns 4 ring 0}
        CH  {w 33.19 l 20 rows 2 columns 3 ring 0}
        CSU {w 25.77 l 25.77 rows 1 columns 1 ring 0}
    }
    variable integrators {CG CH CSU}

    # Width search and the area row
    variable width_limit 1500
    variable area_row 20000.0

    variable boxes [dict create]
}

# Load the primitives
foreach cell {mos_fingers cap_array ring_substrate route_shielded} {
    source [file join $floorplan::root cells $cell.tcl]
}

# Read a SPICE number with its scale suffix, in base units
proc floorplan::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $lower -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return [expr {double($value)}]
}

# Read the .param lines of a file into a dict of lower-case names
proc floorplan::read_params {path} {
    if {![file readable $path]} {
        error "cannot read the sizes file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set params [dict create]
    foreach line [logical_lines $text] {
        lassign $line number line
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            set params [param_line $params $body "$path line $number"]
        }
    }
    return $params
}

# Add the parameters of one .param line; a value that is not a number is
# kept as it is written, and stops the script only where a device uses it
proc floorplan::param_line {params body where} {
    foreach token [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $body =]] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> name value]} {
            error "$where: cannot read the parameter '$token'"
        }
        if {[catch {number $value} result]} {
            set result [list unreadable $value]
        }
        dict set params [string tolower $name] $result
    }
    return $params
}

# Join continuation lines, and return each line with its line number
proc floorplan::logical_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Value of a size: a number, or a parameter in braces
proc floorplan::size {device key value params} {
    if {[regexp {^\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}$} $value -> name]} {
        set name [string tolower $name]
        if {![dict exists $params $name]} {
            error "$device: the size $name of $key is missing from the sizes"
        }
        set value [dict get $params $name]
        if {[lindex $value 0] eq "unreadable"} {
            error "$device: the size $name of $key is '[lindex $value 1]', not a number"
        }
        return $value
    }
    if {[catch {number $value} result]} {
        error "$device: cannot read $key=$value"
    }
    return $result
}

# Read every kit device of a netlist, whatever its subcircuits: its name,
# model, nodes, sizes in um and the role comment above it
proc floorplan::read_netlist {path params} {
    if {![file readable $path]} {
        error "cannot read the netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [logical_lines $text]

    # Collect the subcircuits' names, so their instances are passed over
    set subcircuits {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} [lindex $line 1] -> name]} {
            lappend subcircuits [string tolower $name]
        }
    }

    # Read the devices
    set terminals {sg13_lv_nmos 4 sg13_lv_pmos 4 rhigh 3 rppd 3 cap_cmim 2}
    set devices {}
    set names {}
    set role ""
    foreach line $lines {
        lassign $line number line
        if {$line eq ""} continue
        if {[string index $line 0] eq "*"} {
            set role [string trim [string range $line 1 end]]
            continue
        }
        if {[string index $line 0] eq "."} {
            if {[regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
                set params [param_line $params $body "$path line $number"]
            }
            continue
        }
        set where "$path line $number"
        if {![string match -nocase x* $line]} {
            error "$where: cannot read the element '[regexp -inline {^\S+} $line]'; every device is an instance X of a kit device"
        }
        set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set instance [lindex $tokens 0]
        set positional {}
        set keyed [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} {
                if {![regexp {^([A-Za-z_]+)=(.+)$} $token -> key value]} {
                    error "$where: $instance: cannot read '$token'"
                }
                dict set keyed [string tolower $key] $value
            } elseif {[dict size $keyed] > 0} {
                error "$where: $instance: a node '$token' after the sizes"
            } else {
                lappend positional $token
            }
        }
        set model [string tolower [lindex $positional end]]
        set nodes [lmap node [lrange $positional 0 end-1] {string tolower $node}]
        if {$model in $subcircuits} continue
        if {![dict exists $terminals $model]} {
            error "$where: $instance: '$model' is neither a kit device of the block nor a subcircuit of the netlist"
        }
        if {[llength $nodes] != [dict get $terminals $model]} {
            error "$where: $instance: $model takes [dict get $terminals $model] nodes, not [llength $nodes]"
        }
        set name [string toupper [string range $instance 1 end]]
        if {$name eq ""} {
            error "$where: an instance without a name"
        }
        if {$name in $names} {
            error "$where: the device $name is named twice"
        }
        lappend names $name
        set keys {w l}
        if {[string match sg13_* $model]} {
            lappend keys ng
        }
        set device [dict create name $name model $model nodes $nodes role $role line $number]
        foreach key $keys {
            if {![dict exists $keyed $key]} {
                error "$where: $instance: no $key="
            }
            set value [size $name $key [dict get $keyed $key] $params]
            if {$key eq "ng"} {
                if {$value != round($value) || $value < 1} {
                    error "$where: $instance: ng must be a whole number of at least 1, not $value"
                }
                set value [expr {int(round($value))}]
            } else {
                if {$value <= 0} {
                    error "$where: $instance: $key must be positive"
                }
                set value [expr {round($value * 1e12) / 1e6}]
            }
            dict set device $key $value
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "$path holds no device"
    }
    return $devices
}

# Capacitor of the units list that a cap_cmim device belongs to: its name,
# or its name with a unit number
proc floorplan::capacitor_of {name} {
    variable capacitors
    set found ""
    foreach key [dict keys $capacitors] {
        if {[regexp "^${key}(_?\[0-9\]+)?\$" $name] && [string length $key] > [string length $found]} {
            set found $key
        }
    }
    if {$found eq ""} {
        error "the capacitor $name has no units in the floorplan's list ([dict keys $capacitors])"
    }
    return $found
}

# Part of each device: the core by name, the servo by its role, else the bias
proc floorplan::part_of {device} {
    set name [dict get $device name]
    if {[regexp {^M[1-7]$} $name]} {
        return core
    }
    if {[dict get $device model] eq "cap_cmim" && [capacitor_of $name] in {CF CC}} {
        return core
    }
    if {[string match -nocase feedback:* [dict get $device role]]} {
        return servo
    }
    return bias
}

# Gather the capacitor devices into their arrays and check them against
# the units list, within 2 % of MIM area
proc floorplan::capacitor_groups {devices} {
    variable capacitors
    set area [dict create]
    set parts [dict create]
    foreach device $devices {
        if {[dict get $device model] ne "cap_cmim"} continue
        set key [capacitor_of [dict get $device name]]
        if {![dict exists $area $key]} {
            dict set area $key 0.0
        }
        dict set area $key [expr {[dict get $area $key] + [dict get $device w] * [dict get $device l]}]
        dict set parts $key [part_of $device]
    }
    set groups {}
    dict for {key units} $capacitors {
        if {![dict exists $area $key]} {
            error "the netlist has no capacitor $key of the units list"
        }
        set drawn [expr {[dict get $units rows] * [dict get $units columns] * [dict get $units w] * [dict get $units l]}]
        set netlist [dict get $area $key]
        if {abs($drawn - $netlist) > 0.02 * $netlist} {
            error [format "the units of %s hold %.1f um2 of MIM, the netlist %.1f um2" $key $drawn $netlist]
        }
        lappend groups [dict create name $key model cap_cmim part [dict get $parts $key] units $units \
            mim $drawn netlist_mim $netlist]
    }
    return $groups
}

# The device with the most fingers, the first of equals
proc floorplan::most_fingers {devices} {
    set best ""
    foreach device $devices {
        if {![dict exists $device ng]} continue
        if {$best eq "" || [dict get $device ng] > [dict get $best ng]} {
            set best $device
        }
    }
    if {$best eq ""} {
        error "no device has fingers"
    }
    return $best
}

# Nets of the VL chain: VL and every node reached from it through a
# resistor's ends
proc floorplan::vl_nets {devices {start vl}} {
    set nets [list $start]
    set grown 1
    while {$grown} {
        set grown 0
        foreach device $devices {
            if {[dict get $device model] ni {rhigh rppd}} continue
            lassign [dict get $device nodes] a b
            if {$a in $nets && $b ni $nets} {
                lappend nets $b
                set grown 1
            } elseif {$b in $nets && $a ni $nets} {
                lappend nets $a
                set grown 1
            }
        }
    }
    if {[llength $nets] < 2} {
        error "no resistor of the VL chain reaches the net $start"
    }
    return $nets
}

# Whether a device has a terminal other than its body on one of the nets
proc floorplan::touches {device nets} {
    set nodes [dict get $device nodes]
    set count [expr {[dict get $device model] in {sg13_lv_nmos sg13_lv_pmos} ? 3 : 2}]
    foreach node [lrange $nodes 0 [expr {$count - 1}]] {
        if {$node in $nets} {
            return 1
        }
    }
    return 0
}

# Finger width in nanometres on the 5 nm grid, and whether it was rounded
proc floorplan::finger_nm {w ng} {
    set exact [expr {$w * 1000.0 / $ng}]
    set nm [expr {int(round($exact / 5.0)) * 5}]
    return [list $nm [expr {abs($nm - $exact) > 0.01}]]
}

# Box of a device of length l from boxes drawn at two other lengths, each
# side taken as a straight line in l
proc floorplan::extrapolate {l box_a l_a box_b l_b} {
    if {$l_a == $l_b} {
        error "extrapolation needs two different lengths, got $l_a twice"
    }
    set box {}
    foreach a $box_a b $box_b {
        set slope [expr {($b - $a) / double($l_b - $l_a)}]
        lappend box [expr {round(($b + ($l - $l_b) * $slope) * 1000.0) / 1000.0}]
    }
    return $box
}

# Width of a mos_fingers cell by its gate pitch: strip, gate, strip for
# every finger and dummy, and the n-well's margin on a pMOS
proc floorplan::pitch_width {type l gates} {
    set strip [expr {$::rows::strip / 1000.0}]
    set well [expr {$type eq "sg13_lv_pmos" ? 0.62 : 0.0}]
    return [expr {$gates * ($strip + $l) + $strip + $well}]
}

# Box of a resistor folded into strips of at most the body length
proc floorplan::strip_block {w l {body ""}} {
    variable strip_rules
    variable strip_body
    if {$body eq ""} {
        set body $strip_body
    }
    if {$w <= 0 || $l <= 0 || $body <= 0} {
        error "a resistor strip needs a positive width, length and body, got $w, $l and $body"
    }
    dict with strip_rules {}
    set strips [expr {int(ceil($l / $body - 1e-9))}]
    set head [expr {$salblock_to_contact + $contact + $poly_over_contact}]
    set side [expr {max($implant_over_poly, $salblock_over_poly)}]
    set width [expr {$strips * $w + ($strips - 1) * $poly_space + 2 * $side}]
    set height [expr {$l / $strips + 2 * $head + 2 * $implant_over_poly}]
    return [dict create strips $strips body [expr {$l / $strips}] \
        w [expr {round($width * 1000.0) / 1000.0}] h [expr {round($height * 1000.0) / 1000.0}]]
}

# Rows of a device folded to fit a width: the fewest rows of equal
# fingers, each row with its own end dummies
proc floorplan::fold {item width} {
    if {[dict get $item w] <= $width + 1e-9} {
        return [list $item]
    }
    if {![dict exists $item ng]} {
        error "[dict get $item name] ([dict get $item w] um) does not fit a width of $width um and cannot be folded"
    }
    set ng [dict get $item ng]
    set pitch [dict get $item pitch]
    set most $ng
    for {set k 2} {$k <= $ng} {incr k} {
        set most [expr {($ng + $k - 1) / $k}]
        if {[dict get $item w] - ($ng - $most) * $pitch <= $width + 1e-9} break
    }
    if {[dict get $item w] - ($ng - $most) * $pitch > $width + 1e-9} {
        error "[dict get $item name] does not fit a width of $width um even with one finger a row"
    }
    set rows {}
    for {set i 0} {$i < $k} {incr i} {
        set n [expr {$ng / $k + ($i < $ng % $k ? 1 : 0)}]
        set row [dict replace $item ng $n w [expr {round(([dict get $item w] - ($ng - $n) * $pitch) * 1000.0) / 1000.0}] \
            row [expr {$i + 1}] rows $k]
        lappend rows $row
    }
    return $rows
}

# Pack boxes into shelves of a width, tallest first, with the spacing
# between boxes and the channel between shelves. Returns each box's
# corner, the height and width used, and the area of the spacing and
# of the channels
proc floorplan::shelves {items width spacing channel} {
    set sorted [lsort -command [list apply {{a b} {
        set by [expr {[dict get $b h] - [dict get $a h]}]
        if {$by != 0} {
            return [expr {$by > 0 ? 1 : -1}]
        }
        return [string compare [dict get $a name]/[dict get $a row] [dict get $b name]/[dict get $b row]]
    }}] [lmap item $items {dict merge {row 0} $item}]]
    set placed {}
    set shelf_y 0.0
    set shelf_h 0.0
    set x 0.0
    set count 0
    set used 0.0
    set gaps 0.0
    set channels 0.0
    set shelf_count 0
    set shelf_gaps 0
    foreach item $sorted {
        set w [dict get $item w]
        set h [dict get $item h]
        if {$w > $width + 1e-9} {
            error "[dict get $item name] ($w um) is wider than the shelf of $width um"
        }
        if {$count > 0 && $x + $spacing + $w > $width + 1e-9} {
            set gaps [expr {$gaps + $shelf_gaps * $spacing * $shelf_h}]
            set shelf_y [expr {$shelf_y + $shelf_h + $channel}]
            set channels [expr {$channels + $channel * $width}]
            set shelf_h 0.0
            set count 0
            set shelf_gaps 0
        }
        if {$count > 0} {
            set x [expr {$x + $spacing}]
            incr shelf_gaps
        } else {
            set x 0.0
            incr shelf_count
        }
        lappend placed [dict merge $item [dict create x $x y $shelf_y]]
        set x [expr {$x + $w}]
        set used [expr {max($used, $x)}]
        set shelf_h [expr {max($shelf_h, $h)}]
        incr count
    }
    set gaps [expr {$gaps + $shelf_gaps * $spacing * $shelf_h}]
    set height [expr {$count > 0 ? $shelf_y + $shelf_h : 0.0}]
    return [dict create placed $placed w $used h $height gaps $gaps channels $channels shelves $shelf_count]
}

# Move placed boxes by an offset and name their region
proc floorplan::shift {placed dx dy region} {
    return [lmap item $placed {
        dict merge $item [dict create x [expr {[dict get $item x] + $dx}] y [expr {[dict get $item y] + $dy}] region $region]
    }]
}

# Place the block at a width: the bias shelves along the south edge, the
# core at the west end with the input's ring at its north edge, the servo
# to the east with its screened shelf on the south side and the
# integrators over its other devices. The ring block is one box; every
# other region holds boxes
proc floorplan::place {regions width} {
    variable spacing
    variable channel
    set ring [dict get $regions ring]
    set core_w [dict get $ring w]
    set servo_w [expr {$width - $core_w - $channel}]
    if {$servo_w <= 0} {
        error "a width of $width um leaves no room east of the core ($core_w um)"
    }

    # Fold and pack each region
    set packs [dict create]
    foreach {region region_w} [list bias $width core $core_w screened $servo_w servo $servo_w over $servo_w] {
        set items {}
        foreach item [dict get $regions $region] {
            lappend items {*}[fold $item $region_w]
        }
        dict set packs $region [shelves $items $region_w $spacing $spacing]
    }

    # Stack the regions
    set bias_h [dict get $packs bias h]
    set y0 [expr {$bias_h > 0 ? $bias_h + $channel : 0.0}]
    set core_shelves [dict get $packs core h]
    set core_h [expr {$core_shelves + ($core_shelves > 0 ? $channel : 0.0) + [dict get $ring h]}]
    set screened_h [dict get $packs screened h]
    set y1 [expr {$y0 + $screened_h + ($screened_h > 0 ? $channel : 0.0)}]
    set under_h [expr {max([dict get $packs servo h], [dict get $packs over h])}]
    set servo_h [expr {$y1 - $y0 + $under_h}]
    set upper_h [expr {max($core_h, $servo_h)}]
    set height [expr {$y0 + $upper_h}]
    set x0 [expr {$core_w + $channel}]

    # Corners of every box
    set boxes {}
    lappend boxes {*}[shift [dict get $packs bias placed] 0 0 bias]
    lappend boxes {*}[shift [dict get $packs core placed] 0 $y0 core]
    lappend boxes [dict merge $ring [dict create x 0.0 y [expr {$height - [dict get $ring h]}] region core]]
    lappend boxes {*}[shift [dict get $packs screened placed] $x0 $y0 servo]
    lappend boxes {*}[shift [dict get $packs servo placed] $x0 $y1 servo]
    set over [shift [dict get $packs over placed] $x0 $y1 over]

    # Spacing within the regions and channels between them
    set gaps 0.0
    dict for {region pack} [dict remove $packs over] {
        set gaps [expr {$gaps + [dict get $pack gaps] + [dict get $pack channels]}]
    }
    set channels [expr {($bias_h > 0 ? $channel * $width : 0.0) + $channel * $upper_h}]
    if {$core_shelves > 0} {
        set channels [expr {$channels + $channel * $core_w}]
    }
    if {$screened_h > 0} {
        set channels [expr {$channels + $channel * $servo_w}]
    }

    # Area hidden under the integrators
    set hidden 0.0
    foreach cap $over {
        foreach box $boxes {
            set hidden [expr {$hidden + [overlap $cap $box]}]
        }
    }
    set footprint 0.0
    foreach box $boxes {
        set footprint [expr {$footprint + [dict get $box w] * [dict get $box h]}]
    }
    set area [expr {$width * $height}]
    set regions_out [dict create \
        bias [list 0.0 0.0 $width $bias_h] \
        core [list 0.0 $y0 $core_w $upper_h] \
        servo [list $x0 $y0 $servo_w $upper_h]]
    return [dict create w $width h $height area $area boxes $boxes over $over regions $regions_out \
        footprint $footprint gaps $gaps channels $channels hidden $hidden \
        unfilled [expr {$area - $footprint - $gaps - $channels}] screened_top $y1]
}

# Area shared by two boxes
proc floorplan::overlap {a b} {
    set w [expr {min([dict get $a x] + [dict get $a w], [dict get $b x] + [dict get $b w]) - max([dict get $a x], [dict get $b x])}]
    set h [expr {min([dict get $a y] + [dict get $a h], [dict get $b y] + [dict get $b h]) - max([dict get $a y], [dict get $b y])}]
    return [expr {$w > 0 && $h > 0 ? $w * $h : 0.0}]
}

# The candidate of least area, the first of equals
proc floorplan::least_area {candidates} {
    set best ""
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate area] < [dict get $best area] - 1e-9} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        error "no width holds the block"
    }
    return $best
}

# Place the block at every whole micrometre of width and keep the least area
proc floorplan::best_place {regions} {
    variable width_limit
    variable channel
    set narrowest [expr {[dict get $regions ring w] + $channel + 1}]
    set candidates {}
    for {set width [expr {int(ceil($narrowest))}]} {$width <= $width_limit} {incr width} {
        if {[catch {place $regions $width} result]} {
            if {[string match "*does not fit*" $result] || [string match "*no room east*" $result]} continue
            error $result
        }
        lappend candidates $result
    }
    return [least_area $candidates]
}

# Read a drawn cell's box, its width and height in um
proc floorplan::cell_box {} {
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {round(($x2 - $x1) * 1000.0) / 1000.0}] [expr {round(($y2 - $y1) * 1000.0) / 1000.0}]]
}

# Draw a mos_fingers cell once and return its box
proc floorplan::draw_mos {type finger l_nm fingers outdir} {
    variable boxes
    set key [list mos $type $finger $l_nm $fingers]
    if {[dict exists $boxes $key]} {
        return [dict get $boxes $key]
    }
    set cell [format %s_w%d_l%d_f%d [expr {$type eq "sg13_lv_nmos" ? "nmos" : "pmos"}] $finger $l_nm $fingers]
    puts "drawing $cell"
    mos_fingers $cell [list type $type w [format %.3f [expr {$finger / 1000.0}]] \
        l [format %.3f [expr {$l_nm / 1000.0}]] fingers $fingers dummies 1 ties 1] $outdir
    set box [cell_box]
    dict set boxes $key $box
    return $box
}

# Footprint of a transistor: drawn where mos_fingers takes its length,
# else extrapolated in l from cells at two lengths
proc floorplan::mos_footprint {device outdir} {
    variable l_max
    variable l_short
    variable l_min
    variable finger_min
    variable finger_max
    set name [dict get $device name]
    set type [dict get $device model]
    set ng [dict get $device ng]
    set l [dict get $device l]
    lassign [finger_nm [dict get $device w] $ng] finger rounded
    if {$finger < round($finger_min * 1000) || $finger > round($finger_max * 1000)} {
        error "$name: a finger of [expr {$finger / 1000.0}] um lies outside the $finger_min to $finger_max um that mos_fingers draws"
    }
    if {$l < $l_min - 1e-9} {
        error "$name: l = $l um is below the $l_min um that mos_fingers draws"
    }
    set l_nm [expr {int(round($l * 200.0)) * 5}]
    set result [dict create finger [expr {$finger / 1000.0}] rounded $rounded ng $ng \
        pitch [expr {$::rows::strip / 1000.0 + $l_nm / 1000.0}]]
    if {$l <= $l_max + 1e-9} {
        lassign [draw_mos $type $finger $l_nm $ng $outdir] w h
        return [dict merge $result [dict create w $w h $h source drawn]]
    }
    set long [expr {int(round($l_max * 1000))}]
    set short [expr {int(round($l_short * 1000))}]
    set box_b [draw_mos $type $finger $long $ng $outdir]
    set box_a [draw_mos $type $finger $short $ng $outdir]
    lassign [extrapolate $l $box_a $l_short $box_b $l_max] w h
    return [dict merge $result [dict create w $w h $h source extrapolated]]
}

# Draw a capacitor's array once and return its box
proc floorplan::draw_capacitor {name units outdir} {
    variable boxes
    set key [list cap $units]
    if {![dict exists $boxes $key]} {
        set cell cap_[string tolower $name]
        puts "drawing $cell"
        cap_array $cell $units $outdir
        dict set boxes $key [cell_box]
    }
    return [dict get $boxes $key]
}

# Check the extrapolation at a length inside the range: the box drawn
# there against the one extrapolated from the two lengths used
proc floorplan::check_extrapolation {shapes outdir} {
    variable l_max
    variable l_short
    variable l_check
    set checks {}
    foreach shape $shapes {
        lassign $shape type finger ng
        set box_a [draw_mos $type $finger [expr {int(round($l_short * 1000))}] $ng $outdir]
        set box_b [draw_mos $type $finger [expr {int(round($l_max * 1000))}] $ng $outdir]
        set drawn [draw_mos $type $finger [expr {int(round($l_check * 1000))}] $ng $outdir]
        set predicted [extrapolate $l_check $box_a $l_short $box_b $l_max]
        set error [expr {max(abs([lindex $drawn 0] - [lindex $predicted 0]), abs([lindex $drawn 1] - [lindex $predicted 1]))}]
        lappend checks [dict create shape $shape drawn $drawn predicted $predicted error $error]
    }
    return $checks
}

# Check every drawn mos_fingers cell's width against its gate pitch
proc floorplan::check_pitch {} {
    variable boxes
    set worst 0.0
    set count 0
    dict for {key box} $boxes {
        if {[lindex $key 0] ne "mos"} continue
        lassign $key - type finger l_nm fingers
        set expected [pitch_width $type [expr {$l_nm / 1000.0}] [expr {$fingers + 2}]]
        set worst [expr {max($worst, abs([lindex $box 0] - $expected))}]
        incr count
    }
    return [list $count $worst]
}

# Footprints of every device, capacitor array and resistor
proc floorplan::footprints {devices outdir} {
    set items {}
    foreach device $devices {
        set model [dict get $device model]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            set item [dict merge $device [mos_footprint $device $outdir]]
            dict set item size_w [dict get $device w]
        } elseif {$model in {rhigh rppd}} {
            set block [strip_block [dict get $device w] [dict get $device l]]
            set item [dict merge $device [dict create w [dict get $block w] h [dict get $block h] \
                strips [dict get $block strips] body [dict get $block body] source rule width [dict get $device w]]]
            dict set item length [dict get $device l]
        } else {
            continue
        }
        dict set item part [part_of $device]
        lappend items $item
    }
    foreach group [capacitor_groups $devices] {
        lassign [draw_capacitor [dict get $group name] [dict get $group units] $outdir] w h
        lappend items [dict merge $group [dict create w $w h $h source drawn]]
    }
    return $items
}

# Draw the input's ring around M1 and Cf, and the wall on its north side,
# as one block
proc floorplan::ring_block {m1 cf outdir} {
    variable spacing
    variable ring_width
    variable boxes
    set inner_w [expr {3 * $spacing + [dict get $m1 w] + [dict get $cf w]}]
    set inner_h [expr {2 * $spacing + max([dict get $m1 h], [dict get $cf h])}]
    set inner_w [expr {ceil($inner_w * 200.0) / 200.0}]
    set inner_h [expr {ceil($inner_h * 200.0) / 200.0}]
    puts "drawing ring_input"
    ring_substrate ring_input [list w [format %.3f $inner_w] h [format %.3f $inner_h] width $ring_width] $outdir
    lassign [cell_box] ring_w ring_h
    puts "drawing wall_input"
    route_shielded wall_input [list metal 3 length [format %.3f $ring_w]] $outdir
    lassign [cell_box] wall_w wall_h
    dict set boxes ring [list $ring_w $ring_h]
    dict set boxes wall [list $wall_w $wall_h]
    return [ring_layout $m1 $cf $ring_w $ring_h $wall_w $wall_h]
}

# The ring block's box and the corners of what it holds, the wall on the
# ring's north edge
proc floorplan::ring_layout {m1 cf ring_w ring_h wall_w wall_h} {
    variable spacing
    variable ring_width
    set inside [expr {$ring_width + $spacing}]
    set parts [list \
        [dict merge $m1 [dict create x $inside y $inside]] \
        [dict merge $cf [dict create x [expr {$inside + [dict get $m1 w] + $spacing}] y $inside]] \
        [dict create name ring x 0.0 y 0.0 w $ring_w h $ring_h] \
        [dict create name wall x 0.0 y $ring_h w $wall_w h $wall_h]]
    return [dict create name ring_block w [expr {max($ring_w, $wall_w)}] h [expr {$ring_h + $wall_h}] \
        parts $parts part core]
}

# Sort the footprints into the placement's regions
proc floorplan::regions {items ring vl_nets} {
    variable integrators
    set regions [dict create ring $ring bias {} core {} screened {} servo {} over {}]
    foreach item $items {
        set name [dict get $item name]
        if {$name in {M1 CF}} continue
        if {$name in $integrators} {
            dict lappend regions over $item
        } elseif {[dict get $item part] eq "core"} {
            dict lappend regions core $item
        } elseif {$name eq "FHC"} {
            dict lappend regions servo $item
        } elseif {[dict get $item part] eq "bias"} {
            dict lappend regions bias $item
        } elseif {[dict exists $item nodes] && [touches $item $vl_nets]} {
            dict lappend regions screened $item
        } else {
            dict lappend regions servo $item
        }
    }
    return $regions
}

# Check that no integrator lies over a device on the VL chain's nets
proc floorplan::check_screen {plan vl_devices} {
    foreach cap [dict get $plan over] {
        foreach box [dict get $plan boxes] {
            if {[dict get $box name] in $vl_devices && [overlap $cap $box] > 0} {
                error "[dict get $cap name] lies over [dict get $box name], a device on the VL chain's nets"
            }
        }
        if {[dict get $cap y] < [dict get $plan screened_top] - 1e-9} {
            error "[dict get $cap name] reaches the channel of the VL and VLF wires"
        }
    }
}

# A list joined with commas and a last "and"
proc floorplan::join_and {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# A difference of two boxes in words
proc floorplan::difference {worst} {
    if {$worst < 0.0005} {
        return "nothing, to the nanometre"
    }
    return [format "at most %.3f um" $worst]
}

# A number with thousands grouped
proc floorplan::grouped {value {digits 0}} {
    set text [format %.${digits}f $value]
    regexp {^(-?)(\d+)(.*)$} $text -> sign whole rest
    while {[regsub {^(\d+)(\d{3})} $whole {\1,\2} whole]} {}
    return $sign$whole$rest
}

# Share of the total in percent
proc floorplan::share {value total} {
    return [format %.1f [expr {100.0 * $value / $total}]]
}

# Area of the boxes placed in each region
proc floorplan::region_areas {plan} {
    set areas [dict create core 0.0 bias 0.0 servo 0.0]
    foreach box [dict get $plan boxes] {
        set region [dict get $box region]
        dict set areas $region [expr {[dict get $areas $region] + [dict get $box w] * [dict get $box h]}]
    }
    return $areas
}

# Placed area and rows of each item by name
proc floorplan::placed_by_name {plan} {
    set placed [dict create]
    foreach box [concat [dict get $plan boxes] [dict get $plan over]] {
        set name [dict get $box name]
        if {![dict exists $placed $name]} {
            dict set placed $name {area 0.0 rows 0}
        }
        dict set placed $name area [expr {[dict get $placed $name area] + [dict get $box w] * [dict get $box h]}]
        dict set placed $name rows [expr {[dict get $placed $name rows] + 1}]
    }
    return $placed
}

# Pixel rectangle of a box given in um
proc floorplan::svg_pixels {view x y w h} {
    dict with view {}
    return [list [expr {$margin + $x * $scale}] [expr {$top + ($plan_h - $y - $h) * $scale}] \
        [expr {$w * $scale}] [expr {$h * $scale}]]
}

# Draw a box into the picture's lines
proc floorplan::svg_rect {lines_name view x y w h fill extra} {
    upvar $lines_name lines
    lassign [svg_pixels $view $x $y $w $h] px py pw ph
    if {![string match *stroke-width* $extra]} {
        append extra { stroke-width="0.5"}
    }
    lappend lines [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s" stroke="black" %s/>} \
        $px $py $pw $ph $fill [string trim $extra]]
}

# Label the middle of a box where the text fits, and say whether it did
proc floorplan::svg_label {lines_name view x y w h text} {
    upvar $lines_name lines
    lassign [svg_pixels $view $x $y $w $h] px py pw ph
    set size [expr {min(12.0, $ph * 0.8, $pw / (0.62 * [string length $text]))}]
    if {$size < 5.0} {
        return 0
    }
    lappend lines [format {<text x="%.2f" y="%.2f" font-size="%.1f" text-anchor="middle" dominant-baseline="central">%s</text>} \
        [expr {$px + $pw / 2}] [expr {$py + $ph / 2}] $size $text]
    return 1
}

# Write the SVG picture of the placement
proc floorplan::write_svg {path plan} {
    set scale [expr {1000.0 / [dict get $plan w]}]
    set margin 30
    set top 60
    set plan_h [dict get $plan h]
    set w [expr {round([dict get $plan w] * $scale) + 2 * $margin}]
    set h [expr {round($plan_h * $scale) + $top + 60}]
    set colours {core #9ecae1 bias #a1d99b servo #fdd0a2 over #bcbddc wall #636363}
    set lines [list "<?xml version=\"1.0\" encoding=\"UTF-8\"?>" \
        "<!-- Generated by blocks/csa/floorplan.tcl; do not edit -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$w\" height=\"$h\" viewBox=\"0 0 $w $h\" font-family=\"sans-serif\">" \
        "<rect x=\"0\" y=\"0\" width=\"$w\" height=\"$h\" fill=\"white\"/>"]

    # Mark the north edge
    set x2 [expr {$margin + round([dict get $plan w] * $scale)}]
    lappend lines "<line x1=\"$margin\" y1=\"[expr {$top - 4}]\" x2=\"$x2\" y2=\"[expr {$top - 4}]\" stroke=\"black\" stroke-width=\"3\"/>"
    lappend lines "<text x=\"$margin\" y=\"[expr {$top - 12}]\" font-size=\"14\">north edge: the digital block lies beyond</text>"

    set view [dict create scale $scale margin $margin top $top plan_h $plan_h]

    # Outline the regions
    foreach region {bias core servo} {
        lassign [dict get $plan regions $region] x y rw rh
        if {$rh > 0} {
            svg_rect lines $view $x $y $rw $rh none {stroke-dasharray="4 3" stroke-width="1"}
        }
    }

    # Draw the boxes, the ring block by its parts
    set by_name [dict create]
    foreach box [dict get $plan boxes] {
        set name [dict get $box name]
        if {$name eq "ring_block"} {
            foreach inner [dict get $box parts] {
                set inner_name [dict get $inner name]
                set x [expr {[dict get $box x] + [dict get $inner x]}]
                set y [expr {[dict get $box y] + [dict get $inner y]}]
                set fill [dict get [dict merge [list $inner_name [dict get $colours core]] {ring none wall #636363}] $inner_name]
                svg_rect lines $view $x $y [dict get $inner w] [dict get $inner h] $fill {}
                if {$inner_name ni {ring wall}} {
                    svg_label lines $view $x $y [dict get $inner w] [dict get $inner h] $inner_name
                }
            }
            continue
        }
        svg_rect lines $view [dict get $box x] [dict get $box y] [dict get $box w] [dict get $box h] \
            [dict get $colours [dict get $box part]] {}
        dict lappend by_name $name $box
    }

    # Label each device in its box, or across its rows
    set unlabelled {}
    dict for {name boxes} $by_name {
        set text [expr {[llength $boxes] > 1 ? "$name, [llength $boxes] rows" : $name}]
        set x1 [tcl::mathfunc::min {*}[lmap b $boxes {dict get $b x}]]
        set y1 [tcl::mathfunc::min {*}[lmap b $boxes {dict get $b y}]]
        set x2 [tcl::mathfunc::max {*}[lmap b $boxes {expr {[dict get $b x] + [dict get $b w]}}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $boxes {expr {[dict get $b y] + [dict get $b h]}}]]
        if {![svg_label lines $view $x1 $y1 [expr {$x2 - $x1}] [expr {$y2 - $y1}] $text]} {
            lappend unlabelled $name
        }
    }

    # Draw the integrators over the servo
    foreach cap [dict get $plan over] {
        svg_rect lines $view [dict get $cap x] [dict get $cap y] [dict get $cap w] [dict get $cap h] \
            [dict get $colours over] {fill-opacity="0.45" stroke-dasharray="6 3" stroke-width="1.5"}
        svg_label lines $view [dict get $cap x] [dict get $cap y] [dict get $cap w] [dict get $cap h] "[dict get $cap name] over"
    }

    # Name the regions
    foreach region {bias core servo} {
        lassign [dict get $plan regions $region] x y rw rh
        if {$rh <= 0} continue
        lassign [svg_pixels $view $x $y $rw $rh] px py
        lappend lines [format {<text x="%.2f" y="%.2f" font-size="13" font-weight="bold" stroke="white" stroke-width="3" paint-order="stroke">%s</text>} \
            [expr {$px + 4}] [expr {$py + 14}] $region]
    }

    # Scale bar of 50 um and the devices too thin to label
    set bar [expr {50.0 * $scale}]
    set y [expr {$h - 36}]
    lappend lines [format {<line x1="%d" y1="%d" x2="%.2f" y2="%d" stroke="black" stroke-width="2"/>} $margin $y [expr {$margin + $bar}] $y]
    lappend lines [format {<text x="%.2f" y="%d" font-size="12">50 um</text>} [expr {$margin + $bar + 6}] [expr {$y + 4}]]
    if {[llength $unlabelled] > 0} {
        lappend lines [format {<text x="%d" y="%d" font-size="12">too thin to label: %s</text>} $margin [expr {$h - 12}] [join $unlabelled {, }]]
    }
    lappend lines "</svg>"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Commit of the checkout, and whether it has changes besides the outputs
proc floorplan::run_name {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain -- . \
        :!blocks/csa/floorplan.md :!blocks/csa/floorplan.svg]
    return [expr {$changes eq "" ? $commit : "$commit with uncommitted changes"}]
}

# Format a box as w x h
proc floorplan::box_text {item} {
    return [format "%.2f x %.2f" [dict get $item w] [dict get $item h]]
}

# Write the report
proc floorplan::write_report {path context} {
    variable spacing
    variable channel
    variable area_row
    variable strip_body
    variable strip_rules
    variable capacitors
    variable l_max
    variable l_short
    variable l_check
    variable ring_width
    dict with context {}
    set total [dict get $plan area]
    set command {magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc blocks/csa/floorplan.tcl}
    set out {}
    lappend out "# Floorplan of the preamplifier" ""
    lappend out "This report and \`floorplan.svg\` are written by \`blocks/csa/floorplan.tcl\`, run as \`$command\` from the repository's root at $run. Do not edit them by hand; run the script again."
    lappend out ""

    # Summary
    set miss [expr {$total > $area_row ? "misses" : "meets"}]
    lappend out [format "The block's bounding box is %.1f um by %.1f um, %s um2, against the specification's stretch row of %s um2 (0.02 mm2), so it %s the row by a factor of %.2f. Every transistor is drawn with \`mos_fingers\`, every capacitor with \`cap_array\` at its units, and the input's ring and wall with \`ring_substrate\` and \`route_shielded\`, and each box is read from the drawn cell. Transistors longer than the %g um that \`mos_fingers\` takes are extrapolated, and the resistor strips are budgeted from the kit's rules, because \`resistor_strip\` is not drawn yet." \
        [dict get $plan w] [dict get $plan h] [grouped $total] [grouped $area_row] $miss [expr {$total / $area_row}] $l_max]
    lappend out "" {![Floorplan](floorplan.svg)} ""

    # Placement
    lappend out "## Placement" ""
    lappend out "The digital block lies beyond the north edge. The core is placed at the west end, with M1 in its n-well and Cf in its dummy ring inside a closed p+ substrate-tap ring of [format %g $ring_width] um (\`ring_substrate\`) at the north edge, and a Metal3 wall drawn by \`route_shielded\` along the ring's north side. The core's other devices are placed south of the ring. The bias legs, the VL and VH filter resistors and FLC lie in shelves along the south edge. The servo lies east of the core. Its devices with a terminal on the VL chain's nets ([join [lmap n $vl_nets {string toupper $n}] {, }]), namely [join_and $screened], lie in a shelf on its south side beside the bias, and the wires of VL and VLF run in the channel south of that shelf. The servo's other devices and FHC lie in shelves north of it, and the integrators CG and CH and the start-up capacitor CSU lie over them, since cap_cmim is drawn between Metal5 and TopMetal1. No integrator lies over FLC, the VL chain, a device on its nets or the channel of its wires, and the script stops if one does."
    lappend out ""
    lappend out [format "Each region is packed in shelves, tallest box first, with %g um between boxes and between shelves, which is above the 1.8 um of NW.b1 between n-wells of different nets. A routing channel of %g um (ten Metal2 tracks at the 0.41 um pitch of Mn.a and Mn.b) lies between the bias and the parts north of it and between the core and the servo. Within a part the wiring runs on Metal3 and Metal4 over the cells, whose own Metal1 and Metal2 carry their buses, gate bars and ties. A device wider than its region is folded into the fewest rows of equal fingers, each row with its own end dummies and tie row, as parallel instances of \`mos_fingers\` would draw it. The block's width is the one of least area among every whole micrometre from the core's width to %d um, here %.0f um." \
        $spacing $channel $floorplan::width_limit [dict get $plan w]]
    lappend out ""

    # Regions
    set areas [region_areas $plan]
    lappend out "| Region | Boxes placed in it (um2) | Region (um2) | Share of the block |" "|---|---|---|---|"
    set between [expr {$channel * [dict get $plan w] + $channel * [lindex [dict get $plan regions core] 3]}]
    foreach region {core bias servo} label {{core, west} {bias, south} {servo, east, with FHC}} {
        lassign [dict get $plan regions $region] x y rw rh
        set area [expr {$rw * $rh}]
        lappend out "| $label | [grouped [dict get $areas $region]] | [grouped $area] | [share $area $total] % |"
    }
    lappend out "| channels between the parts | | [grouped $between] | [share $between $total] % |"
    lappend out "| block | [grouped [dict get $plan footprint]] | [grouped $total] | 100 % |"
    lappend out ""
    lappend out [format "FHC belongs to the bias part and is placed in the servo's region, under the integrators. Of the block's area, the boxes take %s um2 (%s %%), the spacing between boxes and shelves %s um2 (%s %%), the routing channels between the parts and south of the core's ring and of the servo's shelves %s um2 (%s %%), and the unfilled rest of the regions, at the ends and tops of shelves and in the core between its shelves and its ring, %s um2 (%s %%). The integrators and CSU, %s um2 of arrays, lie over %s um2 of device boxes and add nothing to the bounding box." \
        [grouped [dict get $plan footprint]] [share [dict get $plan footprint] $total] \
        [grouped [dict get $plan gaps]] [share [dict get $plan gaps] $total] \
        [grouped [dict get $plan channels]] [share [dict get $plan channels] $total] \
        [grouped [dict get $plan unfilled]] [share [dict get $plan unfilled] $total] \
        [grouped $over_area] [grouped [dict get $plan hidden]]]
    lappend out ""

    # Devices
    lappend out "## Devices" ""
    lappend out "Each transistor is drawn with one dummy at each end and its tie row (\`dummies 1 ties 1\`), at its finger width w/ng. The box is that of one row of all its fingers, and the placed area is that of its rows after folding."
    lappend out ""
    lappend out "| Device | Part | Model | Size | Box w x h (um) | Area (um2) | Source | Rows | Placed (um2) |" "|---|---|---|---|---|---|---|---|---|"
    set placed [placed_by_name $plan]
    foreach item $items {
        set name [dict get $item name]
        set model [dict get $item model]
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            set size [format "%d x %g / %g" [dict get $item ng] [dict get $item finger] [dict get $item l]]
            if {[dict get $item rounded]} {
                append size " (finger rounded to the grid)"
            }
            set source [dict get $item source]
        } elseif {$model in {rhigh rppd}} {
            set size [format "%g / %g, %d strips of %g" [dict get $item width] [dict get $item length] [dict get $item strips] [dict get $item body]]
            set source "kit's rules"
        } else {
            set units [dict get $item units]
            set size [format "%d x %d units of %g x %g, ring %d" [dict get $units rows] [dict get $units columns] \
                [dict get $units w] [dict get $units l] [dict get $units ring]]
            set source drawn
        }
        set area [expr {[dict get $item w] * [dict get $item h]}]
        if {$name in {M1 CF}} {
            set rows 1
            set placed_area [grouped $area]
        } elseif {[dict exists $placed $name]} {
            set rows [dict get $placed $name rows]
            set placed_area [grouped [dict get $placed $name area]]
        } else {
            error "$name is not placed"
        }
        if {$name in $floorplan::integrators} {
            append placed_area " (over the servo)"
        }
        lappend out "| $name | [dict get $item part] | $model | $size | [box_text $item] | [grouped $area] | $source | $rows | $placed_area |"
    }
    lassign [dict get $context ring_box] ring_w ring_h
    lassign [dict get $context wall_box] wall_w wall_h
    lappend out [format "| ring and wall | core | ring_substrate, route_shielded | ring %g um wide around M1 and Cf, Metal3 wall | %.2f x %.2f | %s | drawn | 1 | %s |" \
        $ring_width [dict get $ring w] [dict get $ring h] [grouped [expr {[dict get $ring w] * [dict get $ring h]}]] \
        [grouped [expr {[dict get $ring w] * [dict get $ring h]}]]]
    lappend out ""
    lappend out "The size of a transistor is fingers x finger width / length in um, that of a resistor width / length in um. CG and CH leave out their dummy ring (\`ring 0\`): their units' matching sets no figure of the servo, whose integrators set only the slow loop's time constants, and without the ring they stay inside the servo's region as the servo shrinks (CG's array drawn with the ring is [box_text [dict create w [lindex $cg_ring 0] h [lindex $cg_ring 1]]] um, [grouped [expr {[lindex $cg_ring 0] * [lindex $cg_ring 1]}]] um2 alone). CC and CSU are single units without a ring for the same reason. Cf keeps its ring, because it sets the gain."
    lappend out ""

    # Extrapolation
    lappend out "## Extrapolated devices" ""
    lappend out [format "\`mos_fingers\` takes l up to %g um. A longer device is drawn at its own fingers and finger width at %g um and at %g um, and each side of its box is extrapolated as a straight line in l, since a cell's width grows by one gate pitch for each of its gates and its height does not depend on l. The extrapolated devices are %s." \
        $l_max $l_short $l_max [join $extrapolated {, }]]
    lappend out ""
    set worst 0.0
    foreach check $checks {
        set worst [expr {max($worst, [dict get $check error])}]
    }
    lappend out [format "The rule was checked for each of the %d distinct shapes among them: the box drawn at %g um and the one extrapolated to %g um from %g um and %g um differ by %s. The width of every one of the %d drawn transistor cells matches its gate count times the gate pitch (the %g um strip and the gate) plus one strip, and the n-well's 0.62 um on a pMOS, %s, and the folding of a device into rows uses that pitch." \
        [llength $checks] $l_check $l_check $l_short $l_max [difference $worst] [lindex $pitch 0] [expr {$::rows::strip / 1000.0}] \
        [expr {[lindex $pitch 1] < 0.0005 ? "to the nanometre" : [format "within %.3f um" [lindex $pitch 1]]}]]
    lappend out ""

    # Resistors
    dict with strip_rules {}
    lappend out "## Resistor strips" ""
    lappend out [format "The rhigh and rppd resistors are budgeted as strips of %g um of body at most, side by side and joined in series by Metal1 at their heads. The numbers are the kit's rules in \"SG13G2 Layout Rules\", sections 5.8, 5.13, 5.14, 6.3 and 6.4:" $strip_body]
    lappend out ""
    lappend out "| Dimension | Rule | um |" "|---|---|---|"
    lappend out "| strip width | the netlist's w (Rhi.a, Rppd.a at least 0.5) | 0.5 |"
    lappend out "| space between strips | Gat.b, the kit's default poly space of rhigh | $poly_space |"
    lappend out "| body end to contact | Rhi.d, Rppd.c (SalBlock space to Cont) | $salblock_to_contact |"
    lappend out "| contact | Cnt.a | $contact |"
    lappend out "| poly past the contact | Cnt.d | $poly_over_contact |"
    lappend out "| implant and EXTBlock past the poly at the heads | Rhi.c, Rhi.e, Rppd.b, Rppd.d | $implant_over_poly |"
    lappend out "| SalBlock past the poly at the sides | Sal.c | $salblock_over_poly |"
    lappend out ""
    lappend out [format "A strip's head is %g um long past its body, so a block of n strips of body b is n w + (n - 1) %g + 2 x %g um wide and b + 2 x %g + 2 x %g um high. Each head adds the kit's end resistance of rhigh and rppd, which the resistor strip must take back from the body's length." \
        [expr {$salblock_to_contact + $contact + $poly_over_contact}] $poly_space [expr {max($implant_over_poly, $salblock_over_poly)}] \
        [expr {$salblock_to_contact + $contact + $poly_over_contact}] $implant_over_poly]
    lappend out ""

    # What sets the area
    lappend out "## What sets the area" ""
    set ranked [lsort -real -decreasing -index 1 [lmap item $items {
        set name [dict get $item name]
        if {$name in $floorplan::integrators || $name in {M1 CF}} continue
        list $name [dict get $placed $name area]
    }]]
    set top {}
    foreach pair [lrange $ranked 0 5] {
        lappend top "[lindex $pair 0] ([grouped [lindex $pair 1]] um2)"
    }
    foreach item $items {
        if {[dict get $item name] eq [lindex $leaders 0]} {
            set leader $item
        }
    }
    set leader_area 0.0
    foreach name $leaders {
        set leader_area [expr {$leader_area + [dict get $placed $name area]}]
    }
    set long {}
    foreach item $items {
        if {[dict exists $item ng] && [dict get $item ng] > 1 && [dict get $item l] > 2 * $l_max} {
            lappend long [dict get $item name]
        }
    }
    lappend out [format "The block's %d transistors have %d fingers, and %s hold %d of them. The largest placed footprints are %s. A row of %g um fingers is %.2f um high with its two Metal2 buses and its tie row, and each of its gates takes %.2f um of pitch at %g um of length, so %s take %s um2 of placed rows (%s %% of the block), where the Design review's DR34 counted about 8,400 um2 at the kit's pitch without ties. Each of %s also carries two dummies %g um long. The thin rows make the spacing between shelves a large share of the block. The servo's region is far larger than the integrators over it, so the integrators add no area and the servo's devices set the block's size. Fewer, wider fingers keep each device's W/L and drop a strip and a gate for every finger that goes, while the row grows only by the added finger width." \
        $transistors $fingers [join $leaders { and }] $leader_fingers [join $top {, }] \
        [dict get $leader finger] [dict get $leader h] [dict get $leader pitch] [dict get $leader l] \
        [join $leaders { and }] [grouped $leader_area] [share $leader_area $total] \
        [join $long {, }] [expr {[lindex [lsort -real [lmap item $items {expr {[dict get $item name] in $long ? [dict get $item l] : [continue]}}]] end]}]]
    lappend out ""
    lappend out [format "What-if, not a design change: with XF and XF2 each at 20 fingers of 1.5 um and 30 um long (W/L kept), drawn at %g um and %g um and extrapolated as above, the same placement gives %.1f um by %.1f um, %s um2, %s um2 (%s %%) less than now and %s the stretch row by a factor of %.2f." \
        $l_short $l_max [dict get $whatif w] [dict get $whatif h] [grouped [dict get $whatif area]] \
        [grouped [expr {$total - [dict get $whatif area]}]] [share [expr {$total - [dict get $whatif area]}] $total] \
        [expr {[dict get $whatif area] > $area_row ? "still over" : "within"}] [expr {[dict get $whatif area] / $area_row}]]
    lappend out ""
    lappend out "Routing is budgeted only as the spacing and channels above; the figure is not measured on a drawn cell."

    set handle [open $path w]
    puts $handle [join $out \n]
    close $handle
}

# Read, draw, place and report
proc floorplan::main {{netlist ""} {sizes ""}} {
    variable root
    variable boxes

    # Read the netlist and sizes before anything is written
    if {$netlist eq ""} {
        set netlist [file join $root blocks csa csa.spice]
    }
    if {$sizes eq ""} {
        set sizes [file join $root blocks csa sizes.spice]
    }
    puts "reading $netlist and $sizes"
    set devices [read_netlist $netlist [read_params $sizes]]
    set vl_nets [vl_nets $devices]
    capacitor_groups $devices
    set outdir [file join $root build floorplan cells]
    file delete -force [file join $root build floorplan]
    file mkdir $outdir

    # Draw every distinct device once
    set items [footprints $devices $outdir]
    set transistors 0
    set fingers 0
    set extrapolated {}
    set shapes {}
    foreach item $items {
        if {![dict exists $item ng]} continue
        incr transistors
        incr fingers [dict get $item ng]
        if {[dict get $item source] eq "extrapolated"} {
            lappend extrapolated [dict get $item name]
            set shape [list [dict get $item model] [expr {int(round([dict get $item finger] * 1000))}] [dict get $item ng]]
            if {$shape ni $shapes} {
                lappend shapes $shape
            }
        }
    }

    # Check the extrapolation and the gate pitch on drawn cells
    set checks [check_extrapolation $shapes $outdir]
    foreach check $checks {
        if {[dict get $check error] > 0.005} {
            error "the extrapolation misses the cell drawn at $floorplan::l_check um by [dict get $check error] um ([dict get $check shape])"
        }
    }
    set pitch [check_pitch]
    if {[lindex $pitch 1] > 0.005} {
        error "a drawn cell's width is off its gate pitch by [lindex $pitch 1] um"
    }

    # Draw CG with its dummy ring for comparison
    set cg_ring [draw_capacitor CG_ring [dict replace [dict get $floorplan::capacitors CG] ring 1] $outdir]

    # Build the ring block and the regions
    set by_name [dict create]
    foreach item $items {
        dict set by_name [dict get $item name] $item
    }
    set ring [ring_block [dict get $by_name M1] [dict get $by_name CF] $outdir]
    set vl_devices {}
    foreach item $items {
        if {[dict exists $item nodes] && [touches $item $vl_nets]} {
            lappend vl_devices [dict get $item name]
        }
    }
    set regions [regions $items $ring $vl_nets]
    set screened [lmap item [dict get $regions screened] {dict get $item name}]

    # Place at the best width and check the screen
    puts "placing"
    set plan [best_place $regions]
    check_screen $plan $vl_devices
    set over_area 0.0
    foreach cap [dict get $plan over] {
        set over_area [expr {$over_area + [dict get $cap w] * [dict get $cap h]}]
    }

    # What-if: XF and XF2 at 20 fingers of ten times the width
    set changed $regions
    foreach region {screened servo} {
        dict set changed $region [lmap item [dict get $regions $region] {
            if {[dict get $item name] in {XF XF2}} {
                set device [dict create name [dict get $item name] model [dict get $item model] \
                    w [dict get $item size_w] l [dict get $item l] ng 20]
                set item [dict merge $item [mos_footprint $device $outdir]]
            }
            set item
        }]
    }
    set whatif [best_place $changed]

    # Leaders by fingers
    set rest [lmap item $items {expr {[dict exists $item ng] ? $item : [continue]}}]
    set leaders {}
    set leader_fingers 0
    foreach i {1 2} {
        set best [most_fingers $rest]
        lappend leaders [dict get $best name]
        incr leader_fingers [dict get $best ng]
        set rest [lmap item $rest {expr {[dict get $item name] eq [dict get $best name] ? [continue] : $item}}]
    }

    # Write the report and the picture
    set run [run_name]
    set context [dict create plan $plan items $items run $run vl_nets $vl_nets screened $screened \
        extrapolated $extrapolated checks $checks pitch $pitch over_area $over_area whatif $whatif \
        transistors $transistors fingers $fingers leaders $leaders leader_fingers $leader_fingers \
        ring $ring ring_box [dict get $boxes ring] wall_box [dict get $boxes wall] cg_ring $cg_ring]
    write_report [file join $root blocks csa floorplan.md] $context
    write_svg [file join $root blocks csa floorplan.svg] $plan
    puts [format "floorplan: %.1f um x %.1f um = %s um2 against %s um2; what-if %s um2" \
        [dict get $plan w] [dict get $plan h] [grouped [dict get $plan area]] [grouped $floorplan::area_row] \
        [grouped [dict get $whatif area]]]
    puts "pending row: stretch:area               floorplan estimate [grouped [dict get $plan area]] um2 against [grouped $floorplan::area_row] um2 (blocks/csa/floorplan.md at $run)"
    return $plan
}

if {![info exists ::floorplan::library]} {
    if {[catch {floorplan::main} message]} {
        puts stderr "floorplan: $message"
        exit 1
    }
    quit -noprompt
}
