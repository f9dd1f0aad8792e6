magic
tech sky130A
magscale 1 2
timestamp 0
use pp_stage1_cap  stage1_cap
timestamp 0
transform -1 0 1000 0 1 0
box 0 0 400 300
use pp_stage1_res  stage1_res
timestamp 0
transform 1 0 2000 0 1 0
box 0 0 400 300
<< end >>
