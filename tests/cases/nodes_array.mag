magic
tech sky130A
magscale 1 2
timestamp 0
use pp_stage1_cap  stage1_cap
array 0 1 400 0 0 300
timestamp 0
transform 1 0 0 0 1 0
box 0 0 400 300
<< end >>
