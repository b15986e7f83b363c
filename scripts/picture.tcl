# The open schematic as an SVG around its drawing: xschem -x ... --command {source scripts/picture.tcl}
# Without a display xschem sizes texts too small, so the frame is generous and the PNG is cropped after.
xschem select_all
lassign [xschem get bbox_selected] left top right bottom
xschem unselect_all
set side [expr {0.25 * ($right - $left) + 300}]
set left [expr {$left - $side}]
set right [expr {$right + $side}]
set top [expr {$top - 150}]
set bottom [expr {$bottom + 150}]
set width [expr {int(min(2000, $right - $left))}]
set height [expr {int($width * ($bottom - $top) / ($right - $left))}]
xschem print svg $::env(PICTURE) $width $height $left $top $right $bottom
exit
