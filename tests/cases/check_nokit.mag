magic
tech nokit
timestamp 0
<< metal1 >>
rect 0 0 10 10
<< end >>
