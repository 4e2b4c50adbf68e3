# Layout picture of a drawn block

# Renders build/gds/CELL.gds with the PDK's KLayout layer colours into PNG, by default
# doc/plots/layout_CELL.png, at WIDTHxHEIGHT pixels. Run with tclsh after make gds:
#   tclsh doc/plots/layout.tcl CELL ?PNG? ?WIDTHxHEIGHT?

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh doc/plots/layout.tcl CELL ?PNG? ?WIDTHxHEIGHT?"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cell [lindex $argv 0]
set png [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root doc plots layout_$cell.png]}]]
set size [expr {[llength $argv] > 2 ? [lindex $argv 2] : "900x640"}]
if {![regexp {^(\d+)x(\d+)$} $size -> width height]} {error "size must be WIDTHxHEIGHT, not $size"}
set gds [file join $root build gds $cell.gds]
set colours [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set view [file join $root build layout layout_view_$cell.py]
if {![file exists $gds]} {error "no $gds, run make gds first"}
file mkdir [file dirname $view]

# KLayout draws the picture, so its few lines are written out for it here
set script [open $view w]
puts $script [string map [list @GDS@ $gds @PNG@ $png @LYP@ $colours @W@ $width @H@ $height] {
import pya
view = pya.LayoutView()
view.load_layout("@GDS@", True)
view.load_layer_props("@LYP@")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options("@PNG@", @W@, @H@, 0, 0, 0, pya.DBox(), False)
}]
close $script

puts "layout picture: rendering [file tail $gds]"
exec klayout -zz -r $view
exec magick $png -strip -colors 128 PNG8:$png
puts "layout picture: wrote [file tail $png] ([file size $png] bytes)"
