# The open schematic as an SVG cut to its drawing: xschem -x ... --command {source scripts/picture.tcl}
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all
set margin 20
set width 1400
set height [expr {int($width * ($bottom - $top + 2 * $margin) / ($right - $left + 2 * $margin))}]
xschem print svg $::env(PICTURE) $width $height [expr {$left - $margin}] [expr {$top - $margin}] \
    [expr {$right + $margin}] [expr {$bottom + $margin}]
exit
