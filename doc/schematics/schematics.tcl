# Schematic pictures

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cells {comparator well_bias sampler test_mux}
set work [file join $root build schematics]
set rc [file join $root xschem xschemrc]

# Draw every picture at one scale, in pixels per xschem unit, so that text reads alike
set scale 0.9

# Check the tools first, because exec would stop halfway through the cells
foreach tool {xschem rsvg-convert magick} {
    if {[auto_execok $tool] eq ""} {error "schematic pictures: $tool is not installed"}
}
file mkdir $work [file join $::env(HOME) .xschem]

# Find the extent of the free texts, which xschem leaves out of its bounding box.
# A character is taken as 27 and a line as 65 units per unit of text size.
proc text_box {sch} {
    set f [open $sch]
    set data [read $f]
    close $f
    set box {}
    foreach {- text x y size} [regexp -all -inline {\nT \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+)} $data] {
        set width 0
        foreach line [split $text \n] {set width [expr {max($width, [string length $line])}]}
        set lines [llength [split $text \n]]
        set x2 [expr {$x + $width * $size * 27}]
        set y2 [expr {$y + $lines * $size * 65}]
        if {$box eq ""} {set box [list $x $y $x2 $y2]}
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x)}] [expr {min($by1, $y)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

# Fit the page to the drawing and its texts with a small margin
set print {
    lassign [xschem get bbox] x1 y1 x2 y2
    foreach {tx1 ty1 tx2 ty2} {@TEXT@} {
        set x1 [expr {min($x1, $tx1)}]
        set y1 [expr {min($y1, $ty1)}]
        set x2 [expr {max($x2, $tx2)}]
        set y2 [expr {max($y2, $ty2)}]
    }
    set x1 [expr {$x1 - 20}]
    set y1 [expr {$y1 - 20}]
    set x2 [expr {$x2 + 20}]
    set y2 [expr {$y2 + 20}]
    set w [expr {int(($x2 - $x1) * @SCALE@)}]
    set h [expr {int(($y2 - $y1) * @SCALE@)}]
    xschem print svg @SVG@ $w $h $x1 $y1 $x2 $y2
    exit
}

foreach cell $cells {
    set sch [file join $root xschem $cell.sch]
    set svg [file join $work $cell.svg]
    set png [file join $root doc schematics $cell.png]
    puts "schematic pictures: drawing $cell"

    # Write the SVG with xschem, whose exit code says nothing, so the file is checked
    file delete $svg
    set command [string map [list @SVG@ $svg @SCALE@ $scale @TEXT@ [text_box $sch]] $print]
    exec -ignorestderr xschem -q -x --rcfile $rc --tcl {set dark_colorscheme 0} --command $command $sch
    if {![file exists $svg] || [file size $svg] == 0} {
        error "schematic pictures: xschem wrote no picture of $cell"
    }

    # Render it and cut the palette to 16 colours, which keeps the larger cells near 100 kB
    exec rsvg-convert -b white $svg -o $png
    exec magick $png -strip -colors 16 PNG8:$png
    puts "schematic pictures: wrote doc/schematics/$cell.png ([file size $png] bytes)"
}
