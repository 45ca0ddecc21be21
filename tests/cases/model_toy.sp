* ==============================================================================
* model_toy.sp  Toy body for the characterisation tests
* ==============================================================================
* Half the supply at the divider's middle, printed and swept. $ROOT is
* replaced by the project root, which this body does not need.

vsupply  top      0        {vdd}
xdivider top 0 middle divider

.control
set wr_singlescale
set wr_vecnames
op
let toy_half = v(middle)
print toy_half
dc vsupply 0 1.8 0.6
let half = v(middle)
wrdata model_toy.txt half
.endc
.end
