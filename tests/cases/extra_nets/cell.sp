* =============================================================================
* cell.sp  Two-level cell for the extra-net tests
* =============================================================================

.include leaf.sp

.subckt cell a b VDD HVGND
x1 a n VDD HVGND leaf
x2 n b VDD HVGND leaf
.ends cell
