# xschem's svg keeps its colours in a style block, which imagemagick's own
# renderer refuses, so the styles are moved onto the elements
lassign $argv source target
set handle [open $source r]
set svg [read $handle]
close $handle

set styles [dict create]
foreach {all name body} [regexp -all -inline {\.(l[0-9]+)\{([^\}]*)\}} $svg] {
    dict set styles $name [string map {"\n" ""} [string trim $body]]
}
regsub {<style.*</style>} $svg {} svg
dict for {name body} $styles {
    set svg [string map [list "class=\"$name\"" "style=\"$body\""] $svg]
}
regsub -all {style="([^"]*)" style="([^"]*)"} $svg {style="\1 \2"} svg
set svg [string map {"<text " "<text font-family=\"DejaVu Sans\" "} $svg]

set handle [open $target w]
puts -nonewline $handle $svg
close $handle
