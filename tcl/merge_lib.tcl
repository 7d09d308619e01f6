#!/usr/bin/env tclsh
# make lib: one corner's cell libraries merged by its manifest
# (tclsh tcl/merge_lib.tcl BUILD CORNER TREE, TREE from fermata-check tree-hash)
#
# One header, the union of the table templates by name, the cells in the manifest's order. Headers
# must be equal but for their templates, and a template of one name equal in every file. A cell
# file that the manifest does not list fails the merge, and so does a manifest that another source
# tree wrote.

package require json

proc fail {msg} {
    puts stderr "merge_lib: $msg"
    exit 1
}

proc read_text {path} {
    if {[catch {
        set f [open $path r]
        fconfigure $f -translation binary
        set t [read $f]
        close $f
    } err]} {
        fail "$path: cannot read: $err"
    }
    return $t
}

# The header's lines without its closing templates, and the templates as a name, text list.
proc split_templates {lines} {
    set end [llength $lines]
    set templates {}
    while {$end > 0 && [lindex $lines $end-1] eq "    \}"} {
        set start [expr {$end - 2}]
        while {$start >= 0 && ![regexp {^    \S} [lindex $lines $start]]} {
            incr start -1
        }
        if {$start < 0 || ![regexp {^    lu_table_template \("([^"]+)"\) \{$} [lindex $lines $start] -> name]} {
            break
        }
        set templates [linsert $templates 0 $name [join [lrange $lines $start $end-1] "\n"]]
        set end $start
    }
    return [list [lrange $lines 0 $end-1] $templates]
}

if {[llength $argv] != 3} {
    fail "usage: tclsh tcl/merge_lib.tcl BUILD CORNER TREE"
}
lassign $argv build corner tree
if {![regexp {^[0-9a-f]{64}$} $tree]} {
    fail "'$tree' is not a source tree hash (fermata-check tree-hash)"
}

set manifest [file join $build char $corner manifest.json]
set libdir [file join $build lib $corner]
set celldir [file join $libdir cells]
set out [file join $libdir fermata_$corner.lib]

if {![file isfile $manifest]} {
    fail "$manifest is missing: run fermata-check char for corner $corner first"
}
if {[catch {set m [::json::json2dict [read_text $manifest]]} err]} {
    fail "$manifest does not parse: $err"
}
if {[catch {dict exists $m written} has] || !$has} {
    fail "$manifest has no \"written\" list"
}
if {![dict exists $m corner] || [dict get $m corner] ne $corner} {
    fail "$manifest is not the manifest of corner $corner"
}
if {![dict exists $m source_tree]} {
    fail "corner $corner: $manifest holds no source_tree, so the tree that wrote it is unknown; run make char for this corner again"
}
set written_by [dict get $m source_tree]
if {$written_by ne $tree} {
    fail "corner $corner: $manifest was written by source tree $written_by, not by this tree $tree; run make char for this corner again"
}
set written [dict get $m written]
if {[catch {llength $written}]} {
    fail "$manifest: \"written\" is not a list"
}
set seen [dict create]
foreach cell $written {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail "$manifest: \"written\" holds '$cell', which is not a cell name"
    }
    if {[dict exists $seen $cell]} {
        fail "$manifest: cell $cell stands twice in \"written\""
    }
    dict set seen $cell 1
}

# Every cell file must be one the manifest lists as written.
foreach path [lsort [glob -nocomplain -directory $celldir -types f *.lib]] {
    set cell [file rootname [file tail $path]]
    if {![dict exists $seen $cell]} {
        fail "$path is not listed as written in $manifest"
    }
}

if {[llength $written] == 0} {
    file delete -force $out
    puts "merge_lib: corner $corner has no written cell ($manifest); no $out"
    exit 0
}

set header ""
set header_from ""
set templates [dict create]
set template_from [dict create]
set cells {}
foreach cell $written {
    set path [file join $celldir $cell.lib]
    if {![file isfile $path]} {
        fail "$path is missing, though $manifest lists $cell as written"
    }
    set text [read_text $path]
    if {[string index $text end] ne "\n"} {
        fail "$path does not end with a newline after its final `\}`"
    }
    set lines [split [string range $text 0 end-1] "\n"]
    if {[lindex $lines end] ne "\}"} {
        fail "$path does not end with the line `\}`"
    }
    set at [lsearch -all -glob $lines "    cell (*"]
    if {[llength $at] != 1} {
        fail "$path has [llength $at] lines that open a cell group (`    cell (`); one is needed"
    }
    set at [lindex $at 0]
    lassign [split_templates [lrange $lines 0 [expr {$at - 1}]]] common own
    set head [join $common "\n"]
    if {[lsearch -glob $common "library (*"] < 0} {
        fail "$path has no `library (` line before its cell group"
    }
    foreach {name text} $own {
        if {![dict exists $templates $name]} {
            dict set templates $name $text
            dict set template_from $name $path
        } elseif {[dict get $templates $name] ne $text} {
            fail "$path: its template $name differs from that of [dict get $template_from $name]"
        }
    }
    set body [join [lrange $lines $at end-1] "\n"]
    if {$header_from eq ""} {
        set header $head
        set header_from $path
    } elseif {$head ne $header} {
        fail "$path: its header differs from that of $header_from"
    }
    lappend cells $body
}

set merged "/* Merged by `make lib` (tcl/merge_lib.tcl) from $manifest: [llength $written] cells. */\n"
append merged $header "\n"
foreach name [lsort -dictionary [dict keys $templates]] {
    append merged [dict get $templates $name] "\n"
}
foreach body $cells {
    append merged $body "\n"
}
append merged "\}\n"

set tmp [file join $libdir .fermata_$corner.lib.tmp[pid]]
if {[catch {
    set f [open $tmp w]
    fconfigure $f -translation binary
    puts -nonewline $f $merged
    close $f
    file rename -force $tmp $out
} err]} {
    file delete -force $tmp
    fail "$out: cannot write: $err"
}
puts "merge_lib: $out: [llength $written] cells ([join $written {, }])"
