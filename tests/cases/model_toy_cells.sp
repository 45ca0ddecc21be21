* ==============================================================================
* model_toy_cells.sp  Stand-in cells for the characterisation tests
* ==============================================================================
* An even divider, so that the toy bodies have a known answer.

.subckt divider top bottom middle
rupper   top      middle   1k
rlower   middle   bottom   1k
.ends divider
