# The open schematic as an SVG around its drawing: xschem -x ... --command {source scripts/picture.tcl}
# Without a display xschem sizes texts too small, so the frame is generous and the PNG is cropped after.
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all
set side 400
set left [expr {$left - $side}]
set right [expr {$right + $side}]
set top [expr {$top - 300}]
set bottom [expr {$bottom + 200}]
# 0.7 pixels a unit, at most 2400 pixels before the crop
set width [expr {int(min(2400, 0.7 * ($right - $left)))}]
set height [expr {int($width * ($bottom - $top) / ($right - $left))}]
xschem print svg $::env(PICTURE) $width $height $left $top $right $bottom
exit
