set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root template template.tcl]

# VIA1 RULES (um)
set via_width 0.19       ;# V1.a
set enclosure 0.01       ;# V1.c
set endcap 0.05          ;# V1.c1
set metal2_width 0.20    ;# M2.a
set metal2_space 0.21    ;# M2.b

proc fail {message} {
    puts stderr "pin_landing: $message"
    exit 1
}

# Coordinates are held in tenths of a nanometre, so comparisons are exact.
proc units {value} {
    expr {round($value * 10000)}
}

proc microns {value} {
    format %.3f [expr {$value / 10000.0}]
}

proc number {text} {
    regexp {^-?(\d+\.?\d*|\.\d+)$} $text
}

# GEOMETRY
proc subtract {piece cut} {
    lassign $piece left bottom right top
    lassign $cut cut_left cut_bottom cut_right cut_top
    if {$cut_left >= $right || $cut_right <= $left || $cut_bottom >= $top || $cut_top <= $bottom} {
        return [list $piece]
    }
    set pieces {}
    if {$cut_bottom > $bottom} {
        lappend pieces [list $left $bottom $right $cut_bottom]
    }
    if {$cut_top < $top} {
        lappend pieces [list $left $cut_top $right $top]
    }
    set low [expr {max($bottom, $cut_bottom)}]
    set high [expr {min($top, $cut_top)}]
    if {$cut_left > $left} {
        lappend pieces [list $left $low $cut_left $high]
    }
    if {$cut_right < $right} {
        lappend pieces [list $cut_right $low $right $high]
    }
    return $pieces
}

proc covered {area rectangles} {
    set pieces [list $area]
    foreach rectangle $rectangles {
        set remaining {}
        foreach piece $pieces {
            lappend remaining {*}[subtract $piece $rectangle]
        }
        set pieces $remaining
        if {[llength $pieces] == 0} {
            return 1
        }
    }
    return 0
}

