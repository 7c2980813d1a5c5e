# HATSEL: the user commands. Sourced by build.tcl inside Magic.
namespace eval hatsel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable registry [dict create]
    variable prefix hs33

    proc fail {msg} { return -code error -errorcode HATSEL "hatsel: $msg" }

    # Where built views go: $HATSEL_BUILD or <repo>/build.
    proc builddir {} {
        variable root
        if {[info exists ::env(HATSEL_BUILD)] && $::env(HATSEL_BUILD) ne ""} {
            return [file normalize $::env(HATSEL_BUILD)]
        }
        return [file join $root build]
    }

    # Where Magic cells go: <repo>/mag, the path users type and script
    # against. With $HATSEL_BUILD set (a damaged copy, a test's scratch
    # build) the cells go to $HATSEL_BUILD/mag beside that build's gds/ and
    # ext/, so a copy never overwrites the user's cells.
    proc magdir {} {
        variable root
        if {[info exists ::env(HATSEL_BUILD)] && $::env(HATSEL_BUILD) ne ""} {
            return [file join [builddir] mag]
        }
        return [file join $root mag]
    }

    # A family: FUNC with DRIVES (empty: one cell without a drive suffix),
    # drawn by PROC, with PINS and a FUNCTION list {out expr ...}. A
    # sequential cell has an empty FUNCTION and SEQ, e.g. {clocked_on CLK
    # next_state D q Q} (a positive-edge D flip-flop). MODEL describes a
    # sequential kind the characterizer does not know (function and seq
    # empty, so charlib leaves it out with a warning) for the Verilog
    # writer: {kind latch enable G data D q Q} or {kind icg clock CLK
    # enable GATE gclk GCLK}.
    # Options after MODEL (characterization of a flop, tcl/char.tcl):
    #   -load_scale_pct P  the output load axis (tables, max_capacitance)
    #                  is P % of the drive-1 loads (default 100): a weak
    #                  output (an integer: generators carry no decimal)
    #   -q_storage 1   Q is the slave's storage node itself (no output
    #                  stage): the pulse widths are measured at the largest
    #                  table load, where writing Q takes longest
    proc register {func drives proc pins function {seq {}} {model {}} args} {
        variable registry
        set o [dict create -load_scale_pct 100 -q_storage 0]
        if {[llength $args] % 2} { fail "register $func: options come in pairs, not '$args'" }
        foreach {k v} $args {
            if {![dict exists $o $k]} { fail "register $func: unknown option '$k'; options: [join [dict keys $o] {, }]" }
            dict set o $k $v
        }
        set lp [dict get $o -load_scale_pct]
        if {![string is integer -strict $lp] || $lp <= 0 || $lp > 100} { fail "register $func: -load_scale_pct must be an integer in 1..100, not '$lp'" }
        set ls [expr {$lp / 100.0}]
        if {![string is boolean -strict [dict get $o -q_storage]]} { fail "register $func: -q_storage must be 0 or 1" }
        dict set registry $func [dict create drives $drives proc $proc pins $pins function $function seq $seq model $model \
            load_scale $ls q_storage [expr {[dict get $o -q_storage] ? 1 : 0}]]
    }

    proc cellname_of {func drive} {
        variable prefix
        if {$drive eq ""} { return ${prefix}_$func }
        return ${prefix}_${func}_$drive
    }

    # All cell names, in registry order.
    proc all_cells {} {
        variable registry
        set out {}
        dict for {f e} $registry {
            set ds [dict get $e drives]
            if {$ds eq ""} { lappend out [cellname_of $f ""] } else {
                foreach d $ds { lappend out [cellname_of $f $d] }
            }
        }
        return $out
    }

    # hs33_inv_4 -> {inv 4}; hs33_tap -> {tap ""}; error if unknown.
    proc parse_name {name} {
        variable registry
        foreach c [all_cells] {
            if {$c eq $name} {
                foreach f [dict keys $registry] {
                    set d [dict get $registry $f drives]
                    if {$d eq "" && $c eq [cellname_of $f ""]} { return [list $f ""] }
                    foreach x $d { if {$c eq [cellname_of $f $x]} { return [list $f $x] } }
                }
            }
        }
        fail "unknown cell '$name'; cells are: [join [all_cells] {, }]"
    }

    proc check_pdk {} {
        if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
            set v [expr {[info exists ::env(PDK_ROOT)] ? "'$::env(PDK_ROOT)'" : "unset"}]
            fail "PDK_ROOT is $v; it must name the folder holding ihp-sg13g2 (e.g. /opt/pdk)"
        }
    }

    # Write FILE atomically: SCRIPT is called with a temporary path and the
    # result renamed into place, so no half-written view is ever left.
    proc atomic {file script} {
        set dir [file dirname $file]
        if {[catch {file mkdir $dir}] || ![file writable $dir]} {
            fail "cannot write to folder '$dir'"
        }
        set tmp [file join $dir .tmp.[pid].[file tail $file]]
        if {[catch {uplevel 1 [list set path $tmp]; uplevel 1 $script} err opts]} {
            file delete -force $tmp
            return -options $opts $err
        }
        file rename -force $tmp $file
        return $file
    }

    # hatsel::cell FUNC ?-drive N?   (also accepts a full name hs33_inv_4)
    proc cell {args} {
        variable registry
        check_pdk
        if {[llength $args] < 1} { fail "usage: hatsel::cell <name> ?-drive N?; names: [join [dict keys $registry] {, }]" }
        set func [lindex $args 0]
        set drive ""
        foreach {opt val} [lrange $args 1 end] {
            switch -- $opt {
                -drive { if {$val eq ""} { fail "-drive needs a value" }; set drive $val }
                default { fail "unknown option '$opt' for hatsel::cell; options: -drive N" }
            }
        }
        if {![dict exists $registry $func]} {
            if {[string match ${::hatsel::prefix}_* $func]} {
                lassign [parse_name $func] func drive
            } else {
                fail "unknown cell '$func'; cells are: [join [dict keys $registry] {, }]"
            }
        }
        set ds [dict get $registry $func drives]
        if {$ds eq "" && $drive ne ""} { fail "cell '$func' has no drive option" }
        if {$ds ne "" && $drive eq ""} { set drive [lindex $ds 0] }
        if {$ds ne "" && $drive ni $ds} {
            fail "drive '$drive' does not exist for '$func'; drives are: [join $ds {, }]"
        }
        set name [cellname_of $func $drive]
        hatsel::tpl::derive
        hatsel::draw::begin $name
        [dict get $registry $func proc] $drive
        set f [save_cell $name]
        set n [cell_sites $name]
        puts "hatsel: wrote $f ($n [expr {$n == 1 ? "site" : "sites"}])"
        return $f
    }

    # Width in sites of a saved cell: its FIXED_BBOX (the boundary) in the
    # .mag file, in Magic internal units of 0.005 um (magscale 1 2).
    proc cell_sites {name} {
        set fh [open [file join [magdir] $name.mag]]; set t [read $fh]; close $fh
        if {![regexp -line {^string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $t -> x0 x1]} { return "?" }
        return [expr {round(($x1 - $x0) * 0.005 / [hatsel::tpl::val site_w])}]
    }

    # Save cell NAME (in memory) to mag/NAME.mag ([magdir]), atomically.
    proc save_cell {name} {
        set magdir [magdir]
        set magfile [file join $magdir $name.mag]
        atomic $magfile {
            set tdir [file join [file dirname $path] .tmp.[pid]]
            file mkdir $tdir
            cellname filepath $name $tdir
            save
            file rename -force [file join $tdir $name.mag] $path
            file delete -force $tdir
        }
        # Magic now knows the cell by its temporary path: point it home.
        catch {cellname filepath $name $magdir}
        return $magfile
    }

    # Write the GDS of a built cell.
    proc write_gds {name} {
        set f [file join [builddir] gds $name.gds]
        if {[cellname list window] ne $name} { load $name -silent }
        atomic $f { magic::gds write $path }
        return $f
    }

    proc template {args} {
        switch -- [lindex $args 0] {
            show { hatsel::tpl::show }
            default { fail "unknown template command '[lindex $args 0]'; use: hatsel::template show" }
        }
    }

    # Build every cell (mag + gds).
    proc build_all {} {
        set n 0; set all [all_cells]
        foreach c $all {
            incr n
            puts "hatsel: \[$n/[llength $all]\] $c"
            cell $c
            write_gds $c
        }
    }
}

foreach f {rules.tcl template.tcl draw.tcl views.tcl liberty.tcl datasheet.tcl} {
    source [file join $hatsel::root tcl $f]
}
# Magic's own rule values win; without a kit the commands say so when used.
if {![catch {hatsel::check_pdk}]} { hatsel::rules::load_from_tech }
foreach f [lsort [glob [file join $hatsel::root tcl cells *.tcl]]] { source $f }
# hatsel::char: characterization from the Magic prompt (tcl/char.tcl)
source [file join $hatsel::root tcl char.tcl]
