Include test deck
.include parts/stage.sp
.include /kit/cells.spice
x1 a b stage
.control
run
.endc
.end
