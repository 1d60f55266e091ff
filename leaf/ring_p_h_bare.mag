magic
tech sky130A
magscale 1 2
<< mvpsubdiff >>
rect 0 0 200 82
<< metal1 >>
rect 0 0 200 82
<< end >>