proc box {x y dx dy} {
    list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# The Metal1 pad takes the endcap on either pair of opposite sides.
proc lands {x y rectangles} {
    global via_width enclosure endcap
    set half [units [expr {$via_width / 2.0}]]
    set narrow [expr {$half + [units $enclosure]}]
    set wide [expr {$half + [units $endcap]}]
    foreach {dx dy} [list $wide $narrow $narrow $wide] {
        if {[covered [box $x $y $dx $dy] $rectangles]} {
            return 1
        }
    }
    return 0
}

# METAL2 CLEARANCE
# In the routed mfab_reg OpenROAD lands on a pin with Via1_YY or Via1_XY,
# whose Metal2 is 0.20 um wide, and runs on in Metal2 along the track. Where
# the track passed within M2.b of a jumper's end pad, it jogged 0.04 um off
# the track to get by or landed off the grid, so a landing is taken as a
# 0.20 um Metal2 wire along its track across the cell. The result is empty
# for a clean landing, else the nearest shape and its space.
proc blocked {x shapes} {
    global metal2_width metal2_space
    set half [expr {[units $metal2_width] / 2}]
    set limit [units $metal2_space]
    set nearest {}
    foreach shape $shapes {
        lassign [lindex $shape 1] left bottom right top
        set space [expr {max(0, $left - ($x + $half), ($x - $half) - $right)}]
        if {$space < $limit && ($nearest eq "" || $space < [lindex $nearest 1])} {
            set nearest [list $shape $space]
        }
    }
    return $nearest
}

proc describe {shape} {
    lassign $shape owner rectangle
    set corners [join [lmap value $rectangle {microns $value}]]
    if {$owner eq ""} {
        return "OBS Metal2 $corners"
    }
    return "Metal2 of PIN $owner $corners"
}

# LEF READER
# Only the statements that Magic writes inside a PIN or an OBS are accepted,
# so that a pin never passes on a line that was not understood.
proc rectangle {words where context} {
    if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
        fail "$where: cannot read '[join $words]' in $context"
    }
    set corners [lrange $words 1 4]
    foreach value $corners {
        if {![number $value]} {
            fail "$where: cannot read '[join $words]' in $context"
        }
    }
    lassign [lmap value $corners {units $value}] x1 y1 x2 y2
    if {$x1 == $x2 || $y1 == $y2} {
        fail "$where: empty RECT in $context"
    }
    list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc read_lef {path} {
    if {![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set macros {}
    set state top
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $text]
        set keyword [lindex $words 0]

        switch -- $state {
            top {
                if {$keyword eq "MACRO" && [llength $words] == 2} {
                    set macro [lindex $words 1]
                    if {[dict exists $macros $macro]} {
                        fail "$where: MACRO $macro appears twice"
                    }
                    dict set macros $macro [dict create size {} pins {} obstruction {}]
                    set state macro
                } elseif {$text eq "END LIBRARY"} {
                    set state end
                }
            }
            macro {
                if {$keyword eq "SIZE"} {
                    if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                            || ![number [lindex $words 1]] || ![number [lindex $words 3]]} {
                        fail "$where: cannot read '$text'"
                    }
                    dict set macros $macro size [list [units [lindex $words 1]] [units [lindex $words 3]]]
                } elseif {$keyword eq "ORIGIN"} {
                    if {[llength $words] != 4 || [lindex $words 3] ne ";"
                            || ![number [lindex $words 1]] || ![number [lindex $words 2]]} {
                        fail "$where: cannot read '$text'"
                    }
                    if {[units [lindex $words 1]] != 0 || [units [lindex $words 2]] != 0} {
                        fail "$where: MACRO $macro has its ORIGIN away from 0 0"
                    }
                } elseif {$keyword eq "PIN" && [llength $words] == 2} {
                    set pin [lindex $words 1]
                    if {[dict exists $macros $macro pins $pin]} {
                        fail "$where: PIN $pin appears twice in $macro"
                    }
                    dict set macros $macro pins $pin [dict create use SIGNAL metal1 {} metal2 {}]
                    set state pin
                } elseif {$keyword eq "OBS" && [llength $words] == 1} {
                    set layer ""
                    set state obs
                } elseif {$keyword eq "END" && [llength $words] == 2} {
                    if {[lindex $words 1] ne $macro} {
                        fail "$where: '$text' ends MACRO $macro"
                    }
                    set state top
                } elseif {[lindex $words end] ne ";"} {
                    fail "$where: cannot read '$text' in MACRO $macro"
                }
            }
            obs {
                if {$text eq "END"} {
                    set state macro
                } elseif {$keyword eq "LAYER" && [llength $words] == 3 && [lindex $words 2] eq ";"} {
                    set layer [lindex $words 1]
                } elseif {$keyword eq "RECT"} {
                    set rectangle [rectangle $words $where "the OBS of $macro"]
                    if {$layer eq ""} {
                        fail "$where: RECT before any LAYER in the OBS of $macro"
                    }
                    if {$layer eq "Metal2"} {
                        dict with macros $macro {
                            lappend obstruction $rectangle
                        }
                    }
                } else {
                    fail "$where: cannot read '$text' in the OBS of $macro"
                }
            }
            pin {
                if {$keyword eq "PORT" && [llength $words] == 1} {
                    set layer ""
                    set state port
                } elseif {$keyword eq "END" && [llength $words] == 2} {
                    if {[lindex $words 1] ne $pin} {
                        fail "$where: '$text' ends PIN $pin of $macro"
                    }
                    set state macro
                } elseif {[lindex $words end] ne ";" || [llength $words] < 3} {
                    fail "$where: cannot read '$text' in PIN $pin of $macro"
                } elseif {$keyword eq "USE" && [llength $words] == 3} {
                    set use [lindex $words 1]
                    if {$use ni {SIGNAL POWER GROUND CLOCK ANALOG}} {
                        fail "$where: unknown USE $use in PIN $pin of $macro"
                    }
                    dict set macros $macro pins $pin use $use
                } elseif {$keyword eq "DIRECTION" && [llength $words] == 3} {
                    if {[lindex $words 1] ni {INPUT OUTPUT INOUT FEEDTHRU}} {
                        fail "$where: unknown DIRECTION in PIN $pin of $macro"
                    }
                } elseif {$keyword eq "SHAPE" && [llength $words] == 3} {
                    if {[lindex $words 1] ni {ABUTMENT RING FEEDTHRU}} {
                        fail "$where: unknown SHAPE in PIN $pin of $macro"
                    }
                } elseif {[string match ANTENNA* $keyword] && [llength $words] == 3 && [number [lindex $words 1]]} {
                } else {
                    fail "$where: cannot read '$text' in PIN $pin of $macro"
                }
            }
            port {
                if {$text eq "END"} {
                    set state pin
                } elseif {$keyword eq "LAYER" && [llength $words] == 3 && [lindex $words 2] eq ";"} {
                    set layer [lindex $words 1]
                } elseif {$keyword eq "RECT"} {
                    set rectangle [rectangle $words $where "PIN $pin of $macro"]
                    if {$layer eq ""} {
                        fail "$where: RECT before any LAYER in PIN $pin of $macro"
                    }
                    if {$layer in {Metal1 Metal2}} {
                        set key [string tolower $layer]
                        set shapes [dict get $macros $macro pins $pin $key]
                        lappend shapes $rectangle
                        dict set macros $macro pins $pin $key $shapes
                    }
                } else {
                    fail "$where: cannot read '$text' in PIN $pin of $macro"
                }
            }
            end {
                fail "$where: '$text' after END LIBRARY"
            }
        }
    }

    if {$state ni {top end}} {
        fail "$path: the file ends inside a $state block"
    }
    if {[dict size $macros] == 0} {
        fail "$path: no MACRO"
    }
    return $macros
}

