# Layout picture of the comparator core

# Renders build/gds/comparator_core.gds with the PDK's KLayout layer colours into
# doc/plots/layout.png. Run with tclsh after make gds.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set gds [file join $root build gds comparator_core.gds]
set png [file join $root doc plots layout.png]
set colours [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set view [file join $root build layout layout_view.py]
if {![file exists $gds]} {error "no $gds, run make gds first"}
file mkdir [file dirname $view]

# KLayout draws the picture, so its few lines are written out for it here
set script [open $view w]
puts $script [string map [list @GDS@ $gds @PNG@ $png @LYP@ $colours] {
import pya
view = pya.LayoutView()
view.load_layout("@GDS@", True)
view.load_layer_props("@LYP@")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options("@PNG@", 900, 640, 0, 0, 0, pya.DBox(), False)
}]
close $script

puts "layout picture: rendering [file tail $gds]"
exec klayout -zz -r $view
exec magick $png -strip -colors 128 PNG8:$png
puts "layout picture: wrote doc/plots/layout.png ([file size $png] bytes)"