# LANDINGS
# A pin's Metal1 rectangles are merged before the test, because Magic cuts
# one pin shape into strips and a landing can straddle two of them.
proc check_pin {macro pin record size shapes} {
    global template
    set rectangles [dict get $record metal1]
    set use [dict get $record use]
    if {[llength $rectangles] == 0} {
        puts "$macro $pin FAIL no Metal1 shape"
        return 0
    }
    if {$use in {POWER GROUND}} {
        puts "$macro $pin is a supply (USE $use), which needs no landing"
        return 1
    }

    set others {}
    foreach shape $shapes {
        if {[lindex $shape 0] ne $pin} {
            lappend others $shape
        }
    }

    set width [lindex $size 0]
    set pitch [units $template(site_width)]
    set found {}
    set refused {}
    foreach track $template(pin_tracks) {
        set y [expr {$track * [units $template(m1_pitch)] + [units $template(m1_offset)]}]
        for {set site 0} {($site + 1) * $pitch <= $width} {incr site} {
            set x [expr {$site * $pitch + [units $template(m2_offset)]}]
            if {![lands $x $y $rectangles]} {
                continue
            }
            set blocker [blocked $x $others]
            if {$blocker eq ""} {
                lappend found [list $x $y $site $track]
            } else {
                lappend refused [list $x $y $site $track {*}$blocker]
            }
        }
    }
    set first_track [lindex $template(pin_tracks) 0]
    set last_track [lindex $template(pin_tracks) end]
    if {[llength $found] == 0 && [llength $refused] == 0} {
        puts "$macro $pin FAIL no Via1 landing on Metal1 tracks $first_track to $last_track"
        return 0
    }
    if {[llength $found] == 0} {
        puts "$macro $pin FAIL every Via1 landing is blocked by Metal2 within M2.b, [llength $refused] in all"
        foreach landing $refused {
            lassign $landing x y site track shape space
            puts "$macro $pin blocked at [microns $x] [microns $y] (site $site, track $track): its track passes [microns $space] from [describe $shape]"
        }
        return 0
    }
    lassign [lindex $found 0] x y site track
    set blocked_count ""
    if {[llength $refused] > 0} {
        set blocked_count ", [llength $refused] blocked by Metal2"
    }
    puts "$macro $pin landing at [microns $x] [microns $y] (site $site, track $track), [llength $found] in all$blocked_count"
    return 1
}

# MAIN
if {[llength $argv] == 0} {
    fail "usage: tclsh check/pin_landing.tcl CELL.lef ..."
}
set failures 0
foreach path $argv {
    set macros [read_lef $path]
    dict for {macro contents} $macros {
        set size [dict get $contents size]
        if {$size eq ""} {
            fail "$path: MACRO $macro has no SIZE"
        }
        if {[dict size [dict get $contents pins]] == 0} {
            fail "$path: MACRO $macro has no PIN"
        }
        # every Metal2 shape of the cell with the pin it belongs to, none for OBS
        set shapes {}
        foreach rectangle [dict get $contents obstruction] {
            lappend shapes [list "" $rectangle]
        }
        dict for {pin record} [dict get $contents pins] {
            foreach rectangle [dict get $record metal2] {
                lappend shapes [list $pin $rectangle]
            }
        }
        dict for {pin record} [dict get $contents pins] {
            if {![check_pin $macro $pin $record $size $shapes]} {
                incr failures
            }
        }
    }
}
if {$failures > 0} {
    fail "pins without a clean landing: $failures"
}
